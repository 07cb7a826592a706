"""The model bench's block decks. Every block is driven as in the loop and loads its next stage."""

import os

import numpy as np

import fitting as ft

lm = ft.lm

STAGE_FIRST_PERIODS = 9
STAGE_HOLD_PERIODS = 6
STAGE_READ_PERIODS = 4
STAGE_RAMP = 100e-12
PFD_SETTLED = 4e-9
LOR_STOP = 16e-9
LOR_RESTART = 120e-9
FILTER_FREQUENCY = 100e6
WINDOW_FIRST_PS = -250.0
WINDOW_STEP_PS = 5.0
WINDOW_PERIODS = 81


def top(title, header, netlist, body):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"vdd vdd 0 {{vdd}}\n{body}\n.end\n")


def control(analysis, lines):
    return "\n".join([analysis, ".control", "set num_threads=1", "run"] + lines + [".endc"])


# Under the kit's compatibility mode KLU fails every point of a dc sweep and falls back on gmin
# stepping, about four times slower than the default solver for the same currents.
DC_SOLVER = ".options sparse"


# bench-side driver standing in for a tap buffer
DRIVER = """.subckt tapdrive in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends tapdrive
"""


def stage_file(band):
    return f"stage_b{band}.txt"


def stage_steps():
    """Time at which each vc point of a band's run begins."""
    return [0.0] + [(STAGE_FIRST_PERIODS + index * STAGE_HOLD_PERIODS) * ft.PERIOD
                    for index in range(len(ft.VC_POINTS) - 1)]


def stage_windows():
    """Launch window at tap 1 of the wavefront read at each vc point.

    The first point is read late in its settling from the operating point, each later one four
    periods after its step, and every read wavefront reaches tap 3 before the next step.
    """
    first = ((STAGE_FIRST_PERIODS - 2) * ft.PERIOD, (STAGE_FIRST_PERIODS - 1) * ft.PERIOD)
    later = [(start + STAGE_READ_PERIODS * ft.PERIOD, start + (STAGE_READ_PERIODS + 1) * ft.PERIOD)
             for start in stage_steps()[1:]]
    return [first] + later


SECTION = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                       "delay_section.spice")


def stage_circuit(vc_source):
    """The delay-line bench's loaded five-stage section (benches/delay_section.spice) with its
    reference, its band lines at 0 and its vc source vvc given as the source's value."""
    return f""".include {SECTION}
vref refsrc 0 pulse(0 {{vdd}} 0.2n 60p 60p 565p {ft.PERIOD * 1e9}n)
rref refsrc ref 50
vvc vcf 0 {vc_source}
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
xsec ref vcf band0 band1 band2 tp0 tp1 tp2 tp3 vdd 0 delay_section"""


def stage_deck(header, netlist, vdd):
    """One short loaded chain, run once a band from its operating point at the lowest vc.

    Stages 0 to 4 of the delay-line bench's section each drive the next stage, a tap converter
    and a tap's mux and flop loads, as in wiltap_chain; the gaps from tap 1 to tap 3 are the
    loaded stage's delay. Vc then rises in steps, because the stage's source network settles from
    its operating point over about 10 ns and after a step of vc over about 5 ns, the bias's own
    time constant being 1.5 to 2.5 ns.
    """
    points = [(0.0, ft.VC_POINTS[0])]
    for start, vc in zip(stage_steps()[1:], ft.VC_POINTS[1:]):
        points += [(start, points[-1][1]), (start + STAGE_RAMP, vc)]
    ramp = " ".join(f"{time * 1e9:.4f}n {vc}" for time, vc in points)
    lines = [stage_circuit(f"pwl({ramp})")]
    # the last wavefront's tap 3 pulse must also fall
    stop = stage_windows()[-1][1] + 1.5e-9
    runs = [".control", "set num_threads=1"]
    for band in range(8):
        for bit in range(3):
            runs.append(f"alter vband{bit} = {vdd if band >> bit & 1 else 0}")
        runs += [f"tran 20p {stop * 1e9:.4f}n", f"wrdata {stage_file(band)} v(tp1) v(tp2) v(tp3)",
                 "destroy all"]
    runs.append(".endc")
    return top("model bench: loaded stage delay against band and vc", header, netlist,
               "\n".join(lines + runs))


D2S_SECTION = os.path.join(os.path.dirname(SECTION), "d2s_section.spice")
D2S_READ = 14e-9
D2S_STOP = 26.5e-9


def d2s_deck(header, netlist, vdd):
    """The d2s_duty bench's converter on a chain stage, in the band the search leaves at the
    corner, with its tap's differential input and outputs written for the fit."""
    band = 0 if vdd < 1.75 else (7 if vdd > 1.85 else 2)
    lines = [f".include {D2S_SECTION}",
             f"vref refsrc 0 pulse(0 {{vdd}} 0.5n 60p 60p 565p {ft.PERIOD * 1e9}n)",
             "rref refsrc ref 50",
             "vvc vc 0 {vdd/2}"]
    lines += [f"vband{bit} band{bit} 0 dc {vdd if band >> bit & 1 else 0}" for bit in range(3)]
    lines += ["xsec ref vc band0 band1 band2 c1p c1n tp1 tn1 tb1 vdd vdd 0 d2s_section",
              control(f".tran 2p {D2S_STOP * 1e9}n 0 10p",
                      ["wrdata d2s.txt v(c1p) v(c1n) v(tp1) v(tn1) v(tb1) v(vdd)"])]
    return top("model bench: tap converter on a chain stage", header, netlist, "\n".join(lines))


def pump_deck(header, netlist):
    """Up and down currents at the model's table points, the pump biased from rbias at the same vc."""
    body = """vsweep vcs 0 dc 0.9
xrbias vcs vbn vbp vdd 0 wiltap_rbias
cwvbn vbn 0 20f
cwvbp vbp 0 20f
* pump up: up high, upb low
xup vdd 0 0 vdd vdd 0 0 vbn vc_up vdd 0 wiltap_cp
vmup vc_up vcs dc 0
* pump down: dn high, dnb low
xdn 0 vdd vdd 0 vdd 0 0 vbn vc_dn vdd 0 wiltap_cp
vmdn vc_dn vcs dc 0
""" + DC_SOLVER + "\n" + control(".dc vsweep 0.1 1.7 0.2", ["wrdata pump.txt i(vmup) i(vmdn)"])
    return top("model bench: pump current against vc", header, netlist, body)


def chain_bias(vdd, band, vc):
    """rbias at vc with the chain's bias wires, and the band lines set to band."""
    bits = [f"vband{bit} band{bit} 0 dc {vdd if band >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join([f"vbias vbc 0 dc {vc:.4f}", "xrbias vbc vbn vbp vdd 0 wiltap_rbias",
                      "cwvbn vbn 0 20f", "cwvbp vbp 0 20f"] + bits) + "\n"


def pfd_deck(header, netlist, vdd, band, vc):
    """Reset width with both edges together, and the timeout of a lone reference edge.

    Each pfd drives a pump, and both run on the chain's bias from rbias at the band and vc given,
    as in the loop, because the timeout comes from a chain stage.
    """
    body = DRIVER + chain_bias(vdd, band, vc) + f"""
vvc vcfix 0 dc 0.9
vsref sref 0 pulse({{vdd}} 0 0.3n 100p 100p 525p 1.25n)
vsclk sclk 0 pulse({{vdd}} 0 0.534n 100p 100p 525p 1.25n)
vsarm sarm 0 pulse({{vdd}} 0 1.5n 100p 100p 1u 2u)
vsoff soff 0 dc {{vdd}}
xdref sref ref vdd tapdrive
xdfb sref fb vdd tapdrive
xdalone sref ref_alone vdd tapdrive
xdclk sclk rclk vdd tapdrive
xdarm sarm arm vdd tapdrive
xdoff soff off vdd tapdrive
cwref ref 0 5f
cwfb fb 0 5f
cwalone ref_alone 0 5f
cwrclk rclk 0 5f
* both edges at once
xpair ref fb rclk arm up_p upb_p dn_p dnb_p vbn vbp band0 band1 band2 vdd 0 wiltap_pfd
xcpp up_p upb_p dn_p dnb_p vdd 0 0 vbn vcfix vdd 0 wiltap_cp
* reference alone, on a driver of its own so that ref and fb of the pair carry equal loads
xalone ref_alone off rclk arm up_a upb_a dn_a dnb_a vbn vbp band0 band1 band2 vdd 0 wiltap_pfd
xcpa up_a upb_a dn_a dnb_a vdd 0 0 vbn vcfix vdd 0 wiltap_cp
""" + control(".tran 10p 9n", ["wrdata pfd.txt v(up_p) v(dn_p) v(up_a)"])
    return top("model bench: pfd reset width and timeout", header, netlist, body)


def lockdet_deck(header, netlist, vdd, band, vc, high_ps):
    """fb walks past ref by 5 ps a period, from 250 ps early to 150 ps late, with the window's
    tail copy and band capacitors on the chain's bias at the band and vc given. Both inputs come
    from copies of the tap buffer, because the kit inverter of the other decks is too weak for the
    window's clock paths and skews the window, and both are high for high_ps, the taps' high time
    at the corner, because the detector's clock nodes precharge while their tap is low."""
    period = 1250.0
    fb_period = period + WINDOW_STEP_PS
    flat = high_ps - 100.0
    body = TAP_BUFFER + chain_bias(vdd, band, vc) + f"""
vsref sref 0 pulse(0 {{vdd}} 1n 100p 100p {flat:.2f}p {period}p)
vsfb sfb 0 pulse(0 {{vdd}} {1000 + WINDOW_FIRST_PS}p 100p 100p {flat:.2f}p {fb_period}p)
xdref sref ref vdd tapbuf
xdfb sfb fb vdd tapbuf
cwref ref 0 5f
cwfb fb 0 5f
xdet ref fb early late vbn band0 band1 band2 vdd 0 wiltap_lockdet
cwearly early 0 3f
cwlate late 0 3f
""" + control(f".tran 10p {1 + WINDOW_PERIODS * period / 1000 + 0.5}n",
              ["wrdata lockdet.txt v(ref) v(early) v(late)"])
    return top("model bench: lock window", header, netlist, body)


def window_reads(time, waves, threshold):
    """Offsets of fb against ref, and the early and late levels read before the next ref edge."""
    rises = lm.edges(time, waves["ref"], threshold, spacing=300e-12)
    offsets, early, late = [], [], []
    for index, rise in enumerate(rises[:-1]):
        read_at = rises[index + 1] - 50e-12
        offsets.append((WINDOW_FIRST_PS + WINDOW_STEP_PS * index) * 1e-12)
        early.append(int(np.interp(read_at, time, waves["early"]) > threshold))
        late.append(int(np.interp(read_at, time, waves["late"]) > threshold))
    if len(offsets) < WINDOW_PERIODS - 2:
        raise ft.MeasureError(f"only {len(offsets)} window reads")
    return offsets, early, late


def vcmon_deck(header, netlist):
    body = """vsweep vcs 0 dc 0.9
xmon vcs vc_low vc_high vdd 0 wiltap_vcmon
cwlow vc_low 0 3f
cwhigh vc_high 0 3f
""" + DC_SOLVER + "\n" + control(".dc vsweep 0.2 1.7 0.0025", ["wrdata vcmon.txt v(vc_low) v(vc_high)"])
    return top("model bench: vc monitor trips", header, netlist, body)


def lor_deck(header, netlist):
    """Reference running, stopped low after 16 ns, back at 120 ns."""
    body = DRIVER + f"""vsref sref 0 pwl(0 0 {pwl_clock(1e-9, LOR_STOP, LOR_RESTART, 135e-9)})
xdref sref_b ref vdd tapdrive
xiref sref sref_b vdd tapdrive
cwref ref 0 10f
xlor ref lor vdd 0 wiltap_lor
* pump enable gates and the logic's synchroniser
cwlor lor 0 20f
""" + control(".tran 10p 135n 0 20p", ["wrdata lor.txt v(ref) v(lor)"])
    return top("model bench: one-shot timeout", header, netlist, body)


def pwl_clock(start, stop, restart, end, period=1.25e-9, edge=60e-12):
    """PWL points of a clock, high for half a period from each edge, with a gap."""
    points = []
    for first, last in ((start, stop), (restart, end)):
        rise = first
        while rise + period <= last:
            points += [(rise, 0.0), (rise + edge, 1.0), (rise + period / 2, 1.0),
                       (rise + period / 2 + edge, 0.0)]
            rise += period
    return " ".join(f"{t * 1e9:.4f}n {{{level}*vdd}}" for t, level in points)


def filter_deck(header, netlist):
    """C1, R2 and C2 from admittances at 100 MHz."""
    body = f"""* vcf held at ac ground
vd1 n1 0 dc 0.9 ac 1
vh1 f1 0 dc 0.9
xf1 n1 f1 0 wiltap_lpf
* vcf free
vd2 n2 0 dc 0.9 ac 1
xf2 n2 f2 0 wiltap_lpf
.ac lin 1 {FILTER_FREQUENCY} {FILTER_FREQUENCY}
.control
set num_threads=1
run
let y1 = -i(vd1)
let yr = i(vh1)
let y2 = -i(vd2)
let y1_re = real(y1)
let y1_im = imag(y1)
let yr_re = real(yr)
let yr_im = imag(yr)
let y2_re = real(y2)
let y2_im = imag(y2)
echo "y1_re = $&y1_re"
echo "y1_im = $&y1_im"
echo "yr_re = $&yr_re"
echo "yr_im = $&yr_im"
echo "y2_re = $&y2_re"
echo "y2_im = $&y2_im"
.endc"""
    return top("model bench: loop filter values", header, netlist, body)


def bias_deck(header, netlist, root):
    """Small-signal response of vbn to vcf with the whole chain and the pump's gate on vbn."""
    body = f""".include {os.path.join(root, "cells", "wiltap_chain.spice")}
vsvcf vcf 0 dc 0.9 ac 1
rref ref_in 0 50
vvcfix vcfix 0 dc 0.9
xchain ref_in vcf 0 vdd 0 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 refc vbn vbp vdd 0 wiltap_chain
xcp 0 vdd 0 vdd 0 0 0 vbn vcfix vdd 0 wiltap_cp
.ac dec 20 1meg 20g
.control
set num_threads=1
run
let response = mag(v(vbn))
wrdata bias.txt response
.endc"""
    return top("model bench: bias pole", header, netlist, body)


def preset_deck(header, netlist):
    """Current the preset divider drives into vc, swept over the pump's output range."""
    body = """vsweep vcs 0 dc 0.9
xrbias vcs vbn vbp vdd 0 wiltap_rbias
cwvbn vbn 0 20f
cwvbp vbp 0 20f
xpre 0 vdd 0 vdd 0 vdd 0 vbn vc_pre vdd 0 wiltap_cp
vmpre vc_pre vcs dc 0
""" + DC_SOLVER + "\n" + control(".dc vsweep 0.1 1.7 0.05", ["wrdata preset.txt i(vmpre)"])
    return top("model bench: preset divider against vc", header, netlist, body)


# sense flops: every data edge walks across the tap 11 clock, one edge a period
SAMPLE_FIRST_PS = -50.0
SAMPLE_SPAN_PS = 200.0
SAMPLE_PERIODS = 8
SAMPLE_START = 1.25e-9
SAMPLE_BITS = 9

# copy of the tap buffer of wiltap_d2s, which drives tap 11 and the data taps
TAP_BUFFER = """.subckt tapbuf in out vdd
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends tapbuf
"""


def sample_offsets():
    """Data edge offsets against the clock (ps), one list a bit; even entries rise, odd fall.

    The bits interleave, so each pair of periods steps every bit by the span over the periods
    and the nine bits together read the span in steps of a ninth of that.
    """
    pairs = SAMPLE_PERIODS // 2
    step = SAMPLE_SPAN_PS / pairs
    return [[SAMPLE_FIRST_PS + (period // 2) * step + bit * step / SAMPLE_BITS
             for period in range(SAMPLE_PERIODS)] for bit in range(SAMPLE_BITS)]


def sigflops_deck(header, netlist):
    """wiltap_sigflops on copies of the tap buffer, each data edge placed against the clock."""
    period = ft.PERIOD
    edge = 60e-12
    clock = []
    for index in range(SAMPLE_PERIODS + 2):
        rise = SAMPLE_START + index * period
        clock += [(rise, 0.0), (rise + edge, 1.0), (rise + period / 2, 1.0),
                  (rise + period / 2 + edge, 0.0)]
    lines = [DRIVER + TAP_BUFFER,
             "vsclk sclk 0 pwl(0 0 " + pwl_points(clock) + ")",
             "xbclk sclk clk vdd tapbuf", "cwclk clk 0 5f"]
    for bit, offsets in enumerate(sample_offsets()):
        level, points = 0.0, [(0.0, 0.0)]
        for index, offset in enumerate(offsets):
            at = SAMPLE_START + (index + 1) * period + offset * 1e-12
            points += [(at - edge / 2, level), (at + edge / 2, 1.0 - level)]
            level = 1.0 - level
        lines += [f"vsd{bit} sd{bit} 0 pwl(" + pwl_points(points) + ")",
                  f"xbd{bit} sd{bit} d{bit} vdd tapbuf", f"cwd{bit} d{bit} 0 5f",
                  f"cwq{bit} q{bit} 0 5f"]
    data = " ".join(f"d{bit}" for bit in range(SAMPLE_BITS))
    outputs = " ".join(f"q{bit}" for bit in range(SAMPLE_BITS))
    # the clock gate held on by the logic's driver, as in the search and the check
    lines += ["xdgate vdd 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2", "cwgate gate 0 5f",
              f"xsig clk gate {data} {outputs} vdd 0 wiltap_sigflops"]
    stop = SAMPLE_START + (SAMPLE_PERIODS + 1.5) * period
    vectors = " ".join(["v(clk)"] + [f"v(d{bit}) v(q{bit})" for bit in range(SAMPLE_BITS)])
    body = "\n".join(lines) + "\n" + control(f".tran 20p {stop * 1e9:.4f}n",
                                             [f"wrdata sigflops.txt {vectors}"])
    return top("model bench: sense flop sampling point", header, netlist, body)


def pwl_points(points):
    return " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in points)


def sample_reads(time, waves, threshold):
    """Every data edge's offset against its clock edge, its direction and whether it was caught,
    and the delay from each clock edge to the q edges that follow it.

    A data edge is caught when q, read just before the next clock edge, has taken the level that
    the data took at that edge.
    """
    clock = lm.edges(time, waves["clk"], threshold, spacing=300e-12)
    if clock.size < SAMPLE_PERIODS:
        raise ft.MeasureError(f"only {clock.size} clock edges in the sense flop deck")
    reads, clock_to_q = [], []
    for bit in range(SAMPLE_BITS):
        data, q = waves[f"d{bit}"], waves[f"q{bit}"]
        for rising in (True, False):
            for at in lm.edges(time, data, threshold, rising=rising, spacing=300e-12):
                nearest = clock[np.argmin(np.abs(clock - at))]
                later = clock[clock > nearest]
                if later.size == 0:
                    raise ft.MeasureError("a data edge has no clock edge after it")
                level = np.interp(later[0] - 100e-12, time, q) > threshold
                reads.append((at - nearest, rising, bool(level) == rising))
            for at in lm.edges(time, q, threshold, rising=rising, spacing=300e-12):
                before = clock[clock < at]
                if before.size:
                    clock_to_q.append(at - before[-1])
    if len(reads) != SAMPLE_BITS * SAMPLE_PERIODS:
        raise ft.MeasureError(f"{len(reads)} data edges in the sense flop deck, "
                              f"not {SAMPLE_BITS * SAMPLE_PERIODS}")
    if not clock_to_q:
        raise ft.MeasureError("no q edge in the sense flop deck")
    return reads, clock_to_q
