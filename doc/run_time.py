#!/usr/bin/env python3
"""Writes the README's run-time table from a signoff run's folders: each run's CPU-minutes are the
span of its folder's files, from the first written to the last, since every ngspice run takes one
thread. The table is pasted into the README as it comes."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot", "ff_cold")
POINT = re.compile(r"^(tt|ss_hot|ff_cold)(?:_temp_(-?\d+)|_sample_(\d+))?$")


class RunTimeError(Exception):
    pass


def span_minutes(folder):
    """Minutes from the oldest to the newest file in folder and below."""
    times = [os.path.getmtime(os.path.join(path, name))
             for path, _, names in os.walk(folder) for name in names]
    if not times:
        raise RunTimeError(f"{folder} holds no file")
    return (max(times) - min(times)) / 60


def bench_runs(spec_folder):
    """{bench: {point folder name: minutes}} of one configuration's spec folder."""
    if not os.path.isdir(spec_folder):
        raise RunTimeError(f"{spec_folder} is not a folder")
    runs = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            if not POINT.match(point):
                raise RunTimeError(f"{bench}/{point} is not a corner, temperature end or sample")
            runs.setdefault(bench, {})[point] = span_minutes(os.path.join(path, point))
    if not runs:
        raise RunTimeError(f"{spec_folder} holds no bench run")
    return runs


def cells(points):
    """The table's corner, sample and total cells of one bench."""
    columns = {corner: [] for corner in CORNERS}
    samples = []
    for point, minutes in sorted(points.items(), key=lambda item: order(item[0])):
        corner, temperature, sample = POINT.match(point).groups()
        if sample:
            samples.append(minutes)
        elif temperature:
            columns[corner].append(f"{minutes:.1f} at {temperature} °C")
        else:
            columns[corner].insert(0, f"{minutes:.1f}")
    row = [", ".join(columns[corner]) for corner in CORNERS]
    row.append(f"{sum(samples):.1f} in {len(samples)} runs" if samples else "")
    row.append(f"{sum(points.values()):.1f}")
    return row


def order(point):
    corner, temperature, sample = POINT.match(point).groups()
    return (CORNERS.index(corner), int(sample or 0), int(temperature or 0))


def table(configurations, cpu_minutes=None):
    """Markdown table over (label, spec folder) pairs, with the sum and, given the run's CPU
    minutes by time, its minutes on four and two cores."""
    lines = ["| bench | tt | ss_hot | ff_cold | samples at tt | all |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for label, folder in configurations:
        for bench, points in bench_runs(folder).items():
            name = f"`{bench}`" + (f" ({label})" if label else "")
            lines.append("| " + " | ".join([name] + cells(points)) + " |")
            total += sum(points.values())
    lines.append(f"| all run folders |  |  |  |  | {total:.1f} |")
    text = "\n".join(lines) + "\n"
    if cpu_minutes is not None:
        if cpu_minutes <= 0:
            raise RunTimeError(f"a run of {cpu_minutes} CPU-minutes")
        text += (f"\nAt {cpu_minutes:.1f} CPU-minutes by `time` the run takes about "
                 f"{cpu_minutes / 4:.0f} minutes on four cores and {cpu_minutes / 2:.0f} on two.\n")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a run's build/signoff folder")
    parser.add_argument("--cpu", type=float, help="the run's CPU-minutes by time (user + sys)")
    args = parser.parse_args()
    configurations = [("", os.path.join(args.runs, "wiltap", "spec")),
                      ("strobe configuration", os.path.join(args.runs, "wiltap_strobe", "spec"))]
    try:
        sys.stdout.write(table(configurations, args.cpu))
    except (RunTimeError, OSError) as problem:
        print(f"run_time.py: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
