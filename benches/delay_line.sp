wiltap delay line: loaded chain section against band and control voltage, and its supply step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/delay_section.spice

* benches/delay_post.py fills in the placeholders and runs the deck twice, once for the sweep and
* once for the supply step

* the control block sets the step of vdd, zero in every run but the stepped supply runs
vsupply vsupply 0 {vdd}
vstep vdd vsupply pulse(0 0 1n 100p 100p 1 2)

* reference through a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref 50

* vc drives wiltap_rbias directly, as the filtered copy vcf does in wiltap_dll; the logic drives
* the band bits from the nominal supply
vvc vcf 0 dc 0.9
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
xsec ref vcf band0 band1 band2 tp0 tp1 tp2 tp3 vdd 0 delay_section
$CONTROL
.end
