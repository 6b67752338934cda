#!/usr/bin/env python3
"""ortherm supply ramps on a hot die at the smallest overdrive

The 125 C ramps of benches/ramp.sp use the 60 C setting, whose tap sits far
from the CTAT voltage. Here the die is at 125 C and the trip is set just below
it: the highest setting that any trim code brings below 125 C, at the highest
such code. The comparator's overdrive is then the smallest that the trim
allows, and DISABLE must stay asserted through every ramp. A lower setting at a
higher code can land up to one trim step closer to the die; the search does
not try it, to keep the bench short. The corner's own temperature is not used.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ortherm_measure import MeasureError, NoCrossing, ramp_figures, read_wrdata, run_command  # noqa: E402
from trim_search import (SETTINGS, START_C, STEP_SWEEP_C, code_bits, run_parallel, search_codes,  # noqa: E402
                         sweep, write_spiceinit)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DIE_C = 125.0
RAMPS = (1e-8, 1e-4)
ORDERS = (0, 1)
VDD_MIN, VDDIO_MIN = 1.08, 3.0


def chosen_code(trips, die=DIE_C):
    """Highest measured code whose trip lies below the die, or None."""
    below = [code for code in trips if trips[code] < die]
    return max(below) if below else None


def ramp_options():
    """The shunt line of the ramps' supplies, which moves the trip, for the search sweeps too."""
    lines = [line for line in open(os.path.join(ROOT, "benches", "ramp_supplies.inc")) if line.startswith(".options")]
    if len(lines) != 1:
        raise MeasureError("benches/ramp_supplies.inc should hold exactly one .options line")
    return lines[0].strip()


def trip_below_die(folder, name, vdd, vddio, setting, code):
    """Trip of one sweep that stops just above the die; infinite if it never trips."""
    try:
        return sweep(folder, name, vdd, vddio, setting, code, START_C, DIE_C + 1, STEP_SWEEP_C, ramp_options())
    except NoCrossing:
        return float("inf")


def ramp_deck(vdd, vddio, setting, code, ramp, order, output):
    trip1, trip0 = SETTINGS[setting]
    trim3, trim2, trim1, trim0 = code_bits(code)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""ortherm supply ramp, 125 C die, {setting} C setting, trim code {code}
.include {header}
.include {netlist}
.param vdd={vdd} vddio={vddio} ramp={ramp} order={order}
.param trip1={trip1} trip0={trip0} trim3={trim3} trim2={trim2} trim1={trim1} trim0={trim0}
.include {ROOT}/benches/ramp_supplies.inc
.control
set num_threads=1
* the die, whatever the corner
option temp={DIE_C:g}
save v(vdd) v(vddio) v(disable)
tran 10n 600u 0 0.5u
wrdata {output} v(vdd) v(vddio) v(disable)
.endc
.end
"""


def ramp_case(folder, vdd, vddio, setting, code, ramp, order):
    name = f"ramp_{'vdd' if order == 0 else 'vddio'}_first_{ramp:g}"
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(ramp_deck(vdd, vddio, setting, code, ramp, order, f"{name}.dat"))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    trace = read_wrdata(os.path.join(folder, f"{name}.dat"), ["vdd", "vddio", "disable"])
    return name, ramp_figures(trace, VDD_MIN, VDDIO_MIN, hot=True)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    write_spiceinit(folder)

    # the highest setting and code that trip below the die
    for setting in sorted(SETTINGS, reverse=True):
        trips = search_codes(
            lambda code: trip_below_die(folder, f"search_{setting}_{code}", vdd, vddio, setting, code),
            DIE_C, f"{setting} C setting")
        code = chosen_code(trips)
        if code is not None:
            break
    else:
        raise MeasureError(f"no setting and code trip below {DIE_C:g} C")
    print(f"setting_c = {setting}")
    print(f"trim_code = {code}")
    print(f"trip_c = {trips[code]:.3f}")
    print(f"margin_c = {DIE_C - trips[code]:.3f}")

    # run the four ramps side by side
    cases = [(ramp, order) for ramp in RAMPS for order in ORDERS]
    results = run_parallel(lambda case: ramp_case(folder, vdd, vddio, setting, code, *case), cases)
    for name, (false_releases, valid) in results:
        print(f"{name}: {false_releases} false releases, asserted {valid:.1f} us after both supplies",
              file=sys.stderr)
        print(f"false_releases = {false_releases}")
        print(f"valid_us = {valid:.3f}")
    return 0


if __name__ == "__main__":
    run_command(main)
