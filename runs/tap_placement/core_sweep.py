#!/usr/bin/env python3
"""Tap placement and trim steps from core sweeps"""

import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs"), "ff": ("mos_ff", "res_bcs"),
           "ss_bcs": ("mos_ss", "res_bcs"), "ff_wcs": ("mos_ff", "res_wcs")}
BLOCKS = ("ptat_pair", "mirror_bank", "startup", "ctat_device", "tap_string")
SETTINGS = (60, 80, 100, 120)
# lengths of the base and tap segments in circuit/tap_string.sp, um
SEGMENTS = {"base": 661.53, 120: 0.0, 100: 88.95, 80: 95.84, 60: 103.07}
# the whole circuit trips this much below the core's crossing (trip bench at tt, 1.2 V,
# with the drawn core extracted; negative: above)
WHOLE_BELOW_CORE_C = {60: -1.73, 80: -1.69, 100: -1.42, 120: -1.30}
COLUMNS = ("ctat", "xstr.tap120", "xstr.tap100", "xstr.tap80", "top", "xstr.t8", "xpair.s", "n1", "xpair.d2", "kick")


def deck(corner, vdd, code, name):
    mos, res = CORNERS[corner]
    includes = "\n".join(f".include {ROOT}/circuit/{block}.sp" for block in BLOCKS)
    bits = [(code & 0xF) >> bit & 1 for bit in (3, 2, 1, 0)]
    saved = " ".join(f"v({node})" for node in COLUMNS)
    return f"""ortherm core sweep {name}
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.options method=gear reltol=1e-4 cshunt=1e-15 rshunt=1e13 itl2=300
{includes}
VDD vdd 0 {vdd}
VT1 t1 0 0
VT0 t0 0 0
VM3 m3 0 {bits[0] * vdd}
VM2 m2 0 {bits[1] * vdd}
VM1 m1 0 {bits[2] * vdd}
VM0 m0 0 {bits[3] * vdd}
VHOT hot 0 0
VHOTB hotb 0 {vdd}
XPAIR n1 pbias vcas rb 0 ptat_pair
XMIR vdd 0 pbias n1 ctat top vcas mirror_bank
XSTART vdd 0 pbias ctat kick startup
XCTAT ctat 0 ctat_device
XSTR vdd 0 top tap rb t1 t0 m3 m2 m1 m0 hot hotb tap_string
.nodeset v(pbias)={vdd - 0.47:.3f} v(n1)=0.32 v(ctat)=0.39 v(vcas)=0.6 v(xpair.d2)=0.44 v(xpair.s)=0.05 v(top)=0.3
.control
set num_threads=1
dc temp -40 170 1
wrdata {name}.dat {saved}
.endc
.end
"""


def sweep(folder, corner, vdd, code):
    name = f"{corner}_{round(vdd * 1000)}_{code}"
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck(corner, vdd, code, name))
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True)
    path = os.path.join(folder, f"{name}.dat")
    if not os.path.exists(path):
        raise SystemExit(f"{name}: ngspice wrote nothing")
    rows = [[float(field) for field in line.split()] for line in open(path) if line.strip()]
    if rows[-1][0] != 170:
        raise SystemExit(f"{name}: the sweep stopped at {rows[-1][0]} C")
    temps = [row[0] for row in rows]
    return temps, {node: [row[2 * index + 1] for row in rows] for index, node in enumerate(COLUMNS)}


def at(temps, values, temp):
    for index in range(1, len(temps)):
        if temps[index] >= temp:
            share = (temp - temps[index - 1]) / (temps[index] - temps[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SystemExit(f"{temp} C outside the sweep")


def trips(temps, nodes):
    """Temperature where each tap crosses CTAT."""
    found = []
    for tap in ("top", "xstr.tap80", "xstr.tap100", "xstr.tap120"):
        difference = [a - b for a, b in zip(nodes[tap], nodes["ctat"])]
        crossing = next((temps[i - 1] + (temps[i] - temps[i - 1]) * -difference[i - 1] / (difference[i] - difference[i - 1])
                         for i in range(1, len(temps)) if difference[i - 1] < 0 <= difference[i]), float("nan"))
        found.append(crossing)
    return found


def main():
    folder = tempfile.mkdtemp(prefix="tap_placement_")
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    cases = [("tt", 1.2, code) for code in (-8, -1, 0, 1, 7)] + [("tt", 1.08, 0), ("tt", 1.32, 0)]
    cases += [("ss", 1.08, code) for code in (-8, 0, 7)] + [("ff", 1.32, code) for code in (-8, 0, 7)]
    crossings = [("ss_bcs", 1.08, 0), ("ff_wcs", 1.32, 0), ("ff", 1.08, 0), ("ss", 1.32, 0)]
    cases += crossings
    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(cases, pool.map(lambda case: sweep(folder, *case), cases)))

    # place the taps from the untrimmed tt sweep
    temps, nodes = results[("tt", 1.2, 0)]
    print("Tap lengths for the whole circuit to trip at each setting, tt, 1.2 V, code 0")
    length = {}
    for setting in SETTINGS:
        temp = setting + WHOLE_BELOW_CORE_C[setting]
        per_um = (at(temps, nodes["xstr.tap120"], temp) - at(temps, nodes["xstr.t8"], temp)) / SEGMENTS["base"]
        length[setting] = (at(temps, nodes["ctat"], temp) - at(temps, nodes["xstr.t8"], temp)) / per_um
    print(f"  base {length[120]:.2f} um, 100 {length[100] - length[120]:.2f} um, "
          f"80 {length[80] - length[100]:.2f} um, 60 {length[60] - length[80]:.2f} um")

    # crossings of every case
    print("Core crossings, C (60, 80, 100, 120 C settings)")
    for case in cases:
        corner, vdd, code = case
        print(f"  {corner} {vdd:.2f} V code {code:+d}: " + " ".join(f"{value:7.2f}" for value in trips(*results[case])))

    # the core at the crossings
    print("Core at the crossings, code 0: VS, VGS of M1, M2 drain and KICK at -40 and 125 C")
    for case in crossings:
        temps, nodes = results[case]
        values = []
        for temp in (-40, 125):
            values.append(" ".join(f"{at(temps, nodes[node], temp) * 1e3:6.1f}" for node in ("xpair.s", "n1", "xpair.d2", "kick")))
        print(f"  {case[0]} {case[1]:.2f} V: -40 C {values[0]} mV, 125 C {values[1]} mV")
    shutil.rmtree(folder)


if __name__ == "__main__":
    sys.exit(main())
