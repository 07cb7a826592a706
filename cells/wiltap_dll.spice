.subckt wiltap_dll ref_in strobe band0 band1 band2 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 pump_en preset_en pfd_arm strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd vss

* chain, taps and bias
xchain ref_in vcf band0 band1 band2 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 refc vbn vbp vdd vss wiltap_chain

* loop
xpfd tb0 tb16 tb1 pfd_arm up upb dn dnb vbn vbp band0 band1 band2 vdd vss wiltap_pfd
xcp up upb dn dnb pump_en preset_en lor vbn vc vdd vss wiltap_cp
xlpf vc vcf vss wiltap_lpf

* lock window, control range and signature
xlockdet tb0 tb16 early late vbn band0 band1 band2 vdd vss wiltap_lockdet
xvcmon vc vc_low vc_high vdd vss wiltap_vcmon
xsig tb11 tb0 tb2 tb4 tb6 tb8 tb10 tb12 tb14 tb9 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 vdd vss wiltap_sigflops

* logic clock and loss of reference
xdiv refc clk_div8 vdd vss wiltap_div8
xlor refc lor vdd vss wiltap_lor

* leg enables, retimed on each leg's own tap
xsela0 tp0 sela0 ena0 vdd vss wiltap_selsync
xsela1 tp1 sela1 ena1 vdd vss wiltap_selsync
xsela2 tp2 sela2 ena2 vdd vss wiltap_selsync
xsela3 tp3 sela3 ena3 vdd vss wiltap_selsync
xsela4 tp4 sela4 ena4 vdd vss wiltap_selsync
xsela5 tp5 sela5 ena5 vdd vss wiltap_selsync
xsela6 tp6 sela6 ena6 vdd vss wiltap_selsync
xsela7 tp7 sela7 ena7 vdd vss wiltap_selsync
xsela8 tp8 sela8 ena8 vdd vss wiltap_selsync
xsela9 tp9 sela9 ena9 vdd vss wiltap_selsync
xsela10 tp10 sela10 ena10 vdd vss wiltap_selsync
xsela11 tp11 sela11 ena11 vdd vss wiltap_selsync
xsela12 tp12 sela12 ena12 vdd vss wiltap_selsync
xsela13 tp13 sela13 ena13 vdd vss wiltap_selsync
xsela14 tp14 sela14 ena14 vdd vss wiltap_selsync
xsela15 tp15 sela15 ena15 vdd vss wiltap_selsync
xselb0 tp0 selb0 enb0 vdd vss wiltap_selsync
xselb1 tp1 selb1 enb1 vdd vss wiltap_selsync
xselb2 tp2 selb2 enb2 vdd vss wiltap_selsync
xselb3 tp3 selb3 enb3 vdd vss wiltap_selsync
xselb4 tp4 selb4 enb4 vdd vss wiltap_selsync
xselb5 tp5 selb5 enb5 vdd vss wiltap_selsync
xselb6 tp6 selb6 enb6 vdd vss wiltap_selsync
xselb7 tp7 selb7 enb7 vdd vss wiltap_selsync
xselb8 tp8 selb8 enb8 vdd vss wiltap_selsync
xselb9 tp9 selb9 enb9 vdd vss wiltap_selsync
xselb10 tp10 selb10 enb10 vdd vss wiltap_selsync
xselb11 tp11 selb11 enb11 vdd vss wiltap_selsync
xselb12 tp12 selb12 enb12 vdd vss wiltap_selsync
xselb13 tp13 selb13 enb13 vdd vss wiltap_selsync
xselb14 tp14 selb14 enb14 vdd vss wiltap_selsync
xselb15 tp15 selb15 enb15 vdd vss wiltap_selsync

* strobe path
xmuxa tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 ena0 ena1 ena2 ena3 ena4 ena5 ena6 ena7 ena8 ena9 ena10 ena11 ena12 ena13 ena14 ena15 mxa vdd vss wiltap_mux16
xmuxb tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 mxb vdd vss wiltap_mux16
xinterp mxa mxb blend vdd vss wiltap_interp
xsbuf blend strobe_en strobe vdd vss wiltap_sbuf

* estimated wire loads
cwvc vc vss 20f
cwvcf vcf vss 10f
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f
cwrefc refc vss 10f
cwmxa mxa vss 5f
cwmxb mxb vss 5f
cwblend blend vss 3f
cwearly early vss 3f
cwlate late vss 3f
cwtb0 tb0 vss 5f
cwtb1 tb1 vss 5f
cwtb2 tb2 vss 5f
cwtb3 tb3 vss 5f
cwtb4 tb4 vss 5f
cwtb5 tb5 vss 5f
cwtb6 tb6 vss 5f
cwtb7 tb7 vss 5f
cwtb8 tb8 vss 5f
cwtb9 tb9 vss 5f
cwtb10 tb10 vss 5f
cwtb11 tb11 vss 5f
cwtb12 tb12 vss 5f
cwtb13 tb13 vss 5f
cwtb14 tb14 vss 5f
cwtb15 tb15 vss 5f
cwtb16 tb16 vss 5f
cwtp0 tp0 vss 6f
cwtp1 tp1 vss 6f
cwtp2 tp2 vss 6f
cwtp3 tp3 vss 6f
cwtp4 tp4 vss 6f
cwtp5 tp5 vss 6f
cwtp6 tp6 vss 6f
cwtp7 tp7 vss 6f
cwtp8 tp8 vss 6f
cwtp9 tp9 vss 6f
cwtp10 tp10 vss 6f
cwtp11 tp11 vss 6f
cwtp12 tp12 vss 6f
cwtp13 tp13 vss 6f
cwtp14 tp14 vss 6f
cwtp15 tp15 vss 6f
cwena0 ena0 vss 3f
cwena1 ena1 vss 3f
cwena2 ena2 vss 3f
cwena3 ena3 vss 3f
cwena4 ena4 vss 3f
cwena5 ena5 vss 3f
cwena6 ena6 vss 3f
cwena7 ena7 vss 3f
cwena8 ena8 vss 3f
cwena9 ena9 vss 3f
cwena10 ena10 vss 3f
cwena11 ena11 vss 3f
cwena12 ena12 vss 3f
cwena13 ena13 vss 3f
cwena14 ena14 vss 3f
cwena15 ena15 vss 3f
cwenb0 enb0 vss 3f
cwenb1 enb1 vss 3f
cwenb2 enb2 vss 3f
cwenb3 enb3 vss 3f
cwenb4 enb4 vss 3f
cwenb5 enb5 vss 3f
cwenb6 enb6 vss 3f
cwenb7 enb7 vss 3f
cwenb8 enb8 vss 3f
cwenb9 enb9 vss 3f
cwenb10 enb10 vss 3f
cwenb11 enb11 vss 3f
cwenb12 enb12 vss 3f
cwenb13 enb13 vss 3f
cwenb14 enb14 vss 3f
cwenb15 enb15 vss 3f
.ends wiltap_dll
