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
.include benches/d2s_section.spice

* supplies; the converter under test has its own, so its current can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}

* reference through 50 ohm, vc at the preset
vref refsrc 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
rref refsrc ref_in 50
vvc vc 0 {vdd/2}

* band from kit buffers as the logic drives it
vsband0 s_band0 0 dc {b0*vdd}
vsband1 s_band1 0 dc {b1*vdd}
vsband2 s_band2 0 dc {b2*vdd}
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xsec ref_in vc band0 band1 band2 c1p c1n tp1 tn1 tb1 vdd vddc 0 d2s_section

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
wrdata d2s.txt v(c1p) v(c1n) v(tp1) v(tn1) v(tb1) v(vdd)
.endc
.end
