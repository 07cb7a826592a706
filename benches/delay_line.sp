wiltap delay line: stage delay against control voltage in every band
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* supplies; the stand-in logic drivers have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* one 9 ns segment a point: bands 0 to 7, each at vc 1.3, 0.9 and 0.5 V
vsband0 s_band0 0 pwl(0 0 10.0n 0 10.1n 0 19.0n 0 19.1n 0 28.0n 0 28.1n {vdd} 37.0n {vdd} 37.1n {vdd} 46.0n {vdd} 46.1n {vdd} 55.0n {vdd} 55.1n 0 64.0n 0 64.1n 0 73.0n 0 73.1n 0 82.0n 0 82.1n {vdd} 91.0n {vdd} 91.1n {vdd} 100.0n {vdd} 100.1n {vdd} 109.0n {vdd} 109.1n 0 118.0n 0 118.1n 0 127.0n 0 127.1n 0 136.0n 0 136.1n {vdd} 145.0n {vdd} 145.1n {vdd} 154.0n {vdd} 154.1n {vdd} 163.0n {vdd} 163.1n 0 172.0n 0 172.1n 0 181.0n 0 181.1n 0 190.0n 0 190.1n {vdd} 199.0n {vdd} 199.1n {vdd} 208.0n {vdd} 208.1n {vdd})
vsband1 s_band1 0 pwl(0 0 10.0n 0 10.1n 0 19.0n 0 19.1n 0 28.0n 0 28.1n 0 37.0n 0 37.1n 0 46.0n 0 46.1n 0 55.0n 0 55.1n {vdd} 64.0n {vdd} 64.1n {vdd} 73.0n {vdd} 73.1n {vdd} 82.0n {vdd} 82.1n {vdd} 91.0n {vdd} 91.1n {vdd} 100.0n {vdd} 100.1n {vdd} 109.0n {vdd} 109.1n 0 118.0n 0 118.1n 0 127.0n 0 127.1n 0 136.0n 0 136.1n 0 145.0n 0 145.1n 0 154.0n 0 154.1n 0 163.0n 0 163.1n {vdd} 172.0n {vdd} 172.1n {vdd} 181.0n {vdd} 181.1n {vdd} 190.0n {vdd} 190.1n {vdd} 199.0n {vdd} 199.1n {vdd} 208.0n {vdd} 208.1n {vdd})
vsband2 s_band2 0 pwl(0 0 10.0n 0 10.1n 0 19.0n 0 19.1n 0 28.0n 0 28.1n 0 37.0n 0 37.1n 0 46.0n 0 46.1n 0 55.0n 0 55.1n 0 64.0n 0 64.1n 0 73.0n 0 73.1n 0 82.0n 0 82.1n 0 91.0n 0 91.1n 0 100.0n 0 100.1n 0 109.0n 0 109.1n {vdd} 118.0n {vdd} 118.1n {vdd} 127.0n {vdd} 127.1n {vdd} 136.0n {vdd} 136.1n {vdd} 145.0n {vdd} 145.1n {vdd} 154.0n {vdd} 154.1n {vdd} 163.0n {vdd} 163.1n {vdd} 172.0n {vdd} 172.1n {vdd} 181.0n {vdd} 181.1n {vdd} 190.0n {vdd} 190.1n {vdd} 199.0n {vdd} 199.1n {vdd} 208.0n {vdd} 208.1n {vdd})
vsselon s_sel_on 0 dc {vdd}
vsseloff s_sel_off 0 dc 0
vsoff s_off 0 dc 0
vsstrobe s_strobe_en 0 dc {vdd}

* kit buffers stand in for the logic's output drivers; every unselected leg shares one
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xdselon s_sel_on 0 0 vddl vddl sel_on sky130_fd_sc_hd__buf_2
xdseloff s_sel_off 0 0 vddl vddl sel_off sky130_fd_sc_hd__buf_2
xdoff s_off 0 0 vddl vddl off sky130_fd_sc_hd__buf_2
xdstrobe s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
csel_off sel_off 0 60f

* pump, preset and pfd held off
xdut ref_in strobe band0 band1 band2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off off off off strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd 0 wiltap_dll
cstrobe strobe 0 100f
cdiv clk_div8 0 5f

* the loop is open: vc and the filtered copy that feeds rbias are both forced
vforce xdut.vc 0 pwl(0 1.3 10.0n 1.3 10.1n 0.9 19.0n 0.9 19.1n 0.5 28.0n 0.5 28.1n 1.3 37.0n 1.3 37.1n 0.9 46.0n 0.9 46.1n 0.5 55.0n 0.5 55.1n 1.3 64.0n 1.3 64.1n 0.9 73.0n 0.9 73.1n 0.5 82.0n 0.5 82.1n 1.3 91.0n 1.3 91.1n 0.9 100.0n 0.9 100.1n 0.5 109.0n 0.5 109.1n 1.3 118.0n 1.3 118.1n 0.9 127.0n 0.9 127.1n 0.5 136.0n 0.5 136.1n 1.3 145.0n 1.3 145.1n 0.9 154.0n 0.9 154.1n 0.5 163.0n 0.5 163.1n 1.3 172.0n 1.3 172.1n 0.9 181.0n 0.9 181.1n 0.5 190.0n 0.5 190.1n 1.3 199.0n 1.3 199.1n 0.9 208.0n 0.9 208.1n 0.5)
vforcef xdut.vcf 0 pwl(0 1.3 10.0n 1.3 10.1n 0.9 19.0n 0.9 19.1n 0.5 28.0n 0.5 28.1n 1.3 37.0n 1.3 37.1n 0.9 46.0n 0.9 46.1n 0.5 55.0n 0.5 55.1n 1.3 64.0n 1.3 64.1n 0.9 73.0n 0.9 73.1n 0.5 82.0n 0.5 82.1n 1.3 91.0n 1.3 91.1n 0.9 100.0n 0.9 100.1n 0.5 109.0n 0.5 109.1n 1.3 118.0n 1.3 118.1n 0.9 127.0n 0.9 127.1n 0.5 136.0n 0.5 136.1n 1.3 145.0n 1.3 145.1n 0.9 154.0n 0.9 154.1n 0.5 163.0n 0.5 163.1n 1.3 172.0n 1.3 172.1n 0.9 181.0n 0.9 181.1n 0.5 190.0n 0.5 190.1n 1.3 199.0n 1.3 199.1n 0.9 208.0n 0.9 208.1n 0.5)

.tran 20p 217.0n
.control
set num_threads=1
run
let target = 234.375
let nband = 8
let dfast = 0*vector(8)
let dpreset = 0*vector(8)
let dslow = 0*vector(8)
let tapat = 0*vector(17)
let skew = 0
let nearest = 1e3
let point = 0
while point < 24
  let band = floor(point/3)
  let which = point - 3*band
  let launch = 1e-9 + point*9.0e-9 + 1.5e-9
  meas tran tap0 when v(xdut.tp0)=0.9 rise=1 td=$&launch
  let now = tap0
  let first = tap0
  let tapat[0] = tap0
  let tapnum = 1
  while tapnum < 17
    if tapnum < 16
      meas tran tapnext when v(xdut.tp$&tapnum)=0.9 rise=1 td=$&now
    else
      meas tran tapnext when v(xdut.xchain.tp16)=0.9 rise=1 td=$&now
    end
    let now = tapnext
    let tapat[tapnum] = now
    let tapnum = tapnum + 1
  end
  let stage = (now - first)/16*1e12

* tap-to-tap skew at the preset point nearest the target
  let distance = abs(stage - target)
  if which = 1
    if distance < nearest
      let nearest = distance
      let skew = 0
      let tapnum = 1
      while tapnum < 16
        let off = abs(tapat[tapnum] - first - tapnum*(now - first)/16)*1e12
        if off > skew
          let skew = off
        end
        let tapnum = tapnum + 1
      end
    end
  end
  if which = 0
    let dfast[band] = stage
  end
  if which = 1
    let dpreset[band] = stage
  end
  if which = 2
    let dslow[band] = stage
  end
  let point = point + 1
end

let band = 0
while band < nband
  let fastnow = dfast[band]
  let presetnow = dpreset[band]
  let slownow = dslow[band]
  echo "band $&band: vc 1.3 V $&fastnow ps, vc 0.9 V $&presetnow ps, vc 0.5 V $&slownow ps"
  let band = band + 1
end

* figures
let margin = -1e3
let overlap = 1e3
let clear = 1e3
let reached = 0
let ratio = 0
let band = 0
while band < nband
  let fastnow = dfast[band]
  let slownow = dslow[band]
  let reach = target - fastnow
  if slownow - target < reach
    let reach = slownow - target
  end
  if reach > margin
    let margin = reach
  end
  if reach >= 0
    let reached = 1
    let clearnow = fastnow - 156.25
    if 312.5 - slownow < clearnow
      let clearnow = 312.5 - slownow
    end
    if clearnow < clear
      let clear = clearnow
    end
  end
  if band < nband - 1
    let nextfast = dfast[band + 1]
    let gap = slownow - nextfast
    if gap < overlap
      let overlap = gap
    end
    let step = dpreset[band + 1]/dpreset[band]
    if step < 1
      let step = 1/step
    end
    if step > ratio
      let ratio = step
    end
  end
  let band = band + 1
end
if reached = 0
  let clear = -1e3
end
echo "target_margin_ps = $&margin"
echo "band_overlap_ps = $&overlap"
echo "harmonic_clear_ps = $&clear"
echo "preset_ratio_max = $&ratio"
echo "tap_skew_ps = $&skew"
.endc
.end
