#!/usr/bin/env python3
"""Trip sweep of the model and the error budget"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CORNERS = ("tt", "ss_cold", "ff_hot")
SETTINGS = (60, 80, 100, 120)
CODES = tuple(range(-8, 8))
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL = 1.2
OFFSET_SIGMA_MV = 0.52
OFFSET_SIGMAS = 3
MISMATCH_SIGMA_C = 1.97
TIMEOUT_S = 600

TRIP_LINE = re.compile(r"TRIP setting=(\d+) code=(-?\d+) vdd=([\d.]+) trip=(-?[\d.]+) slope_mv_per_c=(-?[\d.]+)$")
PROGRESS = re.compile(r"(sweep: |setting \d+ C$|SUMMARY: 0 ramps|\S+: \$finish called)")


def parse_sweep(text):
    """Trips and slopes by (setting, code, supply) from the sweep's output.

    Every combination must be there exactly once, and any line that is
    neither a trip nor progress is an error.
    """
    trips = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = TRIP_LINE.match(line)
        if match:
            key = (int(match[1]), int(match[2]), round(float(match[3]), 2))
            if key in trips:
                raise ValueError(f"trip given twice: {line}")
            trips[key] = (float(match[4]), float(match[5]))
        elif not PROGRESS.match(line):
            raise ValueError(f"unexpected line: {line}")
    missing = [key for key in all_keys() if key not in trips]
    if missing:
        raise ValueError(f"{len(missing)} trips missing, first {missing[0]}")
    extra = [key for key in trips if key not in set(all_keys())]
    if extra:
        raise ValueError(f"trip outside the sweep: {extra[0]}")
    return trips


def all_keys():
    return [(setting, code, supply) for setting in SETTINGS for code in CODES for supply in SUPPLIES]


def trip(trips, setting, code=0, supply=NOMINAL):
    return trips[(setting, code, round(supply, 2))][0]


def process_spread(by_corner, setting):
    """Highest minus lowest trip over the corners at code 0 and 1.2 V, with those corners."""
    values = {corner: trip(trips, setting) for corner, trips in by_corner.items()}
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    return values[high] - values[low], high, low


def supply_change(by_corner, setting):
    """Trip at 1.32 V minus trip at 1.08 V, largest in size over corners and codes."""
    worst = None
    for corner, trips in by_corner.items():
        for code in CODES:
            change = trip(trips, setting, code, SUPPLIES[-1]) - trip(trips, setting, code, SUPPLIES[0])
            if worst is None or abs(change) > abs(worst[0]):
                worst = (change, corner, code)
    return worst


def offset_error(slope_mv_per_c):
    """Comparator offset of OFFSET_SIGMAS sigma as a trip error, in C."""
    if slope_mv_per_c <= 0:
        raise ValueError(f"slope of D must be positive, got {slope_mv_per_c}")
    return OFFSET_SIGMAS * OFFSET_SIGMA_MV / slope_mv_per_c


def best_single_code(trips):
    """The one code whose worst error over the settings at 1.2 V is smallest, and its errors."""
    def worst(code):
        return max(abs(trip(trips, setting, code) - setting) for setting in SETTINGS)
    code = min(CODES, key=lambda candidate: (worst(candidate), abs(candidate)))
    return code, {setting: trip(trips, setting, code) - setting for setting in SETTINGS}


def trimmed_errors(trips):
    """Errors over every setting and supply at the best single code, lowest and highest."""
    code, _ = best_single_code(trips)
    errors = [trip(trips, setting, code, supply) - setting for setting in SETTINGS for supply in SUPPLIES]
    return code, min(errors), max(errors)


def run_corner(corner, folder, build):
    """Compile and run the sweep on one corner's parameters; return its output."""
    params = os.path.join(folder, "ortherm_params.svh")
    if not os.path.isfile(params):
        raise FileNotFoundError(f"no parameter file for {corner}: {params}")
    binary = os.path.join(build, f"sweep_{corner}")
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                    os.path.join(ROOT, "runs", "model", "sweep.sv"), os.path.join(ROOT, "model", "ortherm.sv")],
                   check=True, timeout=TIMEOUT_S)
    run = subprocess.run(["vvp", binary], capture_output=True, text=True, timeout=TIMEOUT_S)
    if run.returncode != 0:
        raise RuntimeError(f"sweep at {corner} exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def first_line(path):
    with open(path) as handle:
        return handle.readline().strip()


def trip_table(corner, trips, source):
    lines = [f"corner {corner}, parameters {source}",
             "setting  code   trip 1.08 V  1.20 V  1.32 V   error 1.08 V  1.20 V  1.32 V   slope mV/C"]
    for setting in SETTINGS:
        for code in CODES:
            values = [trip(trips, setting, code, supply) for supply in SUPPLIES]
            errors = [value - setting for value in values]
            slope = trips[(setting, code, NOMINAL)][1]
            outside = " outside -40 to 125 C" if min(values) < -40 or max(values) > 125 else ""
            lines.append(f"{setting:7d} {code:+5d}   " + "".join(f"{value:8.2f}" for value in values)
                         + "   " + "".join(f"{error:+8.2f}" for error in errors) + f"   {slope:8.3f}{outside}")
    return lines


def summary(by_corner):
    lines = []
    for corner, trips in by_corner.items():
        untrimmed = ", ".join(f"{trip(trips, setting):.2f}" for setting in SETTINGS)
        steps = [trip(trips, 100, code) - trip(trips, 100, code - 1) for code in CODES[1:]]
        code, low, high = trimmed_errors(trips)
        changes = {setting: supply_change({corner: trips}, setting) for setting in SETTINGS}
        worst = max(SETTINGS, key=lambda setting: abs(changes[setting][0]))
        lines += [f"{corner}: trips at code 0 and 1.2 V {untrimmed} C",
                  f"{corner}: steps at the 100 C setting {min(steps):.2f} to {max(steps):.2f} C, "
                  f"span {trip(trips, 100, CODES[-1]) - trip(trips, 100, CODES[0]):.2f} C",
                  f"{corner}: best single code {code:+d}, errors {low:+.2f} to {high:+.2f} C "
                  "over the four settings and 1.08 to 1.32 V",
                  f"{corner}: trip change from 1.08 to 1.32 V {changes[worst][0]:+.2f} C at worst "
                  f"({worst} C setting, code {changes[worst][2]:+d})"]
    return lines


def budget_table(by_corner):
    complete = all(corner in by_corner for corner in CORNERS)
    code, residuals = best_single_code(by_corner["tt"])
    lines = ["| Setting | Process, spread of tt, ss_cold, ff_hot at code 0 | Supply, 1.08 to 1.32 V "
             f"| Comparator offset, {OFFSET_SIGMAS} x {OFFSET_SIGMA_MV} mV | Curvature, tt at code {code:+d} "
             f"| Mismatch sigma (quoted) |",
             "|---|---|---|---|---|---|"]
    for setting in SETTINGS:
        if complete:
            spread, high, low = process_spread(by_corner, setting)
            process = f"{spread:.2f} C ({high} {trip(by_corner[high], setting):.2f} C, {low} {trip(by_corner[low], setting):.2f} C)"
        else:
            process = "not run (needs all three corners)"
        change, corner, worst_code = supply_change(by_corner, setting)
        slope = by_corner["tt"][(setting, 0, NOMINAL)][1]
        lines.append(f"| {setting} C | {process} | {change:+.2f} C ({corner}, code {worst_code:+d}) "
                     f"| {offset_error(slope):.2f} C (slope {slope:.3f} mV/C) | {residuals[setting]:+.2f} C "
                     f"| {MISMATCH_SIGMA_C:.2f} C |")
    return lines, complete


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FOLDER",
                        help="parameter folder of one corner; default model/CORNER for each corner")
    parser.add_argument("--partial", action="store_true",
                        help="accept fewer than three corners and leave the process term out")
    parser.add_argument("--out", default=os.path.join(ROOT, "runs", "model", "results.txt"))
    args = parser.parse_args()

    folders = {corner: os.path.join(ROOT, "model", corner) for corner in CORNERS}
    if args.params:
        folders = {}
        for item in args.params:
            corner, _, folder = item.partition("=")
            if corner not in CORNERS or not folder:
                parser.error(f"bad --params {item!r}")
            folders[corner] = os.path.abspath(folder)
    if "tt" not in folders:
        parser.error("the budget needs tt")
    if len(folders) < len(CORNERS) and not args.partial:
        parser.error("give all three corners, or --partial")

    build = os.path.join(ROOT, "build", "model")
    os.makedirs(build, exist_ok=True)
    by_corner, report = {}, []
    for corner, folder in folders.items():
        print(f"sweeping {corner} with {folder}", flush=True)
        by_corner[corner] = parse_sweep(run_corner(corner, folder, build))
        source = first_line(os.path.join(folder, "ortherm_params.svh")).lstrip("/ ")
        report += trip_table(corner, by_corner[corner], source) + [""]
        print(f"  {len(by_corner[corner])} trips", flush=True)

    budget, complete = budget_table(by_corner)
    report = summary(by_corner) + ["", "Error budget at each setting, C"] + budget + [""] + report
    with open(args.out, "w") as handle:
        handle.write("\n".join(report))
    print("\n".join(summary(by_corner) + budget))
    print(f"wrote {args.out}")
    return 0 if complete or args.partial else 1


if __name__ == "__main__":
    sys.exit(main())
