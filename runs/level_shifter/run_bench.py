#!/usr/bin/env python3
"""Run the level shifter testbench at a list of conditions"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = "level_shifter_bench.sp"

# (name, MOS corner, passives, VDD, VDDIO, temperature)
CORNERS = [
    ("tt", "tt", "typ", 1.2, 3.3, 27),
    ("tt", "tt", "typ", 1.2, 3.3, -40),
    ("tt", "tt", "typ", 1.2, 3.3, 125),
    ("ss_cold", "ss", "wcs", 1.08, 3.0, -40),
    ("ss_cold", "ss", "wcs", 1.08, 3.0, 27),
    ("ss_cold", "ss", "wcs", 1.08, 3.0, 125),
    ("ff_hot", "ff", "bcs", 1.32, 3.6, 125),
    ("ff_hot", "ff", "bcs", 1.32, 3.6, -40),
    ("ff_hot", "ff", "bcs", 1.32, 3.6, 27),
]
CROSSINGS = [
    ("ss, bcs passives", "ss", "bcs", 1.08, 3.0, -40),
    ("ss, bcs passives", "ss", "bcs", 1.08, 3.0, 125),
    ("ff, wcs passives", "ff", "wcs", 1.32, 3.6, -40),
    ("ff, wcs passives", "ff", "wcs", 1.32, 3.6, 125),
    ("ff, low supplies", "ff", "bcs", 1.08, 3.0, 125),
    ("ss, high supplies", "ss", "wcs", 1.32, 3.6, -40),
    ("ss, VDD low, VDDIO high", "ss", "wcs", 1.08, 3.6, -40),
    ("ss, VDD high, VDDIO low", "ss", "wcs", 1.32, 3.0, -40),
    ("ff, VDD low, VDDIO high", "ff", "bcs", 1.08, 3.6, 125),
    ("ff, VDD high, VDDIO low", "ff", "bcs", 1.32, 3.0, 125),
]
NUMBER = r"(-?[0-9.]+(?:e[+-]?[0-9]+)?)"


def figures(log):
    """Every 'name = value' that the deck prints, in order, repeated names numbered."""
    values = {}
    for name, value in re.findall(r"^(\w+) = " + NUMBER + r"\s*$", log, re.M | re.I):
        key = name
        count = 2
        while key in values:
            key = f"{name}_{count}"
            count += 1
        values[key] = float(value)
    return values


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "corners"
    conditions = CROSSINGS if which == "crossings" else CORNERS
    # copy the kit's ngspice setup once
    if not os.path.exists(os.path.join(HERE, ".spiceinit")):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), HERE)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    for name, corner, passives, vdd, vddio, celsius in conditions:
        label = f"{name}: mos_{corner}, cap_{passives}, VDD {vdd} V, VDDIO {vddio} V, {celsius} C"
        print(f"running {label}", file=sys.stderr, flush=True)
        command = ["ngspice", "-b", "-D", f"corner={corner}", "-D", f"passives={passives}",
                   "-D", f"vdd={vdd}", "-D", f"vddio={vddio}", "-D", f"celsius={celsius}", DECK]
        # run one condition, then flag fallbacks and failed measures
        result = subprocess.run(command, cwd=HERE, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        values = figures(log)
        problems = []
        if result.returncode != 0:
            problems.append(f"ngspice exit {result.returncode}")
        if "Transient op" in log:
            problems.append("an operating point came from the transient fallback")
        if "too small" in log:
            problems.append("timestep too small")
        notes = sorted(set(line.strip() for line in log.splitlines() if "stepping failed" in line))
        problems += sorted(set(line.strip() for line in log.splitlines()
                               if "failed" in line and "stepping failed" not in line))
        print(label)
        print("  command: " + " ".join(command))
        for key, value in values.items():
            print(f"  {key} = {value:.6g}")
        for note in notes:
            print(f"  NOTE: {note}")
        for problem in problems:
            print(f"  PROBLEM: {problem}")
        print(flush=True)


if __name__ == "__main__":
    main()
