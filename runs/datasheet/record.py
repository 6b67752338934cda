#!/usr/bin/env python3
"""ortherm datasheet record runs"""

import csv
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from ortherm_measure import SWEEP, MeasureError, read_wrdata, run_command  # noqa: E402
from trim_search import LOWEST, HIGHEST, SPAN_STOP_C, START_C, STEP_SWEEP_C, TRIM_VOLTS  # noqa: E402
from trim_search import SETTINGS, circuit_deck, sweep, write_spiceinit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
FALLBACK = "Transient op started"
SETTING_C = 100

# The highest setting and code keep the cold state to the highest temperature.
CURRENT_TRIP = (1, 1)
CURRENT_CODE = 7
CURRENT_START_C = -40
CURRENT_STOP_C = 125
CURRENT_STEP_C = 5

# A point that the transient fallback returned off its branch stands out of the
# straight TAP - CTAT of the cold branch by millivolts; converged sweeps stay
# below 0.15 mV, largest just before the fold.
KINK_LIMIT_V = 1e-3

TRIM_FIELDS = ["corner", "code", "trip_c", "error_c", "fallbacks"]
CURRENT_FIELDS = ["corner", "temp_c", "vdd_na", "vddio_na", "disable_v"]


def fallbacks(folder, name):
    with open(os.path.join(folder, f"{name}.log")) as handle:
        return handle.read().count(FALLBACK)


def write_csv(path, fields, rows, note=None):
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# trip against trim code

def trim_codes(folder, corner, vddio):
    rows = []
    for code in range(LOWEST, HIGHEST + 1):
        name = f"code_{code}"
        trip = sweep(folder, name, TRIM_VOLTS, vddio, SETTING_C, code, START_C, SPAN_STOP_C, STEP_SWEEP_C)
        count = fallbacks(folder, name)
        print(f"{corner}, 100 C setting, code {code:+d}: trip at {trip:.3f} C, {count} transient fallbacks",
              file=sys.stderr)
        print(f"trip_code_{'m' if code < 0 else 'p'}{abs(code)}_c = {trip:.3f}")
        rows.append({"corner": corner, "code": code, "trip_c": f"{trip:.3f}",
                     "error_c": f"{trip - SETTING_C:.3f}", "fallbacks": count})
    write_csv(os.path.join(folder, "trip_by_code.csv"), TRIM_FIELDS, rows)
    return 0


# supply current against temperature

def current_deck(vdd, vddio, stop):
    setting = next(each for each, bits in SETTINGS.items() if bits == CURRENT_TRIP)
    control = f"""save i(vdd) i(vddio) v(disable)
dc temp {CURRENT_START_C} {stop} {CURRENT_STEP_C}
let ivdd = -i(vdd)
let ivddio = -i(vddio)
wrdata current.dat ivdd ivddio v(disable)"""
    return circuit_deck("ortherm supply current against temperature, cold state", vdd, vddio, setting,
                        CURRENT_CODE, control)


def last_cold_point(disable, vddio):
    """Index of the last point of the cold state, which must begin the sweep and not return."""
    cold = [index for index, level in enumerate(disable) if level < 0.1 * vddio]
    if not cold or cold[0] != 0:
        raise MeasureError(f"DISABLE is not released at {CURRENT_START_C} C")
    last = cold[-1]
    if cold != list(range(last + 1)):
        raise MeasureError("DISABLE leaves the cold state and comes back within the sweep")
    return last


def current_sweep(folder, vdd, vddio, stop):
    deck = os.path.join(folder, "current.sp")
    with open(deck, "w") as handle:
        handle.write(current_deck(vdd, vddio, stop))
    with open(os.path.join(folder, "current.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError("ngspice failed on the current sweep, see current.log")
    return read_wrdata(os.path.join(folder, "current.dat"), ["ivdd", "ivddio", "disable"])


def supply_current(folder, corner, vdd, vddio):
    trace = current_sweep(folder, vdd, vddio, CURRENT_STOP_C)
    last = last_cold_point(trace["disable"], vddio)
    print(f"{corner}: cold state from {trace['x'][0]:g} to {trace['x'][last]:g} C", file=sys.stderr)

    # rerun up to the last cold point if the sweep needed the transient fallback
    # The log does not say which point the fallback returned, so a cold point is
    # kept only from a sweep that had none.
    count = fallbacks(folder, "current")
    if count and last + 1 < len(trace["x"]):
        print(f"{corner}: {count} transient fallbacks, sweeping again to {trace['x'][last]:g} C", file=sys.stderr)
        trace = current_sweep(folder, vdd, vddio, round(trace["x"][last]))
        count = fallbacks(folder, "current")
        if len(trace["x"]) != last + 1 or any(level >= 0.1 * vddio for level in trace["disable"]):
            raise MeasureError("the shortened sweep does not repeat the cold points")
    if count:
        raise MeasureError(f"{count} transient fallbacks among the cold points")

    rows = []
    for index in range(last + 1):
        temperature = trace["x"][index]
        vdd_current = trace["ivdd"][index] * 1e9
        vddio_current = trace["ivddio"][index] * 1e9
        print(f"{corner}, {temperature:g} C: I(VDD) {vdd_current:.2f} nA, I(VDDIO) {vddio_current:.2f} nA",
              file=sys.stderr)
        rows.append({"corner": corner, "temp_c": f"{temperature:g}", "vdd_na": f"{vdd_current:.3f}",
                     "vddio_na": f"{vddio_current:.3f}", "disable_v": f"{trace['disable'][index]:.3g}"})
    write_csv(os.path.join(folder, "supply_current.csv"), CURRENT_FIELDS, rows)
    print(f"cold_stop_c = {trace['x'][last]:g}")
    print(f"vdd_current_max_na = {max(trace['ivdd'][:last + 1]) * 1e9:.3f}")
    print(f"vddio_current_max_na = {max(trace['ivddio'][:last + 1]) * 1e9:.3f}")
    return 0


# cold branch check

def largest_kink(path):
    """Largest second difference of TAP - CTAT over the cold points of a sweep."""
    data = read_wrdata(path, SWEEP)
    half = max(data["disable"]) / 2
    jump = next((index for index, level in enumerate(data["disable"]) if level > half), None)
    if jump is None:
        raise MeasureError(f"{path}: no trip in the sweep")
    if jump < 3:
        raise MeasureError(f"{path}: no cold branch before the trip")
    difference = [tap - ctat for tap, ctat in zip(data["tap"], data["ctat"])]
    return max(abs(difference[index + 1] - 2 * difference[index] + difference[index - 1])
               for index in range(1, jump - 1))


def check_cold_branches(folder, corner):
    worst = 0.0
    for code in range(LOWEST, HIGHEST + 1):
        kink = largest_kink(os.path.join(folder, f"code_{code}.dat"))
        if kink > KINK_LIMIT_V:
            raise MeasureError(f"{corner}, code {code}: the cold branch kinks by {kink * 1e3:.3f} mV")
        worst = max(worst, kink)
    print(f"{corner}: cold branches straight, largest second difference {worst * 1e3:.3f} mV", file=sys.stderr)


# merge the corners' CSV files into this folder

def collect(run_folder):
    for bench, name, fields in (("trim_codes", "trip_by_code.csv", TRIM_FIELDS),
                                ("supply_current", "supply_current.csv", CURRENT_FIELDS)):
        rows = []
        for corner in ("tt", "ss_cold", "ff_hot"):
            folder = os.path.join(run_folder, f"{bench}_{corner}", "spec", bench, corner)
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                print(f"{corner}: no {name} under {run_folder}, left out", file=sys.stderr)
                continue
            if bench == "trim_codes":
                check_cold_branches(folder, corner)
            with open(path, newline="") as handle:
                rows += list(csv.DictReader(line for line in handle if not line.startswith("#")))
            print(f"{corner}: {name} read", file=sys.stderr)
        if not rows:
            raise MeasureError(f"no {name} found under {run_folder}")
        write_csv(os.path.join(HERE, name), fields, rows,
                  f"written by runs/datasheet/record.py collect from the {bench} runs")
        print(f"wrote {os.path.join(HERE, name)} ({len(rows)} rows)", file=sys.stderr)
    return 0


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("trim_codes", "supply_current", "collect"):
        raise SystemExit("usage: record.py trim_codes | supply_current | collect RUN_FOLDER")
    if sys.argv[1] == "collect":
        return collect(sys.argv[2])
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    write_spiceinit(folder)
    if sys.argv[1] == "trim_codes":
        return trim_codes(folder, corner, vddio)
    return supply_current(folder, corner, vdd, vddio)


if __name__ == "__main__":
    run_command(main)
