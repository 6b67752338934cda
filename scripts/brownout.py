#!/usr/bin/env python3
"""ortherm brown-out figures

Reads brownout.dat (VDD, VDDIO and DISABLE against time) from the run folder of
benches/brownout.sp and prints two figures.

DISABLE is asserted when it is above half of VDDIO while VDDIO is above 1.0 V.
While VDDIO is at or below 1.0 V nothing is judged. A supply is down from the
moment it falls below 99 % of its corner value (SIGNOFF_VDD, SIGNOFF_VDDIO)
until it is back above it.

assert_us is the longest time, over every fall of either supply, from the
supply going down to the first moment at which DISABLE is asserted or VDDIO is
at or below 1.0 V. It is 0 when DISABLE is already asserted as the fall starts.
If neither happens before the supply is back up, the whole time down is taken.
The start of a fall is never later than the crossing of the monitor's
threshold, so this is an upper bound of the time from that crossing.

unfiltered_releases counts the releases after the start of the first fall that
did not come through the release filter. A release is the moment at which
DISABLE goes below half of VDDIO with VDDIO above 1.0 V, or VDDIO rises
through 1.0 V with DISABLE below half of it. It counts if either supply is down
at that moment, if less than 20 us (the shortest release time of the filter)
have passed since both supplies were last back up, or if the die is hot
(SIGNOFF_TEMP above 50 C), where DISABLE must stay asserted throughout.

DISABLE must be in its correct state, released on the cold die and asserted on
the hot one, as each fall starts and at the end of the run; otherwise the run
is not a valid measurement and the script fails.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ortherm_measure import MeasureError, corner_environment, crossings, read_wrdata  # noqa: E402

DOWN_SHARE = 0.99
JUDGED_VDDIO = 1.0
SHORTEST_RELEASE = 20e-6
HOT_DIE_C = 50.0


def interpolate(x, y, at):
    """Value of y at x = at, linear between samples."""
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"time {at:g} outside the run")
    for index in range(1, len(x)):
        if x[index] >= at:
            span = x[index] - x[index - 1]
            if span <= 0:
                return y[index]
            share = (at - x[index - 1]) / span
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def down_intervals(time, supply, nominal, name):
    """(start, end) of every interval with the supply below 99 % of nominal."""
    level = DOWN_SHARE * nominal
    if supply[0] < level:
        raise MeasureError(f"{name} starts below {level:g} V")
    falls = crossings(time, supply, level, "fall")
    rises = crossings(time, supply, level, "rise")
    intervals = []
    for start in falls:
        ends = [end for end in rises if end > start]
        if not ends:
            raise MeasureError(f"{name} is still down at the end of the run")
        intervals.append((start, ends[0]))
    return intervals


def release_margin(trace):
    """Positive while DISABLE is released and judged, else zero or negative."""
    return [min(vddio - JUDGED_VDDIO, vddio / 2 - disable)
            for vddio, disable in zip(trace["vddio"], trace["disable"])]


def brownout_figures(trace, vdd, vddio, hot):
    """Worst assertion time (s) and the count of unfiltered releases."""
    time = trace["x"]
    margin = release_margin(trace)
    intervals = sorted(down_intervals(time, trace["vdd"], vdd, "VDD")
                       + down_intervals(time, trace["vddio"], vddio, "VDDIO"))
    if not intervals:
        raise MeasureError("no supply falls in the run")

    # check the state of DISABLE before each fall and at the end
    wanted = "asserted" if hot else "released"
    for moment in [start for start, _ in intervals] + [time[-1]]:
        released = interpolate(time, margin, moment) > 0
        if released == hot:
            raise MeasureError(f"DISABLE is not {wanted} at {moment * 1e6:.2f} us")

    # time each fall to DISABLE asserted
    asserted_at = crossings(time, margin, 0.0, "fall")
    worst = 0.0
    for start, end in intervals:
        if interpolate(time, margin, start) <= 0:
            delay = 0.0
        else:
            later = [moment for moment in asserted_at if start < moment <= end]
            delay = (later[0] if later else end) - start
        print(f"brownout: fall at {start * 1e6:.2f} us, asserted after {delay * 1e6:.3f} us")
        worst = max(worst, delay)

    # judge every release after the first fall
    unfiltered = 0
    first = intervals[0][0]
    for moment in crossings(time, margin, 0.0, "rise"):
        if moment < first:
            continue
        down = any(start <= moment <= end for start, end in intervals)
        ends = [end for _, end in intervals if end <= moment]
        early = bool(ends) and moment - max(ends) < SHORTEST_RELEASE
        counted = hot or down or early
        print(f"brownout: release at {moment * 1e6:.2f} us{', unfiltered' if counted else ''}")
        if counted:
            unfiltered += 1
    return worst, unfiltered


def main(arguments):
    if len(arguments) != 1:
        print("usage: brownout.py FOLDER", file=sys.stderr)
        return 2
    corner = corner_environment()
    if corner is None:
        return 2
    vdd, vddio, temperature = corner
    path = os.path.join(arguments[0], "brownout.dat")
    try:
        trace = read_wrdata(path, ["vdd", "vddio", "disable"])
        print(f"brownout: {len(trace['x'])} points from {path}")
        worst, unfiltered = brownout_figures(trace, vdd, vddio, temperature > HOT_DIE_C)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"assert_us = {worst * 1e6:.6g}")
    print(f"unfiltered_releases = {unfiltered}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
