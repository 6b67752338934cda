#!/usr/bin/env python3
"""Core crossings with and without the blocks that load PBIAS"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench as bench  # noqa: E402
from ortherm_measure import crossings, read_wrdata  # noqa: E402

LOADS = ("XCMP ", "XHYS ", "XVM ", "XIOM ", "XREL ")
GONE = ("xcmp.", "xvm.", "xiom.", "xrel.", "vdd_ok)", "vddio_ok)", "rel)", "relb)", "cmp_hot)", "cmp_hotb)",
        "s_comparator_", "s_vdd_monitor_", "s_vddio_monitor_", "s_release_filter_", "release_hot)")


def without_loads(line):
    """A nodeset line without the nodes of the blocks left out, which ngspice refuses."""
    if not line.startswith(".nodeset"):
        return line
    if line.count(" v(") == 1 and "={" in line:
        node = line[len(".nodeset v("):line.index(")")]
        return "" if any((node + ")").startswith(gone) for gone in GONE) else line
    kept = [item for item in line.split()[1:] if not any(item[2:].startswith(gone) for gone in GONE)]
    return ".nodeset " + " ".join(kept) if kept else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder, with header.spice and cells.spice")
    parser.add_argument("out", help="folder for the decks and results")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = os.path.join(arguments.run, "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(arguments.run, "cells.spice")
    vddio = float(os.environ.get("SIGNOFF_VDDIO", "3.3"))
    bench.write_spiceinit(arguments.out)

    # one sweep a setting at code 0, with and without the loads
    crossing = {}
    for loaded in (True, False):
        label = "loaded" if loaded else "bare"
        cases = [(f"{label}_{setting}", bench.NOMINAL_VDD, 0, setting, 0) for setting in bench.SETTINGS]
        text = bench.block_deck(f"ortherm core sweeps, {label}", "{vdd}", "{vddio}", bench.core_analysis(cases),
                                vddio=vddio, shifter=False)
        if not loaded:
            text = "\n".join(without_loads(line) for line in text.splitlines() if not line.startswith(LOADS))
        print(f"running the {label} core", file=sys.stderr, flush=True)
        bench.run_deck(arguments.out, f"core_{label}", text)
        for name, _, _, setting, _ in cases:
            data = read_wrdata(os.path.join(arguments.out, f"{name}.dat"), bench.CORE_NODES)
            found = crossings(data["x"], [a - b for a, b in zip(data["tap"], data["ctat"])], 0.0, "rise")
            crossing[(loaded, setting)] = found[0]

    # report
    print("setting  loaded (C)  bare (C)  bare - loaded (C)")
    for setting in bench.SETTINGS:
        loaded, bare = crossing[(True, setting)], crossing[(False, setting)]
        print(f"{setting:7d}  {loaded:10.2f}  {bare:8.2f}  {bare - loaded:+17.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
