#!/usr/bin/env python3
"""CTAT branch current of the whole circuit's schematic at one temperature"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {
    "tt": ("tt", "typ", 1.2, 3.3),
    "ss_cold": ("ss", "wcs", 1.08, 3.0),
    "ff_hot": ("ff", "bcs", 1.32, 3.6),
}


def run(corner, temp, folder):
    process, passive, vdd, vddio = CORNERS[corner]
    work = os.path.join(folder, f"{corner}_{temp}")
    os.makedirs(work, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), work)

    # the harness names its includes from the project's root
    with open(os.path.join(work, ".spiceinit"), "a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")

    # corner libraries and parameters
    with open(os.path.join(work, "corner.inc"), "w") as handle:
        handle.write(f".lib cornerMOSlv.lib mos_{process}\n.lib cornerMOShv.lib mos_{process}\n"
                     f".lib cornerRES.lib res_{passive}\n.lib cornerCAP.lib cap_{passive}\n"
                     f".param vdd={vdd} vddio={vddio} temp={temp}\n")
    with open(os.path.join(HERE, "bias_current.sp")) as handle:
        deck = handle.read().replace("ROOT/", ROOT + "/")
    with open(os.path.join(work, "deck.sp"), "w") as handle:
        handle.write(deck)

    environment = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(log)
    values = re.findall(r"^\S+ = (\S+)$", log, re.M)
    fallback = re.search(r"transient op", log, re.I)
    if result.returncode != 0 or len(values) != 3 or fallback:
        sys.exit(f"{corner} at {temp} C: no Newton operating point, see {work}/run.log")
    return [float(value) for value in values]


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} RUN_FOLDER")
    folder = sys.argv[1]
    temp = 100
    print("corner   temp/C  CTAT/mV  I(first finger)/nA  I(last finger)/nA")
    for corner in CORNERS:
        print(f"running {corner} at {temp} C", file=sys.stderr)
        ctat, first, last = run(corner, temp, folder)
        print(f"{corner:8s} {temp:6d} {ctat * 1e3:8.2f} {first * 1e9:19.3f} {last * 1e9:18.3f}")


if __name__ == "__main__":
    main()
