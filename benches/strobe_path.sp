wiltap strobe path: muxes, interpolators and strobe buffer alone, every code on evenly spaced phases
.param per=1250p phase_step={per/16} first_edge=100p
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}

* Edges of the converter's gain node y, which drives its outp inverter: 20-80 % times of 65 and
* 55 ps at tt, 77 and 78 ps at ss_hot, 59 and 42 ps at ff_cold (rise and fall of y) on the
* d2s_duty deck's converter. The sources are tanh-shaped sines with those 20-80 % times, since
* the 64 corners a period of pulse sources cut the time step to about 2 ps throughout.
.param y_rise = {slow == 1 ? 77p : (fast == 1 ? 59p : 65p)}
.param y_fall = {slow == 1 ? 78p : (fast == 1 ? 42p : 55p)}
.param k_rise = {0.2206*per/y_rise}
.param k_fall = {0.2206*per/y_fall}
.param omega = {6.283185307179586/per}

* Each code is held three periods and a 32nd, so the switch into code c lands 918 ps plus c
* 32nds of a period after a tap 0 edge, within 20 ps of the middle of the span where the old and
* the new leg's taps are both low, as the leg retiming flops would place it. The first strobe
* rise after a switch still comes 0.8 ps late at tt and 1.7 ps late at ss_hot, because the stack
* node of the leg just disabled charges from its leg node once, at that leg's next tap rise. The
* second and third rises are then alike, so the post script reads the third and checks it
* against the second.
.param hold = {3*per + per/32}
* The strobe buffer opens only after strobe_en has passed its two flops from the operating point,
* and at ss_hot its first pulse came 4.5 ns into the run, so code 0 begins three periods in.
.param start = {first_edge + 3*per + 918p}
.func switch(c) {start + c*hold}
* a new code's first strobe rise comes 1.43 periods after its switch at tt and 1.79 at ss_hot on
* the extracted path, so each code's read starts a period after its switch, with all three of its
* rises inside; the run goes on a period after the last read for the fall of code 31's last pulse
.param read_start = {switch(0) + per}
.param tstop = {switch(32) + per + per + 100p}

vdd vdd 0 {vdd}

* copy of the converter's outp inverter, the source impedance of a tap
.subckt tap_driver y tap vdd vss
xpo1 tap y vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
xno1 tap y vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends tap_driver

* tap i at phase 3i mod 16, its y falling as the tap rises, each at exactly half duty
by0 y0 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 0*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 0*phase_step))))
by1 y1 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 3*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 3*phase_step))))
by2 y2 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 6*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 6*phase_step))))
by3 y3 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 9*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 9*phase_step))))
by4 y4 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 12*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 12*phase_step))))
by5 y5 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 15*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 15*phase_step))))
by6 y6 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 2*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 2*phase_step))))
by7 y7 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 5*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 5*phase_step))))
by8 y8 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 8*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 8*phase_step))))
by9 y9 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 11*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 11*phase_step))))
by10 y10 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 14*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 14*phase_step))))
by11 y11 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 1*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 1*phase_step))))
by12 y12 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 4*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 4*phase_step))))
by13 y13 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 7*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 7*phase_step))))
by14 y14 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 10*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 10*phase_step))))
by15 y15 0 v = {vdd/2} * (1 - tanh((cos(omega*(time - first_edge - 13*phase_step)) > 0 ? k_fall : k_rise)
+ * sin(omega*(time - first_edge - 13*phase_step))))

xdrv0 y0 tp0 vdd 0 tap_driver
xdrv1 y1 tp1 vdd 0 tap_driver
xdrv2 y2 tp2 vdd 0 tap_driver
xdrv3 y3 tp3 vdd 0 tap_driver
xdrv4 y4 tp4 vdd 0 tap_driver
xdrv5 y5 tp5 vdd 0 tap_driver
xdrv6 y6 tp6 vdd 0 tap_driver
xdrv7 y7 tp7 vdd 0 tap_driver
xdrv8 y8 tp8 vdd 0 tap_driver
xdrv9 y9 tp9 vdd 0 tap_driver
xdrv10 y10 tp10 vdd 0 tap_driver
xdrv11 y11 tp11 vdd 0 tap_driver
xdrv12 y12 tp12 vdd 0 tap_driver
xdrv13 y13 tp13 vdd 0 tap_driver
xdrv14 y14 tp14 vdd 0 tap_driver
xdrv15 y15 tp15 vdd 0 tap_driver
cwtp0 tp0 0 6f
cwtp1 tp1 0 6f
cwtp2 tp2 0 6f
cwtp3 tp3 0 6f
cwtp4 tp4 0 6f
cwtp5 tp5 0 6f
cwtp6 tp6 0 6f
cwtp7 tp7 0 6f
cwtp8 tp8 0 6f
cwtp9 tp9 0 6f
cwtp10 tp10 0 6f
cwtp11 tp11 0 6f
cwtp12 tp12 0 6f
cwtp13 tp13 0 6f
cwtp14 tp14 0 6f
cwtp15 tp15 0 6f

* leg enables in tap order, static through each code: mux a on phase c div 2, b on (c + 1) div 2
vena0 ena0 0 pulse({vdd} 0 {switch(2)} 50p 50p 1 2)
vena1 ena1 0 pulse(0 {vdd} {switch(6)} 50p 50p {2*hold-50p} 1)
vena2 ena2 0 pulse(0 {vdd} {switch(12)} 50p 50p {2*hold-50p} 1)
vena3 ena3 0 pulse(0 {vdd} {switch(18)} 50p 50p {2*hold-50p} 1)
vena4 ena4 0 pulse(0 {vdd} {switch(24)} 50p 50p {2*hold-50p} 1)
vena5 ena5 0 pulse(0 {vdd} {switch(30)} 50p 50p {2*hold-50p} 1)
vena6 ena6 0 pulse(0 {vdd} {switch(4)} 50p 50p {2*hold-50p} 1)
vena7 ena7 0 pulse(0 {vdd} {switch(10)} 50p 50p {2*hold-50p} 1)
vena8 ena8 0 pulse(0 {vdd} {switch(16)} 50p 50p {2*hold-50p} 1)
vena9 ena9 0 pulse(0 {vdd} {switch(22)} 50p 50p {2*hold-50p} 1)
vena10 ena10 0 pulse(0 {vdd} {switch(28)} 50p 50p {2*hold-50p} 1)
vena11 ena11 0 pulse(0 {vdd} {switch(2)} 50p 50p {2*hold-50p} 1)
vena12 ena12 0 pulse(0 {vdd} {switch(8)} 50p 50p {2*hold-50p} 1)
vena13 ena13 0 pulse(0 {vdd} {switch(14)} 50p 50p {2*hold-50p} 1)
vena14 ena14 0 pulse(0 {vdd} {switch(20)} 50p 50p {2*hold-50p} 1)
vena15 ena15 0 pulse(0 {vdd} {switch(26)} 50p 50p {2*hold-50p} 1)
venb0 enb0 0 pwl(0 {vdd} {switch(1)} {vdd} {switch(1)+50p} 0 {switch(31)} 0 {switch(31)+50p} {vdd})
venb1 enb1 0 pulse(0 {vdd} {switch(5)} 50p 50p {2*hold-50p} 1)
venb2 enb2 0 pulse(0 {vdd} {switch(11)} 50p 50p {2*hold-50p} 1)
venb3 enb3 0 pulse(0 {vdd} {switch(17)} 50p 50p {2*hold-50p} 1)
venb4 enb4 0 pulse(0 {vdd} {switch(23)} 50p 50p {2*hold-50p} 1)
venb5 enb5 0 pulse(0 {vdd} {switch(29)} 50p 50p {2*hold-50p} 1)
venb6 enb6 0 pulse(0 {vdd} {switch(3)} 50p 50p {2*hold-50p} 1)
venb7 enb7 0 pulse(0 {vdd} {switch(9)} 50p 50p {2*hold-50p} 1)
venb8 enb8 0 pulse(0 {vdd} {switch(15)} 50p 50p {2*hold-50p} 1)
venb9 enb9 0 pulse(0 {vdd} {switch(21)} 50p 50p {2*hold-50p} 1)
venb10 enb10 0 pulse(0 {vdd} {switch(27)} 50p 50p {2*hold-50p} 1)
venb11 enb11 0 pulse(0 {vdd} {switch(1)} 50p 50p {2*hold-50p} 1)
venb12 enb12 0 pulse(0 {vdd} {switch(7)} 50p 50p {2*hold-50p} 1)
venb13 enb13 0 pulse(0 {vdd} {switch(13)} 50p 50p {2*hold-50p} 1)
venb14 enb14 0 pulse(0 {vdd} {switch(19)} 50p 50p {2*hold-50p} 1)
venb15 enb15 0 pulse(0 {vdd} {switch(25)} 50p 50p {2*hold-50p} 1)
* muxes c and d: leg i takes the enable of leg i xor 8 of a or b, the phase half a period
* later, switched half a period later too, while that leg's own taps are both low
venc0 enc0 0 pulse(0 {vdd} {switch(16)+per/2} 50p 50p {2*hold-50p} 1)
venc1 enc1 0 pulse(0 {vdd} {switch(22)+per/2} 50p 50p {2*hold-50p} 1)
venc2 enc2 0 pulse(0 {vdd} {switch(28)+per/2} 50p 50p {2*hold-50p} 1)
venc3 enc3 0 pulse(0 {vdd} {switch(2)+per/2} 50p 50p {2*hold-50p} 1)
venc4 enc4 0 pulse(0 {vdd} {switch(8)+per/2} 50p 50p {2*hold-50p} 1)
venc5 enc5 0 pulse(0 {vdd} {switch(14)+per/2} 50p 50p {2*hold-50p} 1)
venc6 enc6 0 pulse(0 {vdd} {switch(20)+per/2} 50p 50p {2*hold-50p} 1)
venc7 enc7 0 pulse(0 {vdd} {switch(26)+per/2} 50p 50p {2*hold-50p} 1)
venc8 enc8 0 pulse({vdd} 0 {switch(2)+per/2} 50p 50p 1 2)
venc9 enc9 0 pulse(0 {vdd} {switch(6)+per/2} 50p 50p {2*hold-50p} 1)
venc10 enc10 0 pulse(0 {vdd} {switch(12)+per/2} 50p 50p {2*hold-50p} 1)
venc11 enc11 0 pulse(0 {vdd} {switch(18)+per/2} 50p 50p {2*hold-50p} 1)
venc12 enc12 0 pulse(0 {vdd} {switch(24)+per/2} 50p 50p {2*hold-50p} 1)
venc13 enc13 0 pulse(0 {vdd} {switch(30)+per/2} 50p 50p {2*hold-50p} 1)
venc14 enc14 0 pulse(0 {vdd} {switch(4)+per/2} 50p 50p {2*hold-50p} 1)
venc15 enc15 0 pulse(0 {vdd} {switch(10)+per/2} 50p 50p {2*hold-50p} 1)
vend0 end0 0 pulse(0 {vdd} {switch(15)+per/2} 50p 50p {2*hold-50p} 1)
vend1 end1 0 pulse(0 {vdd} {switch(21)+per/2} 50p 50p {2*hold-50p} 1)
vend2 end2 0 pulse(0 {vdd} {switch(27)+per/2} 50p 50p {2*hold-50p} 1)
vend3 end3 0 pulse(0 {vdd} {switch(1)+per/2} 50p 50p {2*hold-50p} 1)
vend4 end4 0 pulse(0 {vdd} {switch(7)+per/2} 50p 50p {2*hold-50p} 1)
vend5 end5 0 pulse(0 {vdd} {switch(13)+per/2} 50p 50p {2*hold-50p} 1)
vend6 end6 0 pulse(0 {vdd} {switch(19)+per/2} 50p 50p {2*hold-50p} 1)
vend7 end7 0 pulse(0 {vdd} {switch(25)+per/2} 50p 50p {2*hold-50p} 1)
vend8 end8 0 pwl(0 {vdd} {switch(1)+per/2} {vdd} {switch(1)+per/2+50p} 0
+ {switch(31)+per/2} 0 {switch(31)+per/2+50p} {vdd})
vend9 end9 0 pulse(0 {vdd} {switch(5)+per/2} 50p 50p {2*hold-50p} 1)
vend10 end10 0 pulse(0 {vdd} {switch(11)+per/2} 50p 50p {2*hold-50p} 1)
vend11 end11 0 pulse(0 {vdd} {switch(17)+per/2} 50p 50p {2*hold-50p} 1)
vend12 end12 0 pulse(0 {vdd} {switch(23)+per/2} 50p 50p {2*hold-50p} 1)
vend13 end13 0 pulse(0 {vdd} {switch(29)+per/2} 50p 50p {2*hold-50p} 1)
vend14 end14 0 pulse(0 {vdd} {switch(3)+per/2} 50p 50p {2*hold-50p} 1)
vend15 end15 0 pulse(0 {vdd} {switch(9)+per/2} 50p 50p {2*hold-50p} 1)
ven strobe_en 0 dc {vdd}

* drawn path, with the wire loads of wiltap_strobe_path; no leg retiming flops
xmuxa tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ ena0 ena1 ena2 ena3 ena4 ena5 ena6 ena7 ena8 ena9 ena10 ena11 ena12 ena13 ena14 ena15
+ mxa vdd 0 wiltap_mux16
xmuxb tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15
+ mxb vdd 0 wiltap_mux16
xmuxc tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ enc0 enc1 enc2 enc3 enc4 enc5 enc6 enc7 enc8 enc9 enc10 enc11 enc12 enc13 enc14 enc15
+ mxc vdd 0 wiltap_mux16
xmuxd tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ end0 end1 end2 end3 end4 end5 end6 end7 end8 end9 end10 end11 end12 end13 end14 end15
+ mxd vdd 0 wiltap_mux16
xinterp mxa mxb blend vdd 0 wiltap_interp
xinterpf mxc mxd blendf vdd 0 wiltap_interp
xsbuf blend blendf strobe_en strobe vdd 0 wiltap_sbuf
cwmxa mxa 0 5f
cwmxb mxb 0 5f
cwmxc mxc 0 5f
cwmxd mxd 0 5f
cwblend blend 0 3f
cwblendf blendf 0 3f
cstrobe strobe 0 100f

* read windows for the post script
vmark_read mark_read 0 dc {read_start*1e9}
vmark_hold mark_hold 0 dc {hold*1e12}
vmark_per mark_per 0 dc {per*1e12}

* a 10 ps largest step reads every spacing within 0.21 ps of a 5 ps step in half the time
.tran 1p {tstop} 0 10p
.control
set num_threads=1
run
let read_ns = v(mark_read)[0]
let hold_ps = v(mark_hold)[0]
let per_ps = v(mark_per)[0]
echo "read_start_ns = $&read_ns"
echo "hold_ps = $&hold_ps"
echo "period_ps = $&per_ps"
echo "codes = 32"
wrdata strobe_path.txt v(y0) v(strobe) v(vdd)
.endc
.end
