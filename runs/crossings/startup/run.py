#!/usr/bin/env python3
"""start-up block at the crossings"""

import argparse
import itertools
import os
import re
import shutil
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
DECK = os.path.join(HERE, "startup_crossing.sp")

# every crossing of MOS corner, passives, VDD and temperature, and tt with typical passives
CONDITIONS = [(mos, passives, vdd, temp)
              for mos, passives, vdd, temp in itertools.product(("tt", "ss", "ff"), ("typ", "wcs", "bcs"),
                                                                 (1.08, 1.32), (-40, 125))
              if passives != "typ" or mos == "tt"]
# the least running margin and the least zero-current margin of the crossings
MISMATCH = (("ff", "wcs", 1.32, -40), ("ff", "wcs", 1.08, 125))
FIGURES = ("kick_on_ua", "kick_fall_us", "kick_high_after_v", "settle_us", "i0_na", "vs_mv",
           "kick_leak_na", "kick_leak_replica_na", "ctat_port_na", "leak_share_pct",
           "ctat_dead_mv", "ctat_run_mv", "release_mv", "lost_mv", "run_margin_mv", "dead_margin_mv")
# Least margin either way, above five times the largest sigma of the two
# margins in the mismatch runs (results.txt), the plan's margin for the sense device.
MARGIN_MV = 11.0
TROUBLE = re.compile(r"Transient op|[Tt]imestep too small|^\s*meas.*failed|^Error", re.M)


def name_of(condition, seed=None):
    mos, passives, vdd, temp = condition
    name = f"{mos}_{passives}_{round(vdd * 100)}_{'m' if temp < 0 else ''}{abs(temp)}"
    return name if seed is None else f"{name}_seed{seed}"


def prepare(folder, condition, seed=None):
    mos, passives, vdd, temp = condition
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
        if seed is not None:
            handle.write(f"set rndseed={seed}\n")
    library = f"mos_{mos}_mismatch" if seed is not None else f"mos_{mos}"
    with open(os.path.join(folder, "condition.inc"), "w") as handle:
        handle.write(f".lib cornerMOSlv.lib {library}\n.lib cornerMOShv.lib mos_{mos}\n"
                     f".lib cornerRES.lib res_{passives}\n.lib cornerCAP.lib cap_{passives}\n"
                     f".param vdd={vdd}\n.temp {temp}\n")


def start(folder):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    log = open(os.path.join(folder, "ngspice.log"), "w")
    return subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)


def read(folder):
    text = open(os.path.join(folder, "ngspice.log")).read()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) +=  ?(\S+)", text, re.M)}
    missing = [name for name in FIGURES if name not in figures]
    trouble = TROUBLE.search(text)
    return figures, missing, trouble.group(0) if trouble else None


def verdict(figures, vdd):
    checks = (
        figures["vs_mv"] > 30,
        figures["kick_high_after_v"] < 0.1 * vdd,
        figures["settle_us"] <= 150,
        abs(figures["leak_share_pct"]) <= 1,
        figures["run_margin_mv"] >= MARGIN_MV,
        figures["dead_margin_mv"] >= MARGIN_MV,
    )
    return "pass" if all(checks) else "FAIL"


def run_all(out, runs, jobs):
    """Run (name, condition, seed) cases, jobs at a time; returns the results and the failures."""
    waiting = list(runs)
    running = []
    results = []
    failures = 0
    while waiting or running:
        while waiting and len(running) < jobs:
            name, condition, seed = waiting.pop(0)
            folder = os.path.join(out, name)
            prepare(folder, condition, seed)
            print(f"running {name}", flush=True)
            running.append((start(folder), folder, name, condition))
        process, folder, name, condition = running.pop(0)
        process.wait()
        figures, missing, trouble = read(folder)
        if process.returncode or missing or trouble:
            failures += 1
            print(f"{name}: failed (exit {process.returncode}, missing {missing}, log: {trouble})", flush=True)
            continue
        results.append((name, condition, figures))
        print(f"{name}: done", flush=True)
    return results, failures


def crossings(out, jobs):
    results, failures = run_all(out, [(name_of(condition), condition, None) for condition in CONDITIONS], jobs)
    print()
    print("condition       mos  passives  VDD/V  T/C   " + "  ".join(FIGURES) + "  verdict")
    verdicts = []
    for name, (mos, passives, vdd, temp), figures in results:
        result = verdict(figures, vdd)
        verdicts.append(result)
        values = "  ".join(f"{figures[figure]:.4g}" for figure in FIGURES)
        print(f"{name:15s} {mos:4s} {passives:9s} {vdd:5.2f} {temp:5d}  {values}  {result}")
    for figure in ("run_margin_mv", "dead_margin_mv"):
        worst = min(results, key=lambda result: result[2][figure])
        print(f"least {figure}: {worst[2][figure]:.4g} at {worst[0]}")
    return 1 if failures or any(result != "pass" for result in verdicts) else 0


def mismatch(out, samples, jobs):
    runs = [(name_of(condition, seed), condition, seed) for condition in MISMATCH for seed in range(1, samples + 1)]
    results, failures = run_all(out, runs, jobs)
    print()
    worst_sigma = 0.0
    for condition in MISMATCH:
        rows = [figures for _, case, figures in results if case == condition]
        if len(rows) < 2:
            print(f"{name_of(condition)}: too few samples")
            failures += 1
            continue
        print(f"{name_of(condition)}, {len(rows)} samples")
        for figure in ("release_mv", "lost_mv", "run_margin_mv", "dead_margin_mv"):
            values = [row[figure] for row in rows]
            sigma = statistics.stdev(values)
            if figure in ("run_margin_mv", "dead_margin_mv"):
                worst_sigma = max(worst_sigma, sigma)
            print(f"  {figure:15s} mean {statistics.mean(values):8.2f}  sigma {sigma:5.2f}  "
                  f"least {min(values):8.2f}  greatest {max(values):8.2f}")
    print(f"largest sigma of the two margins: {worst_sigma:.2f} mV, five times {5 * worst_sigma:.1f} mV "
          f"(limit used at the crossings {MARGIN_MV:g} mV)")
    return 1 if failures or 5 * worst_sigma > MARGIN_MV else 0


def main(arguments):
    parser = argparse.ArgumentParser(description="start-up block at the crossings")
    parser.add_argument("out", help="folder for the runs")
    parser.add_argument("jobs", nargs="?", type=int, default=1, help="runs at a time")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples at each of the two least-margin crossings, in place of the crossings")
    options = parser.parse_args(arguments)
    if options.samples:
        return mismatch(options.out, options.samples, options.jobs)
    return crossings(options.out, options.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
