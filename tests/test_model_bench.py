"""Tests of the model bench's fitting and parsing code"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import model_bench as bench  # noqa: E402
from ortherm_measure import MeasureError  # noqa: E402

KNOWN = {
    "PTAT_V0": 342e-6, "PTAT_V1": 1.1e-6, "PTAT_V2": 2.5e-9,
    "LEN_60": 951.0, "LEN_80": 848.0, "LEN_100": 752.0, "LEN_120": 663.0,
    "LEN_TRIM": 11.6, "LEN_HYS": 45.5, "PROP_TRIM": 3.2e-3,
    "CTAT_V0": 0.28, "CTAT_V1": -1.2e-3, "CTAT_V2": -3e-7, "CTAT_V3": 4e-10,
    "DIFF_PER_VDD": 2e-3, "CMP_OFFSET_V": 0.4e-3,
}


def tap_points(parameters, temperatures):
    return [(t, setting, code, hot, bench.tap_voltage(parameters, t, setting, code, hot))
            for setting in (60, 80, 100, 120) for code in (-8, 0, 7) for hot in (0, 1) for t in temperatures]


# least squares

def test_polynomial_recovers_its_coefficients():
    coefficients = [0.3, -2e-3, 4e-6, 7e-9]
    x = [-140 + 2.5 * index for index in range(87)]
    y = [bench.polynomial(coefficients, value) for value in x]
    fitted = bench.fit_polynomial(x, y, 3)
    for expected, found in zip(coefficients, fitted):
        assert found == pytest.approx(expected, rel=1e-7)


def test_polynomial_of_lower_degree_leaves_a_residual():
    x = [float(value) for value in range(-50, 51, 5)]
    y = [value ** 3 * 1e-6 for value in x]
    fitted = bench.fit_polynomial(x, y, 1)
    assert fitted[1] == pytest.approx(sum(a * b for a, b in zip(x, y)) / sum(a * a for a in x), rel=1e-9)


def test_least_squares_refuses_dependent_columns():
    rows = [[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]]
    with pytest.raises(MeasureError, match="not independent"):
        bench.solve_least_squares(rows, [1.0, 2.0, 3.0])


def test_least_squares_refuses_nan_and_too_few_points():
    with pytest.raises(MeasureError, match="nan"):
        bench.solve_least_squares([[1.0], [math.nan]], [1.0, 2.0])
    with pytest.raises(MeasureError, match="2 points for 3 unknowns"):
        bench.solve_least_squares([[1.0, 0.0, 0.0], [0.0, 1.0, 0.0]], [1.0, 2.0])


# model fits

def test_tap_fit_recovers_lengths_trim_and_string():
    temperatures = [40 + 2.5 * index for index in range(41)]
    points = tap_points(KNOWN, temperatures)
    start = {"PTAT_V0": KNOWN["PTAT_V0"], "PTAT_V1": 0.9e-6, "PTAT_V2": 0.0}
    fitted = bench.fit_tap(points, start)
    for name in ("PTAT_V0", "PTAT_V1", "PTAT_V2", "LEN_60", "LEN_80", "LEN_100", "LEN_120", "LEN_TRIM",
                 "LEN_HYS", "PROP_TRIM"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4), name
    assert bench.worst_residual((bench.tap_voltage(fitted, *point[:4]), point[4]) for point in points) < 1e-6


def test_tap_fit_keeps_the_measured_string_scale():
    points = tap_points(KNOWN, [60 + 5 * index for index in range(17)])
    fitted = bench.fit_tap(points, {"PTAT_V0": 2 * KNOWN["PTAT_V0"], "PTAT_V1": 0.0, "PTAT_V2": 0.0})
    assert fitted["PTAT_V0"] == pytest.approx(2 * KNOWN["PTAT_V0"], rel=1e-9)
    assert fitted["LEN_100"] == pytest.approx(KNOWN["LEN_100"] / 2, rel=1e-4)


def test_tap_fit_sees_the_sign_of_the_trims():
    swapped = dict(KNOWN, LEN_TRIM=-KNOWN["LEN_TRIM"])
    points = tap_points(swapped, [60 + 5 * index for index in range(17)])
    fitted = bench.fit_tap(points, {"PTAT_V0": KNOWN["PTAT_V0"], "PTAT_V1": 1e-6, "PTAT_V2": 0.0})
    assert fitted["LEN_TRIM"] == pytest.approx(-KNOWN["LEN_TRIM"], rel=1e-3)


def test_ctat_fit_recovers_the_cubic():
    temperatures = [-40 + 2.5 * index for index in range(87)]
    voltages = [bench.ctat_voltage(KNOWN, t) for t in temperatures]
    fitted = bench.fit_ctat(temperatures, voltages)
    for name in ("CTAT_V0", "CTAT_V1", "CTAT_V2", "CTAT_V3"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6), name


def test_current_fit_recovers_the_exponent():
    temperatures = [-40 + 5 * index for index in range(44)]
    currents = [math.exp(-14.9 + 0.012 * (t - 27) + 4e-5 * (t - 27) ** 2) for t in temperatures]
    fitted = bench.fit_current(temperatures, currents)
    assert fitted == pytest.approx([-14.9, 0.012, 4e-5], rel=1e-6)


def test_current_fit_refuses_a_zero_current():
    with pytest.raises(MeasureError, match="not positive"):
        bench.fit_current([0, 27, 60], [1e-9, 0.0, 2e-9])


# model crossings

def linear_model(offset=0.0):
    """A model whose D rises by 1 mV/C and passes zero at 100 C with h = 0 at the 100 C setting."""
    parameters = dict(KNOWN, PTAT_V1=0.0, PTAT_V2=0.0, CTAT_V2=0.0, CTAT_V3=0.0, DIFF_PER_VDD=0.0,
                      CMP_OFFSET_V=offset, CTAT_V1=-1e-3)
    tap = bench.tap_voltage(parameters, 100, 100, 0, 0)
    parameters["CTAT_V0"] = tap
    return parameters


def test_model_crossing_of_a_known_line():
    assert bench.model_crossing(linear_model(), 100, 0, 0) == pytest.approx(100.0, abs=1e-6)
    assert bench.model_crossing(linear_model(offset=2e-3), 100, 0, 0) == pytest.approx(102.0, abs=1e-6)
    assert bench.model_crossing(linear_model(offset=-3e-3), 100, 0, 0) == pytest.approx(97.0, abs=1e-6)


def test_model_crossing_with_hysteresis_lies_below():
    parameters = linear_model()
    shift = bench.tap_voltage(parameters, 100, 100, 0, 1) - bench.tap_voltage(parameters, 100, 100, 0, 0)
    assert bench.model_crossing(parameters, 100, 0, 1) == pytest.approx(100.0 - shift / 1e-3, abs=1e-6)


def test_model_crossing_missing_fails():
    parameters = linear_model(offset=1.0)
    with pytest.raises(MeasureError, match="never passes"):
        bench.model_crossing(parameters, 100, 0, 0)


# comparator

def transfer(inputs, switch, gain=2000.0, vdd=1.2):
    return [vdd / 2 * (1 + math.tanh(gain * (value - switch))) for value in inputs]


def test_switching_point_of_a_known_transfer():
    inputs = [-4e-3 + 5e-5 * index for index in range(161)]
    assert bench.switching_point(inputs, transfer(inputs, 0.37e-3), 0.6) == pytest.approx(0.37e-3, abs=2e-6)
    assert bench.switching_point(inputs, transfer(inputs, -1.21e-3), 0.6) == pytest.approx(-1.21e-3, abs=2e-6)


def test_switching_point_refuses_an_inverted_transfer():
    inputs = [-4e-3 + 5e-5 * index for index in range(161)]
    inverted = [1.2 - value for value in transfer(inputs, 0.5e-3)]
    with pytest.raises(MeasureError, match="not once rising"):
        bench.switching_point(inputs, inverted, 0.6)


def test_switching_point_refuses_a_flat_output():
    inputs = [-4e-3 + 5e-5 * index for index in range(161)]
    with pytest.raises(MeasureError, match="rises 0"):
        bench.switching_point(inputs, [0.0] * len(inputs), 0.6)


def step_waveform(rise_at, fall_at, stop=65e-6, step=0.1e-6, edge=0.3e-6, vdd=1.2):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    value = []
    for now in time:
        up = min(1.0, max(0.0, (now - rise_at) / edge)) if now < fall_at else 1.0
        down = min(1.0, max(0.0, (now - fall_at) / edge))
        value.append(vdd * (up - down))
    return time, value


def test_step_delays_of_a_known_waveform():
    # output centred 3 us after the rising step and 7 us after the falling one
    time, value = step_waveform(5e-6 + 3e-6 - 0.15e-6, 35e-6 + 7e-6 - 0.15e-6)
    assert bench.step_delay(time, value, 5e-6, 0.6, "rise", "test") == pytest.approx(3e-6, abs=0.02e-6)
    assert bench.step_delay(time, value, 35e-6, 0.6, "fall", "test") == pytest.approx(7e-6, abs=0.02e-6)


def test_step_delay_refuses_a_missing_edge():
    time, value = step_waveform(5e-6, 1.0)
    with pytest.raises(MeasureError, match="no fall edge"):
        bench.step_delay(time, value, 35e-6, 0.6, "fall", "test")


# monitors and timing

def monitor_trace(vdd=1.2, vddio=3.3, vdd_thresholds=(0.93, 0.88), vddio_thresholds=(2.70, 2.55)):
    """Supplies on the monitor run's ramps, and flags with the given rising and falling thresholds."""
    time = [index * 1e-6 for index in range(int((bench.VDDIO_RISES + bench.RAMP_TIME) / 1e-6) + 20)]
    trace = {"x": time, "vdd": [], "vddio": [], "vdd_ok": [], "vddio_ok": []}
    vdd_ok, vddio_ok = True, True

    def ramp(now, nominal, low, falls, rises):
        if now < falls:
            return nominal
        if now < rises:
            return nominal + (low - nominal) * (now - falls) / (rises - falls)
        return min(nominal, low + (nominal - low) * (now - rises) / bench.RAMP_TIME)

    for now in time:
        supply = ramp(now, vdd, bench.RAMP_VDD_LOW, bench.VDD_FALLS, bench.VDD_RISES)
        io = ramp(now, vddio, bench.RAMP_VDDIO_LOW, bench.VDDIO_FALLS, bench.VDDIO_RISES)
        vdd_ok = supply >= vdd_thresholds[0] if not vdd_ok else supply >= vdd_thresholds[1]
        vddio_ok = io >= vddio_thresholds[0] if not vddio_ok else io >= vddio_thresholds[1]
        trace["vdd"].append(supply)
        trace["vddio"].append(io)
        trace["vdd_ok"].append(supply if vdd_ok else 0.0)
        trace["vddio_ok"].append(supply if vddio_ok else 0.0)
    return trace


def test_monitor_thresholds_of_known_ramps():
    rise, fall, io_rise, io_fall = bench.monitor_thresholds(monitor_trace())
    assert rise == pytest.approx(0.93, abs=3e-3)
    assert fall == pytest.approx(0.88, abs=3e-3)
    assert io_rise == pytest.approx(2.70, abs=6e-3)
    assert io_fall == pytest.approx(2.55, abs=6e-3)


def test_monitor_thresholds_missing_edge_fails():
    trace = monitor_trace()
    trace["vddio_ok"] = [trace["vdd"][index] for index in range(len(trace["x"]))]
    with pytest.raises(MeasureError, match="VDDIO_OK"):
        bench.monitor_thresholds(trace)


def timing_trace(start_us=40.0, release_us=47.0, detect_vddio_us=3.0, detect_vdd_us=6.0, vdd=1.2, vddio=3.3):
    """A run on timing_run's schedule with known start, release and detection times."""
    step = 0.1e-6
    time = [index * step for index in range(int(round(bench.TIMING_STOP / step)) + 1)]
    vdd_rise, vdd_fall, vddio_fall = 0.93, 0.88, 2.55

    def supply(now, nominal, low, dip):
        if now < bench.POWER_UP:
            return 0.0
        if now < bench.POWER_UP + 1e-6:
            return nominal * (now - bench.POWER_UP) / 1e-6
        if dip <= now < dip + bench.DIP_EDGE:
            return nominal + (low - nominal) * (now - dip) / bench.DIP_EDGE
        if dip + bench.DIP_EDGE <= now < dip + bench.DIP_EDGE + bench.DIP_HOLD:
            return low
        if dip + bench.DIP_EDGE + bench.DIP_HOLD <= now < dip + 2 * bench.DIP_EDGE + bench.DIP_HOLD:
            return low + (nominal - low) * (now - dip - bench.DIP_EDGE - bench.DIP_HOLD) / bench.DIP_EDGE
        return nominal

    trace = {"x": time, "vdd": [], "vddio": [], "disable": [], "vs": []}
    powered = bench.POWER_UP + vdd_rise / vdd * 1e-6
    io_cross = bench.VDDIO_DIP + (vddio - vddio_fall) / (vddio - 2.0) * bench.DIP_EDGE
    vdd_cross = bench.VDD_DIP + (vdd - vdd_fall) / (vdd - 0.6) * bench.DIP_EDGE
    released = [(bench.HOT_CLEAR + release_us * 1e-6, io_cross + detect_vddio_us * 1e-6),
                (io_cross + 60e-6, vdd_cross + detect_vdd_us * 1e-6)]
    for now in time:
        core = supply(now, vdd, 0.6, bench.VDD_DIP)
        io = supply(now, vddio, 2.0, bench.VDDIO_DIP)
        low = any(begin <= now < end for begin, end in released) or now >= released[-1][1] + 200e-6
        trace["vdd"].append(core)
        trace["vddio"].append(io)
        trace["disable"].append(0.0 if low else io)
        settled = powered + start_us * 1e-6
        trace["vs"].append(0.06 if now >= settled else 0.03)
    return trace, (vdd_rise, vdd_fall, vddio_fall)


def test_timing_figures_of_a_known_run():
    trace, thresholds = timing_trace()
    start, release, detect_vddio, detect_vdd = bench.timing_figures(trace, *thresholds)
    assert start == pytest.approx(40e-6, abs=0.2e-6)
    assert release == pytest.approx(47e-6, abs=0.2e-6)
    assert detect_vddio == pytest.approx(3e-6, abs=0.2e-6)
    assert detect_vdd == pytest.approx(6e-6, abs=0.2e-6)


def test_timing_figures_keep_the_supplies_apart():
    trace, thresholds = timing_trace(detect_vddio_us=8.0, detect_vdd_us=2.0)
    _, _, detect_vddio, detect_vdd = bench.timing_figures(trace, *thresholds)
    assert detect_vddio == pytest.approx(8e-6, abs=0.2e-6)
    assert detect_vdd == pytest.approx(2e-6, abs=0.2e-6)


def test_timing_figures_refuse_a_run_without_release():
    trace, thresholds = timing_trace()
    trace["disable"] = list(trace["vddio"])
    with pytest.raises(MeasureError, match="DISABLE release"):
        bench.timing_figures(trace, *thresholds)


# files

def complete_parameters():
    parameters = {name: 1.0 + index for index, name in enumerate(bench.PARAMETERS)}
    parameters.update(KNOWN)
    return parameters


def test_parameter_file_round_trip(tmp_path):
    parameters = complete_parameters()
    path = tmp_path / "ortherm_params.svh"
    path.write_text(bench.format_parameters(parameters, "Generated by a test"))
    lines = path.read_text().splitlines()
    assert lines[0] == "// Generated by a test"
    assert len(lines) == 1 + len(bench.PARAMETERS)
    assert bench.read_parameters(str(path)) == pytest.approx(parameters, rel=1e-8)


def test_parameter_file_missing_name_fails():
    parameters = complete_parameters()
    del parameters["REL_TIME_S"]
    with pytest.raises(MeasureError, match="REL_TIME_S"):
        bench.format_parameters(parameters, "Generated by a test")


def test_parameter_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "ortherm_params.svh"
    text = bench.format_parameters(complete_parameters(), "Generated by a test")
    path.write_text(text.replace("localparam real LEN_HYS =", "localparam LEN_HYS ="))
    with pytest.raises(MeasureError, match="not a parameter line"):
        bench.read_parameters(str(path))
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_parameters(str(tmp_path / "none.svh"))


def test_netlist_length(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("XRA T8 A VSS rhigh w=0.5u l=12.5u\nXRB T8 TAP120 VSS rhigh w=0.5u l=661.53u\n")
    assert bench.netlist_length(str(path), "XRB") == pytest.approx(661.53)
    with pytest.raises(MeasureError, match="no length for XR100"):
        bench.netlist_length(str(path), "XR100")


# icarus output

PROBE_OUTPUT = """probe: VDDIO 3.30 V
probe: 60 C setting, rising from -40.00 C
trip60_c = 60.120
release60_c = 51.300
trip80_c = 80.010
release80_c = 70.870
trip100_c = 99.990
release100_c = 90.450
trip120_c = 120.330
release120_c = -1.5e+01
"""


def test_probe_output_is_read():
    found = bench.parse_probe(PROBE_OUTPUT)
    assert found[("trip", 100)] == pytest.approx(99.99)
    assert found[("release", 100)] == pytest.approx(90.45)
    assert found[("trip", 60)] == pytest.approx(60.12)
    assert found[("release", 120)] == pytest.approx(-15.0)


def test_probe_output_missing_line_fails():
    text = PROBE_OUTPUT.replace("release80_c = 70.870\n", "")
    with pytest.raises(MeasureError, match="release80_c"):
        bench.parse_probe(text)


def test_probe_output_garbled_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        bench.parse_probe(PROBE_OUTPUT.replace("trip100_c = 99.990", "trip100_c = x"))
    with pytest.raises(MeasureError, match="twice"):
        bench.parse_probe(PROBE_OUTPUT + "trip100_c = 99.000\n")
    with pytest.raises(MeasureError, match="no trip60_c"):
        bench.parse_probe("")


def test_probe_without_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MODEL", str(tmp_path / "none.sv"))
    with pytest.raises(MeasureError, match="no model"):
        bench.run_probe(str(tmp_path), str(tmp_path), 3.3)


# whole core fit

def synthetic_sweeps(parameters, base=661.53):
    """Core sweeps of a circuit that follows the model's equations exactly."""
    count = round((bench.CORE_STOP_C - bench.CORE_START_C) / bench.CORE_STEP_C) + 1
    temperatures = [bench.CORE_START_C + bench.CORE_STEP_C * index for index in range(count)]
    sweeps = {}
    for code in bench.CODES:
        for hot in (0, 1):
            for setting in bench.SETTINGS:
                data = {"x": temperatures, "tap": [], "ctat": [], "t8": [], "tap120": []}
                for t in temperatures:
                    data["tap"].append(bench.tap_voltage(parameters, t, setting, code, hot))
                    data["ctat"].append(bench.ctat_voltage(parameters, t))
                    data["t8"].append(0.05)
                    data["tap120"].append(0.05 + bench.string_voltage(parameters, t) * base)
                sweeps[(bench.NOMINAL_VDD, code, setting, hot)] = data
    return sweeps


def test_core_fit_recovers_a_model_circuit():
    parameters, crossing, figures = bench.fit_core(synthetic_sweeps(KNOWN), 661.53)
    for name in ("LEN_60", "LEN_100", "LEN_TRIM", "LEN_HYS", "PROP_TRIM", "PTAT_V0", "CTAT_V1"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    assert figures["tap_fit_mv"] < 0.01
    assert abs(figures["core_crossing_error_c"]) < 0.02
    model = dict(KNOWN, CMP_OFFSET_V=0.0, DIFF_PER_VDD=0.0)
    assert crossing[(bench.NOMINAL_VDD, 0, 100, 0)] == pytest.approx(bench.model_crossing(model, 100, 0, 0),
                                                                       abs=0.02)


def test_core_fit_leaves_out_the_hottest_crossings():
    hot_string = dict(KNOWN, PTAT_V0=0.7 * KNOWN["PTAT_V0"])
    _, crossing, figures = bench.fit_core(synthetic_sweeps(hot_string), 661.53)
    hottest = sum(1 for value in crossing.values() if value > bench.FIT_HIGHEST_C)
    assert hottest > 0
    assert figures["fitted_sweeps"] == len(crossing) - hottest


def test_core_fit_refuses_a_sweep_without_crossing():
    sweeps = synthetic_sweeps(KNOWN)
    data = sweeps[(bench.NOMINAL_VDD, 0, 80, 0)]
    data["tap"] = [value - 1.0 for value in data["tap"]]
    with pytest.raises(MeasureError, match="never passes CTAT at the 80 C setting"):
        bench.fit_core(sweeps, 661.53)


def test_core_sweeps_end_below_the_fast_monitor_fold(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert bench.core_stop() == 130
    assert "dc temp -40 130 5" in bench.core_analysis([("x", 1.2, 0, 100, 0)])
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert bench.core_stop() == 175
    assert "dc temp -40 175 5" in bench.core_analysis([("x", 1.2, 0, 100, 0)])
