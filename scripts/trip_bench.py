#!/usr/bin/env python3
"""ortherm trip and release points"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ortherm_measure import SETTINGS, SWEEP, MeasureError, bench_trip, fold_crossing, run_command  # noqa: E402
from trim_search import START_C, STEP_SWEEP_C, run_parallel, run_sweep, write_spiceinit  # noqa: E402

# Each rising sweep starts at -40 C, where the cold-state nodeset is the
# solution itself, and runs to 45 C above its setting. A sweep begun higher had
# to find its first point through ngspice's homotopies, and once jumped to the
# hot state 7 C early with TAP - CTAT still at -12.8 mV, so a trip counts only
# at the comparator's fold.
ABOVE_C = 45

# Each falling sweep starts at the top from the hot-state nodeset and stops 20 C
# below that setting's trip, beyond the largest hysteresis the specification
# allows. Run on to 55 C below the setting, the 60 C sweep at tt fell back on a
# transient once more near 15 C, long after its release, and that fallback
# stopped with a timestep too small.
BELOW_TRIP_C = 20


def rising(setting):
    return (f"trip{setting}_up", START_C, setting + ABOVE_C, STEP_SWEEP_C, False)


def falling(setting, trip):
    """The falling sweep of one setting, from the top to the grid point just past trip - BELOW_TRIP_C."""
    top = setting + ABOVE_C
    steps = math.ceil((top - (trip - BELOW_TRIP_C)) / STEP_SWEEP_C - 1e-9)
    return (f"trip{setting}_down", top, top - steps * STEP_SWEEP_C, -STEP_SWEEP_C, True)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    write_spiceinit(folder)

    # run the sweeps of the four settings side by side, one ngspice thread each
    def run(job):
        setting, (name, start, stop, step, start_hot) = job
        data = run_sweep(folder, name, vdd, vddio, setting, 0, start, stop, step, start_hot=start_hot)
        print(f"{name}: {start:g} to {stop:g} C done", file=sys.stderr)
        return data

    # rise for the trips, then fall from each setting's top past its release
    ups = run_parallel(run, [(setting, rising(setting)) for setting in SETTINGS])
    trips = [fold_crossing(data, vddio / 2, "rise", f"trip{setting}")[0] for setting, data in zip(SETTINGS, ups)]
    run_parallel(run, [(setting, falling(setting, trip)) for setting, trip in zip(SETTINGS, trips)])

    bench_trip(folder, vddio)
    return 0


if __name__ == "__main__":
    run_command(main)
