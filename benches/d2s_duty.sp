wiltap d2s duty: tap converter on a chain stage, duty against its differential input
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
* band the search leaves at each corner, as in the loop bench
.param band = {slow == 1 ? 0 : (fast == 1 ? 7 : 2)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4)}
.param tread = 14n
.param tstop = 26.5n

* supplies; the converter under test has its own, so its current can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}

* reference through 50 ohm
vref refsrc 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* bias at the preset vc, band from kit buffers as the logic drives it
vvc vc 0 {vdd/2}
vsband0 s_band0 0 dc {b0*vdd}
vsband1 s_band1 0 dc {b1*vdd}
vsband2 s_band2 0 dc {b2*vdd}
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xrbias vc vbn vbp vdd 0 wiltap_rbias
cwvbn vbn 0 20f
cwvbp vbp 0 20f

* driver stage, the stage whose tap is read, and the next stage as its load, each tap with its
* converter and the chain's wire
xinbuf ref_in drvp drvn refc vdd 0 wiltap_inbuf
xs0 drvp drvn c0p c0n vbn vbp band0 band1 band2 vdd 0 wiltap_dcell
xs1 c0p c0n c1p c1n vbn vbp band0 band1 band2 vdd 0 wiltap_dcell
xs2 c1p c1n c2p c2n vbn vbp band0 band1 band2 vdd 0 wiltap_dcell
xs3 c2p c2n c3p c3n vbn vbp band0 band1 band2 vdd 0 wiltap_dcell
xd0 c0p c0n tp0 tn0 tb0 vdd 0 wiltap_d2s
xd1 c1p c1n tp1 tn1 tb1 vddc 0 wiltap_d2s
xd2 c2p c2n tp2 tn2 tb2 vdd 0 wiltap_d2s
cwdrvp drvp 0 2f
cwdrvn drvn 0 2f
cw0p c0p 0 2f
cw0n c0n 0 2f
cw1p c1p 0 2f
cw1n c1n 0 2f
cw2p c2p 0 2f
cw2n c2n 0 2f
cw3p c3p 0 2f
cw3n c3n 0 2f
cwrefc refc 0 10f

* converter outputs loaded as in the chain: mux legs and enable flops on outp, wire on outn, and
* the tap buffer's design load of 40 fF
xdummy0 tp0 vdd 0 wiltap_tapdummy
xdummy1 tp1 vdd 0 wiltap_tapdummy
xdummy2 tp2 vdd 0 wiltap_tapdummy
cwtn0 tn0 0 8f
cwtn1 tn1 0 8f
cwtn2 tn2 0 8f
ctb0 tb0 0 40f
ctb1 tb1 0 40f
ctb2 tb2 0 40f

* read window for the post script, in ns
vmark_read mark_read 0 dc {tread*1e9}

.tran 2p {tstop} 0 10p
.control
set num_threads=1
run
let read_ns = v(mark_read)[0]
echo "read_start_ns = $&read_ns"
meas tran iconv avg i(vddc) from=14n to=26.5n
let supply = -iconv*1e6
echo "converter_ua = $&supply"
wrdata d2s.txt v(c1p) v(c1n) v(tp1) v(tb1) v(vdd)
.endc
.end
