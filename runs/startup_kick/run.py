#!/usr/bin/env python3
"""kick candidates at the three corners"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DECK = os.path.join(HERE, "kick_candidates.sp")

# name, MOS corner, passives, VDD, temperature
CONDITIONS = (
    ("tt", "tt", "typ", 1.2, 27),
    ("ss_cold", "ss", "wcs", 1.08, -40),
    ("ff_hot", "ff", "bcs", 1.32, 125),
)
CANDIDATES = {
    "a": "lv 0.3/1 to VSS (before)",
    "b": "lv 0.15/10 to VSS",
    "c": "two lv 0.3/1 to VSS",
    "d": "hv 0.3/0.45 to VSS",
    "e": "hv 0.3/1 to VSS",
    "f": "lv 0.3/1 to SENSEB",
}
FIGURES = ("kick_on_ua", "kick_fall_us", "i0_150us_na", "i0_na", "kick_leak_na", "leak_share_pct", "kick_end_v")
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
    wanted = [f"{figure}_{candidate}" for figure in FIGURES for candidate in CANDIDATES]
    missing = [name for name in wanted if name not in figures]
    trouble = TROUBLE.search(text)
    return figures, missing, trouble.group(0) if trouble else None


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: run.py OUT [JOBS]")
    out, jobs = arguments[0], int(arguments[1]) if len(arguments) == 2 else 1
    waiting = list(CONDITIONS)
    running = []
    results = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name, mos, passives, vdd, temp = waiting.pop(0)
            folder = os.path.join(out, name)
            prepare(folder, mos, passives, vdd, temp)
            print(f"running {name}: {mos}, {passives} passives, {vdd} V, {temp} C", flush=True)
            running.append((start(folder), folder, name))
        process, folder, name = running.pop(0)
        process.wait()
        figures, missing, trouble = read(folder)
        if process.returncode or missing or trouble:
            print(f"{name}: failed (exit {process.returncode}, missing {missing}, log: {trouble})", flush=True)
            return 1
        results[name] = figures
        print(f"{name}: done", flush=True)

    for name, mos, passives, vdd, temp in CONDITIONS:
        print(f"\n{name}: {mos}, {passives} passives, {vdd} V, {temp} C")
        print("candidate  " + "  ".join(FIGURES) + "  kick")
        for candidate, description in CANDIDATES.items():
            values = "  ".join(f"{results[name][f'{figure}_{candidate}']:.4g}" for figure in FIGURES)
            print(f"{candidate:9s}  {values}  {description}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
