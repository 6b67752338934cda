#!/usr/bin/env python3
"""CTAT voltage at 100 C against the number of series fingers"""

import os
import re
import shutil
import subprocess
import sys

CORNERS = {"tt": ("tt", 61.6e-9), "ss_cold": ("ss", 47.8e-9), "ff_hot": ("ff", 83.0e-9)}
COUNTS = (24, 31, 32, 33, 40)
FINGER = "w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u"


def deck(process, current, count):
    nodes = ["ctat"] + [f"n{index}" for index in range(1, count)] + ["0"]
    fingers = "\n".join(f"X{index} {nodes[index]} ctat {nodes[index + 1]} 0 sg13_lv_nmos {FINGER}"
                        for index in range(count))
    return f"""ctat stack of {count} fingers
.lib cornerMOSlv.lib mos_{process}
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15
.temp 100
IBIAS 0 ctat {current}
{fingers}
.control
set num_threads=1
op
print v(ctat)
.endc
.end
"""


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} RUN_FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    environment = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
    print("corner   " + "  ".join(f"{count:>5d}" for count in COUNTS) + "   fingers, CTAT at 100 C in mV")
    for corner, (process, current) in CORNERS.items():
        values = []
        for count in COUNTS:
            print(f"running {corner}, {count} fingers", file=sys.stderr)
            path = os.path.join(folder, f"{corner}_{count}.sp")
            with open(path, "w") as handle:
                handle.write(deck(process, current, count))
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment, capture_output=True, text=True)
            found = re.findall(r"^v\(ctat\) = (\S+)", result.stdout, re.M)
            if result.returncode != 0 or len(found) != 1 or "transient" in result.stdout.lower():
                sys.exit(f"no operating point for {corner}, {count} fingers, see {path}")
            values.append(float(found[0]) * 1e3)
        print(f"{corner:8s} " + "  ".join(f"{value:5.1f}" for value in values))


if __name__ == "__main__":
    main()
