#!/usr/bin/env python3
"""ortherm datasheet plots"""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ortherm_measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTINGS = (60, 80, 100, 120)
CODES = tuple(range(-8, 8))
TRIM_SETTING_C = 100
TRIMMED_LIMIT_C = 4
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 100
SIZE = (6.4, 4.0)
LARGEST_BYTES = 60_000


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: '{text}'")
    if not math.isfinite(value):
        raise PlotError(f"{where}: not a finite number: '{text}'")
    return value


# trip bench figures

def read_figures(path):
    """name = value lines of a bench's log; a name printed twice keeps every value."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                figures.setdefault(match.group(1), []).append(number(match.group(2), f"{path}:{line_number}"))
    return figures


def read_trip_release(spec, corners=CORNERS):
    """{corner: {setting: (trip, release)}} from trip/CORNER/command.log, the trip bench's printout."""
    found = {}
    for corner in corners:
        path = os.path.join(spec, "trip", corner, "command.log")
        figures = read_figures(path)
        points = {}
        for setting in SETTINGS:
            pair = []
            for kind in ("trip", "release"):
                values = figures.get(f"{kind}{setting}_c", [])
                if len(values) != 1:
                    raise PlotError(f"{path}: expected one {kind}{setting}_c, found {len(values)}")
                pair.append(values[0])
            if pair[1] >= pair[0]:
                raise PlotError(f"{path}: release {pair[1]:g} C not below trip {pair[0]:g} C at {setting} C")
            points[setting] = tuple(pair)
        found[corner] = points
    return found


# record CSV files

def read_csv(path, columns):
    """Rows of a CSV file whose lines starting with # are comments."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no rows")
    for index, row in enumerate(rows, 1):
        if None in row or any(row[column] is None for column in columns):
            raise PlotError(f"{path}: row {index} has the wrong number of fields")
    return rows


def read_trip_codes(path):
    """{corner: [(code, trip error)]} for every code, from the trim record."""
    rows = read_csv(path, ["corner", "code", "trip_c", "error_c"])
    found = {}
    for index, row in enumerate(rows, 1):
        where = f"{path}: row {index}"
        if row["corner"] not in CORNERS:
            raise PlotError(f"{where}: unknown corner '{row['corner']}'")
        code = number(row["code"], where)
        trip, error = number(row["trip_c"], where), number(row["error_c"], where)
        if abs(trip - TRIM_SETTING_C - error) > 0.01:
            raise PlotError(f"{where}: error {error:g} C is not trip {trip:g} C less {TRIM_SETTING_C} C")
        found.setdefault(row["corner"], {})
        if code in found[row["corner"]]:
            raise PlotError(f"{where}: code {code:g} twice at {row['corner']}")
        found[row["corner"]][code] = error
    result = {}
    for corner, errors in found.items():
        if sorted(errors) != list(CODES):
            raise PlotError(f"{path}: {corner} lacks codes {sorted(set(CODES) - set(errors))}")
        result[corner] = sorted(errors.items())
    return result


def read_supply_current(path):
    """{corner: ([temperature], [I(VDD) nA], [I(VDDIO) nA])} from the current record."""
    rows = read_csv(path, ["corner", "temp_c", "vdd_na", "vddio_na"])
    found = {}
    for index, row in enumerate(rows, 1):
        where = f"{path}: row {index}"
        if row["corner"] not in CORNERS:
            raise PlotError(f"{where}: unknown corner '{row['corner']}'")
        values = [number(row[column], where) for column in ("temp_c", "vdd_na", "vddio_na")]
        if values[1] <= 0 or values[2] <= 0:
            raise PlotError(f"{where}: a supply current is not positive")
        temperatures, vdd, vddio = found.setdefault(row["corner"], ([], [], []))
        if temperatures and values[0] <= temperatures[-1]:
            raise PlotError(f"{where}: temperature {values[0]:g} C does not rise")
        temperatures.append(values[0])
        vdd.append(values[1])
        vddio.append(values[2])
    for corner, (temperatures, _, _) in found.items():
        if len(temperatures) < 2:
            raise PlotError(f"{path}: fewer than two points at {corner}")
    return found


# bench waveforms

def read_trace(path):
    """VDD, VDDIO and DISABLE against time from a ramp.dat or brownout.dat."""
    try:
        trace = read_wrdata(path, ["vdd", "vddio", "disable"])
    except MeasureError as error:
        raise PlotError(str(error))
    time = trace["x"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: time does not rise")
    return trace


def run_title(name):
    """Words for a run folder name such as tt_order_0_ramp_0.0001_temp_-40."""
    corner = next((corner for corner in CORNERS if name.startswith(corner + "_")), None)
    if corner is None:
        return name
    words = [corner]
    fields = dict(re.findall(r"_(order|ramp|dip|edge|temp)_([-0-9.e]+)", name[len(corner):]))
    if "order" in fields:
        words.append("VDD first" if fields["order"] == "0" else "VDDIO first")
    if "ramp" in fields:
        words.append(f"{float(fields['ramp']) * 1e6:g} us ramps")
    if "dip" in fields:
        words.append("VDD dips" if fields["dip"] == "0" else "VDDIO dips")
    if "edge" in fields:
        words.append(f"{float(fields['edge']) * 1e6:g} us edges")
    if "temp" in fields:
        words.append(f"{fields['temp']} C")
    return ", ".join(words)


# figures

def new_figure(title, xlabel, ylabel):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path, source):
    figure.tight_layout()
    metadata = {"Software": "scripts/datasheet_plots.py", "Source": source}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    pyplot.close(figure)
    size = os.path.getsize(path)
    print(f"wrote {path} ({size / 1000:.1f} kB)")
    if size > LARGEST_BYTES:
        raise PlotError(f"{path} is {size / 1000:.1f} kB, above {LARGEST_BYTES / 1000:g} kB")


def plot_trip_release(points, path, source):
    figure, axes = new_figure("Untrimmed trip and release points", "Setting (C)", "Die temperature (C)")
    axes.plot(SETTINGS, SETTINGS, color="0.6", linestyle=":", linewidth=1, label="setting")
    for corner, by_setting in points.items():
        trips = [by_setting[setting][0] for setting in SETTINGS]
        releases = [by_setting[setting][1] for setting in SETTINGS]
        axes.plot(SETTINGS, trips, color=COLOURS[corner], marker="o", label=f"{corner} trip")
        axes.plot(SETTINGS, releases, color=COLOURS[corner], marker="v", linestyle="--", label=f"{corner} release")
    axes.set_xticks(SETTINGS)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path, source)


def plot_trip_codes(errors, path, source):
    figure, axes = new_figure("Trip error against trim code, 100 C setting, 1.2 V", "Trim code",
                              "Trip error (C)")
    axes.axhspan(-TRIMMED_LIMIT_C, TRIMMED_LIMIT_C, color="0.9", label="trimmed limit")
    axes.axhline(0, color="0.6", linewidth=1)
    for corner in CORNERS:
        if corner in errors:
            codes = [code for code, _ in errors[corner]]
            values = [error for _, error in errors[corner]]
            axes.plot(codes, values, color=COLOURS[corner], marker="o", markersize=4, label=corner)
    axes.set_xticks(CODES)
    axes.legend(fontsize=8)
    save(figure, path, source)


def plot_trace(trace, title, path, source):
    figure, axes = new_figure(title, "Time (us)", "Voltage (V)")
    time = [moment * 1e6 for moment in trace["x"]]
    axes.plot(time, trace["vddio"], color="tab:orange", linewidth=1.2, label="VDDIO")
    axes.plot(time, trace["vdd"], color="tab:blue", linewidth=1.2, label="VDD")
    axes.plot(time, trace["disable"], color="black", linewidth=1.2, linestyle="--", label="DISABLE")
    axes.set_xlim(time[0], time[-1])
    axes.set_ylim(-0.1, 1.25 * max(trace["vddio"] + trace["disable"] + trace["vdd"]))
    axes.legend(fontsize=8, loc="upper right", ncol=3)
    save(figure, path, source)


def plot_supply_current(currents, path, source):
    figure, axes = new_figure("Supply current, cold state", "Die temperature (C)", "Current (nA)")
    for corner in CORNERS:
        if corner in currents:
            temperatures, vdd, vddio = currents[corner]
            axes.plot(temperatures, vdd, color=COLOURS[corner], label=f"{corner} I(VDD)")
            axes.plot(temperatures, vddio, color=COLOURS[corner], linestyle="--", label=f"{corner} I(VDDIO)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8, ncol=3)
    save(figure, path, source)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from simulation output.")
    parser.add_argument("--spec", default="build/signoff/ortherm/spec", help="signoff's spec folder")
    parser.add_argument("--records", default="runs/datasheet", help="folder with the record runs' CSV files")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--ramp-run", default="tt_order_0_ramp_0.0001_temp_-40", help="run folder under ramp/")
    parser.add_argument("--brownout-run", default="tt_dip_0_edge_1e-05_temp_-40", help="run folder under brownout/")
    options = parser.parse_args(arguments)

    pyplot.style.use("default")

    try:
        # read every input before drawing
        points = read_trip_release(options.spec)
        print(f"read trip and release points of {', '.join(points)} from {options.spec}/trip")
        codes_path = os.path.join(options.records, "trip_by_code.csv")
        errors = read_trip_codes(codes_path)
        print(f"read trip errors of {', '.join(errors)} from {codes_path}")
        ramp_path = os.path.join(options.spec, "ramp", options.ramp_run, "ramp.dat")
        ramp = read_trace(ramp_path)
        print(f"read {len(ramp['x'])} points from {ramp_path}")
        brownout_path = os.path.join(options.spec, "brownout", options.brownout_run, "brownout.dat")
        brownout = read_trace(brownout_path)
        print(f"read {len(brownout['x'])} points from {brownout_path}")
        current_path = os.path.join(options.records, "supply_current.csv")
        currents = read_supply_current(current_path)
        print(f"read supply currents of {', '.join(currents)} from {current_path}")

        # draw
        os.makedirs(options.out, exist_ok=True)
        plot_trip_release(points, os.path.join(options.out, "trip_release_by_setting.png"),
                          os.path.join(options.spec, "trip"))
        plot_trip_codes(errors, os.path.join(options.out, "trip_error_by_code.png"), codes_path)
        plot_trace(ramp, f"Power-up ramp, {run_title(options.ramp_run)}",
                   os.path.join(options.out, "disable_power_up.png"), ramp_path)
        plot_trace(brownout, f"Brown-out, {run_title(options.brownout_run)}",
                   os.path.join(options.out, "disable_brownout.png"), brownout_path)
        plot_supply_current(currents, os.path.join(options.out, "supply_current.png"), current_path)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
