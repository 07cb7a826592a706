.subckt wiltap_d2s inp inn outp outn buf vdd vss

* input pair
* 4 mV rms of threshold spread a device; the 0.5 length keeps the overlap, and so the Miller
* load on inp, near the old converter's tap load
xm1 a1 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 o inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 40 uA at tt; a resistor needs no bias and still leaves the pair its swing at ss and -40 C
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=11

* mirror load
* The diode carries half the tail current at every input, so it never turns off and a1 holds
* the centre of o. The 27 kohm between o and a1 takes the difference current, and o crosses a1
* where the two sides carry equal current, at the differential crossing.
xpd a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm o a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf o a1 vss sky130_fd_pr__res_high_po w=0.35 l=26

* slicer
* about 13 mV rms of switching point, against 30 mV for a minimum inverter; pfet width trimmed
* so that the duty of outp and buf is centred over tt, ss_hot and ff_cold with the four-leg tap load
xpi1 x o vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xni1 x o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain
xpi2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.26 ps=3.26
xni2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* outputs
* outp 20-80 % edges under 65 ps at ss_hot into the tap dummy of four legs and four flop clocks,
* the tap buffer and outn's inverter
xpo1 outp y vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
xno1 outp y vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* outn follows outp, so both come from the one decision; under 65 ps into 8 fF at ss_hot
xpo2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xno2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* tap buffer
* fanout of about four from outp into the last stage
xpb1 bi outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnb1 bi outp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* 20-80 % edges under 80 ps into 40 fF at ss_hot; pfet width trimmed for the duty of buf
xpb2 buf bi vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xnb2 buf bi vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

.ends wiltap_d2s
