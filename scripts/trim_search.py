#!/usr/bin/env python3
"""ortherm trim search"""

import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ortherm_measure import SWEEP, MeasureError, fold_crossing, read_wrdata, run_command  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTINGS = {60: (0, 0), 80: (0, 1), 100: (1, 0), 120: (1, 1)}
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_VOLTS = 1.2
STEP_C = 3.0
LOWEST, HIGHEST = -8, 7
SEARCH_SWEEPS = 5
START_C = -40
STEP_SWEEP_C = 0.25
# the span sweeps reach the ss trip at the highest code, near 160 C
SPAN_STOP_C = 175


# trim codes

def code_bits(code):
    """TRIM3..TRIM0 of a two's complement code from -8 to 7."""
    if not LOWEST <= code <= HIGHEST:
        raise ValueError(f"trim code {code} outside {LOWEST} to {HIGHEST}")
    word = code & 0xF
    return tuple((word >> bit) & 1 for bit in (3, 2, 1, 0))


def bracket_next(trips, target):
    """The code to measure next, or None once target is bracketed.

    trips maps measured codes to trip points, which rise with the code. The
    search ends when two neighbouring codes lie on either side of target (a
    trip at target counts as above), or when the end of the range lies on the
    same side as every measured trip.
    """
    below = [code for code in trips if trips[code] < target]
    above = [code for code in trips if trips[code] >= target]
    if below and above and max(below) > min(above):
        raise MeasureError(f"trip points do not rise with the trim code: {trips}")
    if below and (max(below) == HIGHEST or max(below) + 1 in above):
        return None
    if above and not below and min(above) == LOWEST:
        return None

    # step from the code nearest the target by the slope seen so far
    codes = sorted(code for code in trips if math.isfinite(trips[code]))
    if not codes:
        return None if LOWEST in trips else LOWEST
    slope = STEP_C
    if len(codes) >= 2 and trips[codes[-1]] != trips[codes[0]]:
        slope = (trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0])
    if slope <= 0:
        raise MeasureError(f"trip points do not rise with the trim code: {trips}")
    nearest = min(codes, key=lambda code: abs(trips[code] - target))
    guess = nearest + round((target - trips[nearest]) / slope)
    low = max(below) + 1 if below else LOWEST
    high = min(above) - 1 if above else HIGHEST
    return max(low, min(high, guess))


def search_codes(measure, target, label):
    """Trip points of the codes that bracket_next picks, from code 0, within SEARCH_SWEEPS sweeps."""
    trips = {}
    code = 0
    while code is not None:
        if len(trips) == SEARCH_SWEEPS:
            raise MeasureError(f"the code search did not end within {SEARCH_SWEEPS} sweeps: {trips}")
        trips[code] = measure(code)
        print(f"{label}, code {code}: trip at {trips[code]:.2f} C", file=sys.stderr)
        code = bracket_next(trips, target)
    return trips


def best_code(trips, setting=100):
    """Measured code whose trip lies closest to the setting; the smaller code wins a tie."""
    if not trips:
        raise ValueError("no trip measured")
    return min(sorted(trips), key=lambda code: abs(trips[code] - setting))


# simulation

def circuit_deck(title, vdd, vddio, setting, code, control, options=""):
    """A deck of the whole circuit in the benches' harness at one setting and code, with its control lines."""
    trip1, trip0 = SETTINGS[setting]
    trim3, trim2, trim1, trim0 = code_bits(code)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""{title}
.include {header}
.include {netlist}
{options}
.param vdd={vdd} vddio={vddio}
.param trip1={trip1} trip0={trip0} trim3={trim3} trim2={trim2} trim1={trim1} trim0={trim0}
VDD vdd 0 {{vdd}}
VDDIO vddio 0 {{vddio}}
.include {ROOT}/benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm
.control
set num_threads=1
{control}
.endc
.end
"""


def deck_text(title, vdd, vddio, setting, code, start, stop, step, output, options="", start_hot=False):
    hot = "alterparam start_hot=1\nreset\n" if start_hot else ""
    control = f"""save v(disable) v(xdut.tap) v(xdut.ctat)
{hot}dc temp {start} {stop} {step}
wrdata {output} v(disable) v(xdut.tap) v(xdut.ctat)"""
    return circuit_deck(title, vdd, vddio, setting, code, control, options)


def write_spiceinit(folder):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    # take the transient fallback of every bench from signoff/ortherm.toml
    with open(os.path.join(ROOT, "signoff", "ortherm.toml"), "rb") as handle:
        lines = ["set num_threads=1", "set ng_nomodcheck"] + tomllib.load(handle)["spice"]["init"]
    lines += [f"osdi {os.path.join(models, name)}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def rising_trip(folder, name, vdd, vddio, setting, code):
    """Trip point from one 0.25 C sweep from -40 C to 45 C above the setting.

    The sweep starts at -40 C, where the cold-state nodeset is the solution
    itself, as the trip bench does (scripts/trip_bench.py).
    """
    return sweep(folder, name, vdd, vddio, setting, code, START_C, setting + 45, STEP_SWEEP_C)


def run_sweep(folder, name, vdd, vddio, setting, code, start, stop, step, options="", start_hot=False):
    """One temperature sweep of the whole circuit, written to NAME.dat; its DISABLE, TAP and CTAT."""
    deck = os.path.join(folder, f"{name}.sp")
    output = f"{name}.dat"
    with open(deck, "w") as handle:
        handle.write(deck_text(f"ortherm sweep {name}", vdd, vddio, setting, code, start, stop, step, output,
                               options, start_hot))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return read_wrdata(os.path.join(folder, output), SWEEP)


def sweep(folder, name, vdd, vddio, setting, code, start, stop, step, options=""):
    data = run_sweep(folder, name, vdd, vddio, setting, code, start, stop, step, options)
    trip, _ = fold_crossing(data, vddio / 2, "rise", name)
    return trip


def run_parallel(function, jobs, workers=8):
    """function(job) for every job, side by side, one ngspice thread each; every failure is reported."""
    def attempt(job):
        try:
            return function(job), None
        except MeasureError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(attempt, jobs))
    failures = [error for _, error in results if error]
    if failures:
        raise MeasureError("; ".join(failures))
    return [result for result, _ in results]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    write_spiceinit(folder)

    # search at 1.2 V, 100 C setting
    trips = search_codes(lambda code: rising_trip(folder, f"search_{code}", TRIM_VOLTS, vddio, 100, code),
                         100, "100 C setting")
    code = best_code(trips)
    print(f"trim_code = {code}")
    if len(trips) > 1:
        codes = sorted(trips)
        print(f"trim_step_c = {(trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0]):.3f}")

    # sweep both ends of the code range and every check side by side
    ends = (LOWEST, HIGHEST)
    checks = [(supply, setting) for supply in SUPPLIES for setting in SETTINGS]

    def measure(job):
        if job in ends:
            trip = sweep(folder, f"span_{job}", TRIM_VOLTS, vddio, 100, job, START_C, SPAN_STOP_C, STEP_SWEEP_C)
            print(f"100 C setting, code {job}: trip at {trip:.2f} C", file=sys.stderr)
            return trip
        supply, setting = job
        return rising_trip(folder, f"check_{setting}_{round(supply * 1000)}", supply, vddio, setting, code)

    trips = run_parallel(measure, list(ends) + checks)

    # span of the whole code range at the 100 C setting
    span = trips[1] - trips[0]
    print(f"trim_span_c = {span:.3f}")
    print(f"trim_mean_step_c = {span / (HIGHEST - LOWEST):.3f}")

    # every setting at every supply with that code
    for (supply, setting), trip in zip(checks, trips[2:]):
        print(f"trip{setting}_{round(supply * 1000)}mv_c = {trip:.3f}")
        print(f"trip_error_c = {trip - setting:.3f}")
    return 0


if __name__ == "__main__":
    run_command(main)
