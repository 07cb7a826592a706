"""The loop bench's transistor part: the corner's loop deck as it stands, its post script, and
the model's settling in the same sequence."""

import os
import re
import subprocess

import fitting as ft
import loop_post

lm = ft.lm

# read back from the transistor run, so the model starts as the deck does: the release and the
# band that the logic leaves set. A control section of its own, after the deck's, runs once; .meas
# lines in the netlist made batch mode run the whole transient a second time.
PROBES = """.control
meas tran release_s when v(preset_en)={half} fall=1
meas tran band0_v find v(band0) when v(preset_en)={half} fall=1
meas tran band1_v find v(band1) when v(preset_en)={half} fall=1
meas tran band2_v find v(band2) when v(preset_en)={half} fall=1
.endc
"""


def prepare(deck_path, header, netlist, root, vdd):
    """The loop deck with the corner's header and cells in front, its levels' paths resolved, and
    the probes' control section before its end."""
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ft.MeasureError(f"{deck_path} is empty")
    body = [line.replace("$ROOT", root) for line in lines[1:]]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(body)
    probes = PROBES.format(half=vdd / 2).splitlines()
    body = body[:at] + probes + body[at:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def meas_value(log_text, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    if not found:
        raise ft.MeasureError(f"the loop run printed no {name}")
    return float(found[-1])


def run(folder, header, netlist, vdd, root, model_settling, logic=False):
    """The corner's loop deck: benches/loop_logic.sp with the logic through d_cosim, or
    benches/loop.sp with the logic's outputs from sources."""
    source = "loop_logic.sp" if logic else "loop.sp"
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(prepare(os.path.join(root, "benches", source), header, netlist, root, vdd))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=5400)
    text = open(log).read()
    if result.returncode != 0 or "doAnalyses" in text or "Timestep too small" in text:
        raise ft.MeasureError(f"the loop run failed (exit {result.returncode}, see {log})")

    print(f"step_time_ns = {lm.logged(text, 'step_time_ns'):.6g}")
    print(f"power_mw = {lm.logged(text, 'power_mw'):.6g}")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    post = subprocess.run(["python3", os.path.join(root, "benches", "loop_post.py")] +
                          ([] if logic else ["--stand-in"]), cwd=root,
                          env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(post.stdout + post.stderr)
    if post.returncode != 0:
        raise ft.MeasureError(f"loop_post failed: {post.stderr.strip()}")
    print(post.stdout.rstrip())
    transistor_settle = lm.logged(post.stdout, "settle_ns")

    band = sum((meas_value(text, f"band{bit}_v") > vdd / 2) << bit for bit in range(3))
    release_ns = meas_value(text, "release_s") * 1e9
    step_ns = lm.logged(text, "step_time_ns")
    time, _ = lm.read_wrdata(os.path.join(folder, "loop.txt"),
                             loop_post.NAMES if logic else loop_post.STAND_IN_NAMES)
    stop_ns = time[-1] * 1e9
    model_settle = model_settling(folder, band, release_ns, step_ns, stop_ns) * 1e9
    print(f"model run: band {band}, release {release_ns:.2f} ns, step {step_ns:.2f} ns, "
          f"stop {stop_ns:.2f} ns")
    print(f"model_settle_ns = {model_settle:.4g}")
    print(f"agreement_pct = {ft.agreement(model_settle, transistor_settle):.4g}")

