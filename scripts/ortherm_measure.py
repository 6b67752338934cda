#!/usr/bin/env python3
"""ortherm measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


class NoCrossing(MeasureError):
    pass


# ngspice wrdata files

def read_wrdata(path, names):
    """Read a wrdata file written with one vector a name, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = {"x": [row[0] for row in rows]}
    for index, name in enumerate(names):
        data[name] = [row[2 * index + 1] for row in rows]
    return data


def read_rows(rows, names=("disable", "tap", "ctat")):
    """The sweep that read_wrdata would return for these wrdata rows."""
    rows = list(rows)
    data = {"x": [row[0] for row in rows]}
    for index, name in enumerate(names):
        data[name] = [row[2 * index + 1] for row in rows]
    return data


# crossings and edges

def crossings(x, y, level, direction):
    """Interpolated x where y crosses level; direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    found = []
    for index in range(1, len(y)):
        before, after = y[index - 1] - level, y[index] - level
        if direction == "rise" and before < 0 <= after or direction == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(x[index - 1] + share * (x[index] - x[index - 1]))
    return found


def first_crossing(x, y, level, direction, what):
    found = crossings(x, y, level, direction)
    if not found:
        raise MeasureError(f"{what}: no {direction} through {level:g}")
    return found[0]


# comparator folds

# The comparator's switching point, TAP - CTAT, without mismatch. Its systematic
# offset is under 0.05 mV at the corners but reaches -1.15 mV at the crossings
# (runs/comparator, runs/crossings/comparator), and the last point before a jump
# lies up to one 0.25 C step, about 0.4 mV, short of the switching point, so a
# fold is accepted within 1.5 mV. A sweep that left its branch jumped at -12.8 mV.
SWITCH_POINT_V = 0.0
FOLD_TOLERANCE_V = 1.5e-3


def fold_crossing(sweep, level, direction, what, switch_point=SWITCH_POINT_V, tolerance=FOLD_TOLERANCE_V):
    """First crossing of DISABLE through level, accepted only at the comparator's fold.

    sweep holds x, disable, tap and ctat. At the last point before DISABLE jumps,
    TAP - CTAT must lie within tolerance of the comparator's switching point;
    a jump anywhere else means that the solver left its branch. Returns the
    crossing and that input difference.
    """
    x, disable = sweep["x"], sweep["disable"]
    for index in range(1, len(disable)):
        before, after = disable[index - 1] - level, disable[index] - level
        if direction == "rise" and before < 0 <= after or direction == "fall" and before > 0 >= after:
            break
    else:
        raise NoCrossing(f"{what}: no {direction} through {level:g}")
    difference = sweep["tap"][index - 1] - sweep["ctat"][index - 1]
    if abs(difference - switch_point) > tolerance:
        raise MeasureError(f"{what}: DISABLE jumps at {x[index]:g} with TAP - CTAT at {difference * 1e3:.2f} mV, "
                           f"not within {tolerance * 1e3:g} mV of the switching point "
                           f"{switch_point * 1e3:.2f} mV, so the sweep left its branch")
    share = before / (before - after)
    return x[index - 1] + share * (x[index] - x[index - 1]), difference


def function_errors(up, down, vddio):
    """Errors of one rising and one falling temperature sweep of DISABLE."""
    errors = 0
    half, low, high = vddio / 2, 0.1 * vddio, 0.9 * vddio
    for sweep, cold, hot in ((up, 0, -1), (down, -1, 0)):
        disable = sweep["disable"]
        if not disable[cold] < low:
            errors += 1
        if not disable[hot] > high:
            errors += 1
    errors += abs(len(crossings(up["x"], up["disable"], half, "rise")) - 1)
    errors += len(crossings(up["x"], up["disable"], half, "fall"))
    errors += abs(len(crossings(down["x"], down["disable"], half, "fall")) - 1)
    errors += len(crossings(down["x"], down["disable"], half, "rise"))
    return errors


# supply ramps

# A release that the start-up undoes recurs about 100 us later, so a ramp run
# must go on well past that after the supplies are up.
RAMP_LEAST_RUN_S = 300e-6


def ramp_figures(trace, vdd_min, vddio_min, hot, least_run=RAMP_LEAST_RUN_S):
    """False releases and the valid time of DISABLE during supply ramps.

    A false release is an interval with VDDIO above 1.0 V and DISABLE below
    VDDIO/2 while asserted is correct. On a hot die asserted is always correct;
    on a cold one it is correct until both supplies reach their minimum. The
    valid time runs from both supplies at their minimum to the start of the
    correct state that lasts to the end of the run, so a release that is
    followed by a new assertion does not count. A run that ends in the wrong
    state is given its whole length after the supplies, as it is not valid
    within that time. The run must last least_run after the supplies.
    """
    time, vdd, vddio, disable = trace["x"], trace["vdd"], trace["vddio"], trace["disable"]
    ready = None
    for index, now in enumerate(time):
        if vdd[index] >= vdd_min and vddio[index] >= vddio_min:
            ready = now
            break
    if ready is None:
        raise MeasureError("the supplies never reach their minimum")
    if time[-1] - ready < least_run:
        raise MeasureError(f"the run ends {(time[-1] - ready) * 1e6:g} us after both supplies reach their minimum, "
                           f"under {least_run * 1e6:g} us")
    false_releases = 0
    releasing = False
    for index, now in enumerate(time):
        must_assert = hot or now < ready
        low = vddio[index] > 1.0 and disable[index] < vddio[index] / 2
        if must_assert and low and not releasing:
            false_releases += 1
        releasing = must_assert and low
    settled = time[0]
    for index in range(len(time) - 1, -1, -1):
        asserted = disable[index] > 0.9 * vddio[index]
        released = disable[index] < 0.1 * vddio[index]
        right = asserted if hot else released
        if not right:
            settled = time[index + 1] if index + 1 < len(time) else time[-1]
            break
    return false_releases, max(0.0, settled - ready) * 1e6


# settling

def settle_time(time, value, tolerance, start=0.0):
    """Time after start from which value stays within tolerance of its last value."""
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    # Settling in the last tenth of the run is taken as not settled.
    latest = time[0] + 0.9 * (time[-1] - time[0])
    for index in range(len(time) - 1, -1, -1):
        if abs(value[index] - final) > tolerance * abs(final):
            if index + 1 >= len(time) or time[index + 1] > latest:
                raise MeasureError("never settles within the run")
            return max(0.0, time[index + 1] - start)
    return 0.0


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


# bench commands

SETTINGS = (60, 80, 100, 120)


def report(name, value):
    print(f"{name} = {value:.6g}")


def bench_function(folder, vddio):
    up = read_wrdata(os.path.join(folder, "function_up.dat"), ["disable"])
    down = read_wrdata(os.path.join(folder, "function_down.dat"), ["disable"])
    report("errors", function_errors(up, down, vddio))


SWEEP = ["disable", "tap", "ctat"]


def bench_trip(folder, vddio):
    for setting in SETTINGS:
        up = read_wrdata(os.path.join(folder, f"trip{setting}_up.dat"), SWEEP)
        down = read_wrdata(os.path.join(folder, f"trip{setting}_down.dat"), SWEEP)
        trip, trip_fold = fold_crossing(up, vddio / 2, "rise", f"trip{setting}")
        release, release_fold = fold_crossing(down, vddio / 2, "fall", f"release{setting}")
        report(f"trip{setting}_c", trip)
        report(f"release{setting}_c", release)
        report(f"trip{setting}_fold_mv", trip_fold * 1e3)
        report(f"release{setting}_fold_mv", release_fold * 1e3)
        report("trip_error_c", trip - setting)
        report("hysteresis_c", trip - release)


def bench_mismatch(folder, vddio):
    """Trip of one mismatch sample, checked against that sample's own switching point.

    The comparator's offset differs from sample to sample, so its switching point
    is taken from the fold of the release sweep.
    """
    up = read_wrdata(os.path.join(folder, "trip100_up.dat"), SWEEP)
    down = read_wrdata(os.path.join(folder, "trip100_down.dat"), SWEEP)
    release, switch_point = fold_crossing(down, vddio / 2, "fall", "release100", tolerance=math.inf)
    trip, fold = fold_crossing(up, vddio / 2, "rise", "trip100", switch_point=switch_point)
    report("trip100_c", trip)
    report("release100_c", release)
    report("fold_mv", fold * 1e3)
    report("switch_point_mv", switch_point * 1e3)


def bench_power(folder, vdd, vddio):
    trace = read_wrdata(os.path.join(folder, "power.dat"), ["ivdd", "ivddio"])
    vdd_current = window_mean(trace["x"], trace["ivdd"], 0.6e-3, 1e-3)
    vddio_current = window_mean(trace["x"], trace["ivddio"], 0.6e-3, 1e-3)
    report("vdd_current_na", vdd_current * 1e9)
    report("vddio_current_na", vddio_current * 1e9)
    report("total_power_uw", (vdd * vdd_current + vddio * vddio_current) * 1e6)


def bench_ramp(folder, temperature):
    trace = read_wrdata(os.path.join(folder, "ramp.dat"), ["vdd", "vddio", "disable"])
    false_releases, valid = ramp_figures(trace, 1.08, 3.0, hot=temperature > 50)
    report("false_releases", false_releases)
    report("valid_us", valid)


def bench_startup(folder, vdd):
    trace = read_wrdata(os.path.join(folder, "startup.dat"), ["vs", "kick", "hot"])
    time = trace["x"]
    report("settle_us", settle_time(time, trace["vs"], 0.02) * 1e6)
    kick_end = crossings(time, trace["kick"], vdd / 2, "fall")
    if not kick_end:
        raise MeasureError("KICK never falls")
    cold_read = 0.0
    if trace["hot"][-1] > vdd / 2:
        hot_start = first_crossing(time, trace["hot"], vdd / 2, "rise", "HOT")
        cold_read = max(0.0, hot_start - kick_end[-1])
    report("cold_read_us", cold_read * 1e6)


def bench_stability(folder):
    """Refuse a loop gain taken around an operating point that Newton did not reach."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        log = handle.read()
    if "Transient op" in log:
        raise MeasureError("the operating point came from ngspice's transient fallback, so the AC analysis "
                           "around it is not a loop gain")
    if "loop_gain_peak_db" not in log:
        raise MeasureError(f"{path}: no loop gain printed")
    report("newton_op", 1)


def run_command(main):
    """Exit with the status of a command bench's main; a failed measurement exits 1 with its message."""
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def corner_environment():
    """VDD, VDDIO and temperature of the corner that signoff runs, or None with a message."""
    try:
        return tuple(float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP"))
    except (KeyError, ValueError) as error:
        print(f"error: SIGNOFF_VDD, SIGNOFF_VDDIO and SIGNOFF_TEMP must be numbers ({error})", file=sys.stderr)
        return None


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: ortherm_measure.py BENCH FOLDER")
    bench, folder = arguments[0], arguments[1]
    corner = corner_environment()
    if corner is None:
        return 2
    vdd, vddio, temperature = corner
    try:
        if bench == "function":
            bench_function(folder, vddio)
        elif bench == "trip":
            bench_trip(folder, vddio)
        elif bench == "mismatch":
            bench_mismatch(folder, vddio)
        elif bench == "power":
            bench_power(folder, vdd, vddio)
        elif bench == "ramp":
            bench_ramp(folder, temperature)
        elif bench == "startup":
            bench_startup(folder, vdd)
        elif bench == "stability":
            bench_stability(folder)
        else:
            raise SystemExit(f"unknown bench {bench}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
