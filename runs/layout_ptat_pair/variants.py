#!/usr/bin/env python3
# Pair bench on faulty schematics

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# corners of signoff/ptat_pair.toml: process, res and cap library, VDD, temperature
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, -40),
    "ff_hot": ("ff", "bcs", 1.32, 125),
}

M2_UNIT = "XM2H D2 N1 S VSS ptat_unit"


def variants(netlist):
    """Each fault as (name, netlist)."""
    yield "schematic", netlist
    yield "m2_seven_units", netlist.replace(M2_UNIT + "\n", "")
    yield "m2_nine_units", netlist.replace(M2_UNIT, M2_UNIT + "\nXM2I D2 N1 S VSS ptat_unit")
    yield "m2_unit_reversed", netlist.replace(M2_UNIT, "XM2H S N1 D2 VSS ptat_unit")
    yield "m2_unit_source_on_vss", netlist.replace(M2_UNIT, "XM2H D2 N1 VSS VSS ptat_unit")
    yield "m2_unit_gate_on_vss", netlist.replace(M2_UNIT, "XM2H D2 VSS S VSS ptat_unit")
    yield "m1_source_on_s", netlist.replace("XM1 N1 N1 VSS VSS", "XM1 N1 N1 S VSS")
    yield "cascode_gate_drain_swapped", netlist.replace("XC2 N2 VCAS D2", "XC2 VCAS N2 D2")
    yield "ports_n1_n2_swapped", netlist.replace(".subckt ptat_pair N1 N2", ".subckt ptat_pair N2 N1")
    yield "rs_one_segment_short", netlist.replace("l=441.72u", "l=417.18u")


def deck(corner, cell, bench):
    process, passive, vdd, temp = CORNERS[corner]
    lines = [
        f"* pair bench at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        ".option method=gear reltol=1e-4 trtol=1 cshunt=1e-15",
        f".temp {temp}",
        f".param vdd={vdd}",
        cell,
    ]
    return "\n".join(lines) + "\n" + bench.split("\n", 1)[1]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "/work/helpers/runs/pair/variants"
    with open(os.path.join(ROOT, "circuit", "ptat_pair.sp")) as file:
        netlist = file.read()
    with open(os.path.join(ROOT, "benches", "ptat_pair.sp")) as file:
        bench = file.read()
    env = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    rows = []
    for name, cell in variants(netlist):
        if name != "schematic" and cell == netlist:
            sys.exit(f"variant {name} left the netlist unchanged")
        figures = []
        for corner in CORNERS:
            folder = os.path.join(out, name, corner)
            os.makedirs(folder, exist_ok=True)
            shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
            with open(os.path.join(folder, "run.sp"), "w") as file:
                file.write(deck(corner, cell, bench))
            print(f"running {name} at {corner}", file=sys.stderr, flush=True)
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                    capture_output=True, text=True, timeout=600)
            with open(os.path.join(folder, "run.log"), "w") as file:
                file.write(result.stdout + result.stderr)
            found = re.search(r"^vrs_over_phit\s*=\s*(\S+)", result.stdout, re.M)
            fallback = "Transient op" in result.stdout
            if found and not fallback:
                figures.append(f"{float(found.group(1)):.4f}")
            else:
                figures.append("no figure" + (" (fallback)" if fallback else ""))
        rows.append((name, figures))

    print(f"{'variant':28s} " + " ".join(f"{corner:>12s}" for corner in CORNERS))
    for name, figures in rows:
        print(f"{name:28s} " + " ".join(f"{figure:>12s}" for figure in figures))


if __name__ == "__main__":
    main()
