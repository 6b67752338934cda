#!/usr/bin/env python3
"""Run the comparator testbench at the crossings"""

import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = "comparator_crossing.sp"

# (name, MOS corner, resistor corner for the core's bias, VDD, temperature)
CROSSINGS = [
    ("ss, bcs passives", "ss", "bcs", 1.08, -40),
    ("ss, bcs passives", "ss", "bcs", 1.08, 125),
    ("ff, wcs passives", "ff", "wcs", 1.32, -40),
    ("ff, wcs passives", "ff", "wcs", 1.32, 125),
    ("ff, low supply", "ff", "bcs", 1.08, 125),
    ("ss, high supply", "ss", "wcs", 1.32, -40),
]


def main():
    # copy the kit's ngspice setup once
    if not os.path.exists(os.path.join(HERE, ".spiceinit")):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), HERE)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    for name, corner, passives, vdd, celsius in CROSSINGS:
        label = f"{name}: mos_{corner}, res_{passives}, VDD {vdd} V, {celsius} C"
        print(f"running {label}", file=sys.stderr, flush=True)
        command = ["ngspice", "-b", "-D", f"corner={corner}", "-D", f"passives={passives}",
                   "-D", f"vdd={vdd}", "-D", f"celsius={celsius}", DECK]
        # run one crossing, then flag fallbacks and failed measures
        result = subprocess.run(command, cwd=HERE, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        print(f"# {label}")
        print("# command: " + " ".join(command))
        for line in log.splitlines():
            if line.startswith(("RESULT", "===")):
                print(line)
        if result.returncode != 0:
            print(f"PROBLEM: ngspice exit {result.returncode}")
        if "Transient op" in log:
            print("PROBLEM: an operating point came from the transient fallback")
        if "too small" in log:
            print("PROBLEM: timestep too small")
        for line in sorted(set(line.strip() for line in log.splitlines() if "failed" in line)):
            kind = "NOTE" if "stepping failed" in line else "PROBLEM"
            print(f"{kind}: {line}")
        print(flush=True)


if __name__ == "__main__":
    main()
