#!/usr/bin/env python3
"""Core crossings at 1.08 and 1.32 V, with and without cascoded string copies"""

import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "runs", "tap_placement"))
import core_sweep  # noqa: E402

# string copies behind 10/1 um cascodes, biased from a PMOS diode stack on a
# sink copied from N1, so that the copies' VSD no longer follows VDD
CASCODE = ("""XS1 STRING PBIAS VDD mirror_bank_unit
XS2 STRING PBIAS VDD mirror_bank_unit""", """XS1 sc1 PBIAS VDD mirror_bank_unit
XS2 sc2 PBIAS VDD mirror_bank_unit
XSC1 STRING VCP sc1 VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSC2 STRING VCP sc2 VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP1 p1 VCP VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 p2 VCP p1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 VCP VCP p2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPN VCP N1 VSS VSS sg13_lv_nmos w=1u l=4.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u""")
NODES = ("n1", "xpair.s", "ctat", "xstr.tap100", "top")


def run(variant):
    folder = tempfile.mkdtemp(prefix=f"supply_{variant}_")
    shutil.copytree(os.path.join(ROOT, "circuit"), os.path.join(folder, "circuit"))
    if variant == "cascode":
        path = os.path.join(folder, "circuit", "mirror_bank.sp")
        text = open(path).read()
        if CASCODE[0] not in text:
            raise SystemExit("mirror_bank.sp no longer has the string copies this study edits")
        open(path, "w").write(text.replace(*CASCODE))
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    core_sweep.ROOT = folder
    deck = core_sweep.deck
    # start at 20 C: the core deck's nodeset finds no -40 C point at 1.32 V
    core_sweep.deck = lambda *args: deck(*args).replace("dc temp -40 170 1", "dc temp 20 170 1")
    cases = [("tt", 1.08, 0), ("tt", 1.32, 0)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda case: core_sweep.sweep(folder, *case), cases))
    core_sweep.deck = deck
    crossings = [core_sweep.trips(*result) for result in results]
    print(f"{variant}: crossings at 1.08 V " + " ".join(f"{value:.2f}" for value in crossings[0]))
    print(f"{variant}: crossings at 1.32 V " + " ".join(f"{value:.2f}" for value in crossings[1]))
    print(f"{variant}: change " + " ".join(f"{b - a:+.2f}" for a, b in zip(*crossings)) + " C (60, 80, 100, 120 C settings)")
    for node in NODES:
        low, high = (core_sweep.at(temps, nodes[node], 100) * 1e3 for temps, nodes in results)
        print(f"{variant}: {node} at 100 C {low:.2f} mV at 1.08 V, {high:.2f} mV at 1.32 V ({high - low:+.2f} mV)")
    shutil.rmtree(folder)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["plain", "cascode"]:
        run(name)
