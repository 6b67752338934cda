#!/usr/bin/env python3
"""start-up block at the crossings"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
DECK = os.path.join(HERE, "startup_crossing.sp")

# name, MOS corner, passives, VDD, temperature
CONDITIONS = (
    ("ss_bcs_cold", "ss", "bcs", 1.08, -40),
    ("ss_bcs_hot", "ss", "bcs", 1.08, 125),
    ("ff_wcs_cold", "ff", "wcs", 1.32, -40),
    ("ff_wcs_hot", "ff", "wcs", 1.32, 125),
    ("ff_bcs_hot_low", "ff", "bcs", 1.08, 125),
    ("ss_wcs_cold_high", "ss", "wcs", 1.32, -40),
)
FIGURES = ("kick_on_ua", "kick_fall_us", "kick_high_after_v", "settle_us", "i0_na", "vs_mv",
           "kick_leak_na", "kick_leak_replica_na", "ctat_port_na", "leak_share_pct")
TROUBLE = re.compile(r"Transient op|[Tt]imestep too small|^\s*meas.*failed|^Error", re.M)


def prepare(folder, mos, passives, vdd, temp):
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    with open(os.path.join(folder, "condition.inc"), "w") as handle:
        handle.write(f".lib cornerMOSlv.lib mos_{mos}\n.lib cornerMOShv.lib mos_{mos}\n"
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
    )
    return "pass" if all(checks) else "FAIL"


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: run.py OUT [JOBS]")
    out, jobs = arguments[0], int(arguments[1]) if len(arguments) == 2 else 1
    waiting = list(CONDITIONS)
    running = []
    failures = 0
    rows = []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, mos, passives, vdd, temp = waiting.pop(0)
            folder = os.path.join(out, name)
            prepare(folder, mos, passives, vdd, temp)
            print(f"running {name}: {mos}, {passives} passives, {vdd} V, {temp} C", flush=True)
            running.append((start(folder), folder, (name, mos, passives, vdd, temp)))
        process, folder, condition = running.pop(0)
        process.wait()
        figures, missing, trouble = read(folder)
        name, mos, passives, vdd, temp = condition
        if process.returncode or missing or trouble:
            failures += 1
            print(f"{name}: failed (exit {process.returncode}, missing {missing}, log: {trouble})", flush=True)
            continue
        rows.append((condition, figures, verdict(figures, vdd)))
        print(f"{name}: done", flush=True)

    print()
    print("condition         mos  passives  VDD/V  T/C   " + "  ".join(FIGURES) + "  verdict")
    for (name, mos, passives, vdd, temp), figures, result in rows:
        values = "  ".join(f"{figures[figure]:.4g}" for figure in FIGURES)
        print(f"{name:17s} {mos:4s} {passives:9s} {vdd:5.2f} {temp:5d}  {values}  {result}")
    if failures or any(result != "pass" for _, _, result in rows):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
