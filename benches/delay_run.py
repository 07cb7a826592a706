#!/usr/bin/env python3
"""The delay-line bench: benches/delay_line.sp run over bands 0 to 3 and 4 to 7 at the same time,
each in its own folder with one ngspice thread, then the figures of both halves together.

Usage: python3 benches/delay_run.py (from the project's root, as a signoff command bench)
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import delay_post  # noqa: E402
import loopmeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HALVES = ("lower", "upper")
FAILURES = ("Error:", "error:", "Timestep too small", "doAnalyses")


def half_deck(text, header, netlist, upper):
    """The deck with the corner's header and cells in front, the project's paths resolved and the
    half chosen."""
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise lm.MeasureError("benches/delay_line.sp has no title line")
    choose = [index for index, line in enumerate(lines) if line.strip() == ".param upper = 0"]
    if len(choose) != 1:
        raise lm.MeasureError("benches/delay_line.sp must set '.param upper = 0' exactly once")
    body = [line.replace("$ROOT", ROOT) for line in lines]
    body[choose[0]] = f".param upper = {upper}"
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(ROOT, "benches", "delay_line.sp")) as handle:
        text = handle.read()

    runs = []
    for upper, name in enumerate(HALVES):
        half = os.path.join(folder, name)
        os.makedirs(half, exist_ok=True)
        with open(os.path.join(half, "run.sp"), "w") as handle:
            handle.write(half_deck(text, header, netlist, upper))
        log = open(os.path.join(half, "run.log"), "w")
        runs.append((half, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=half,
                                                 stdout=log, stderr=subprocess.STDOUT)))

    problems = []
    for half, log, process in runs:
        try:
            code = process.wait(timeout=5400)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "a time-out"
        log.close()
        text = open(os.path.join(half, "run.log")).read()
        marks = [mark for mark in FAILURES if mark in text]
        if code != 0 or marks:
            problems.append(f"ngspice in {half} ended with {code} {' '.join(marks)}".strip())
    if problems:
        raise lm.MeasureError("; ".join(problems))

    delay_post.report([os.path.join(folder, name) for name in HALVES], vdd)


if __name__ == "__main__":
    lm.run_post(main, "delay_run")
