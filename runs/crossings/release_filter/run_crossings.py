#!/usr/bin/env python3
"""Run the release filter's bench at the crossings"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))

# (name, MOS corner, passives, VDD, temperature)
CROSSINGS = [
    ("ss, bcs passives", "ss", "bcs", 1.08, -40),
    ("ss, bcs passives", "ss", "bcs", 1.08, 125),
    ("ff, wcs passives", "ff", "wcs", 1.32, -40),
    ("ff, wcs passives", "ff", "wcs", 1.32, 125),
    ("ff, low supply", "ff", "bcs", 1.08, 125),
    ("ss, high supply", "ss", "wcs", 1.32, -40),
]
FIGURES = ("i0_na", "t_rel", "t_fall", "t_reset", "i_high", "i_low", "rel_min_high", "rel_max_pulse", "rel_max_held")


def main():
    template = open(os.path.join(HERE, "release_filter_crossing.sp.in")).read()
    folder = os.path.join(HERE, "work")
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    environment = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
    print("crossing | I0 nA | t_rel us | REL fall ns | reset us | I released nA | I held nA | REL high V | REL max in pulse V | REL max held V | notes")
    for index, (name, corner, passives, vdd, celsius) in enumerate(CROSSINGS):
        label = f"{name}, {vdd} V, {celsius} C"
        print(f"running {label}", file=sys.stderr, flush=True)

        # write and run one crossing
        deck = os.path.join(folder, f"crossing_{index}.sp")
        with open(deck, "w") as handle:
            handle.write(template.format(corner=corner, passives=passives, vdd=vdd, celsius=celsius, root=ROOT))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        values = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
        notes = []
        if result.returncode != 0:
            notes.append(f"ngspice exit {result.returncode}")
        if "Transient op" in log or "too small" in log:
            notes.append("fallback or timestep too small")
        notes += [f"{figure} missing" for figure in FIGURES if figure not in values]
        cells = [f"{float(values[figure]):.3g}" if figure in values else "-" for figure in FIGURES]
        print(f"{label} | " + " | ".join(cells) + " | " + ("; ".join(notes) or "ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
