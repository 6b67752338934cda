#!/usr/bin/env python3
"""Trim-bench trip checks at one fixed code"""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_search  # noqa: E402

VDDIO = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="corner folder of a signoff trim run, holding header.spice and cells.spice")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt", choices=VDDIO)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.08, 1.32])
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    # reuse the bench's header and netlist, as the trim search does
    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(os.path.join(arguments.bench, name), folder)
    os.environ["SIGNOFF_HEADER"] = os.path.join(folder, "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    trim_search.write_spiceinit(folder)
    options = [line for line in open(os.environ["SIGNOFF_HEADER"]) if line.startswith(".option")]
    print(f"options: {options[0].strip()}", file=sys.stderr)

    # one rising sweep a setting and supply
    cases = [(setting, vdd) for vdd in arguments.vdd for setting in trim_search.SETTINGS]

    def check(case):
        setting, vdd = case
        name = f"check_{setting}_{round(vdd * 1000)}_code{arguments.code}"
        trip = trim_search.rising_trip(folder, name, vdd, VDDIO[arguments.corner], setting, arguments.code)
        print(f"{name}: trip at {trip:.3f} C", file=sys.stderr)
        return case, trip

    with ThreadPoolExecutor(arguments.workers) as pool:
        trips = dict(pool.map(check, cases))
    for setting in trim_search.SETTINGS:
        row = ", ".join(f"{trips[(setting, vdd)]:.3f} C at {vdd} V" for vdd in arguments.vdd)
        change = trips[(setting, arguments.vdd[-1])] - trips[(setting, arguments.vdd[0])]
        print(f"{setting} C setting, code {arguments.code}: {row}, change {change:+.3f} C")


if __name__ == "__main__":
    main()
