"""Tests of the measurement, trim-search and hot-ramp code"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import ortherm_measure as measure  # noqa: E402
import trim_search as trim  # noqa: E402
import ramp_hot_120 as hot120  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def step_sweep(start, stop, step, edge, low=0.0, high=3.3, rising=True):
    """DISABLE of a temperature sweep that jumps at edge."""
    count = int(round((stop - start) / step)) + 1
    temps = [start + index * step for index in range(count)]
    if rising:
        return temps, [high if temp >= edge else low for temp in temps]
    return temps, [high if temp > edge else low for temp in temps]


def fold_sweep(start, stop, step, edge, rising=True, offset=0.0, slope=1.5e-3, hysteresis=15e-3):
    """Rows of a sweep of DISABLE, TAP and CTAT with its fold at edge.

    TAP - CTAT rises by slope a degree and passes offset at edge; on the hot
    branch the hysteresis segment adds hysteresis to the tap.
    """
    temps, disable = step_sweep(start, stop, step, edge, rising=rising)
    rows = []
    for temp, level in zip(temps, disable):
        ctat = 0.4 - 0.8e-3 * temp
        tap = ctat + offset + slope * (temp - edge) + (hysteresis if level > 1 else 0.0)
        rows.append((temp, level, temp, tap, temp, ctat))
    return rows


# wrdata files

def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "a.dat"
    write(path, [(0, 1.0, 0, 2.0), (1, 3.0, 1, 4.0)])
    data = measure.read_wrdata(str(path), ["a", "b"])
    assert data["x"] == [0, 1]
    assert data["a"] == [1.0, 3.0]
    assert data["b"] == [2.0, 4.0]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["a"])


def test_read_wrdata_garbled_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(os.path.join(CASES, "garbled.dat"), ["disable"])


def test_read_wrdata_truncated_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(os.path.join(CASES, "truncated.dat"), ["disable"])


def test_read_wrdata_nan_fails(tmp_path):
    path = tmp_path / "n.dat"
    path.write_text("0 nan\n1 1.0\n")
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.read_wrdata(str(path), ["disable"])


def test_read_wrdata_empty_fails(tmp_path):
    path = tmp_path / "e.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.read_wrdata(str(path), ["disable"])


# crossings

def test_crossing_interpolates():
    assert measure.crossings([0, 1], [0.0, 2.0], 0.5, "rise") == [0.25]


def test_crossing_direction_is_kept():
    x, y = [0, 1, 2, 3], [0.0, 2.0, 2.0, 0.0]
    assert measure.crossings(x, y, 1.0, "rise") == [0.5]
    assert measure.crossings(x, y, 1.0, "fall") == [2.5]


def test_first_crossing_missing_fails():
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.first_crossing([0, 1], [0.0, 0.1], 1.0, "rise", "trip")


# function errors

def test_function_clean_sweeps_have_no_error():
    temps, up = step_sweep(-40, 125, 1, 82.3)
    down_temps, down = step_sweep(125, -40, -1, 72.7, rising=False)
    errors = measure.function_errors({"x": temps, "disable": up}, {"x": down_temps, "disable": down}, 3.3)
    assert errors == 0


def test_function_chatter_counts_each_extra_edge():
    temps, up = step_sweep(-40, 125, 1, 82.3)
    up[130] = 0.0
    up[131] = 0.0
    down_temps, down = step_sweep(125, -40, -1, 72.7, rising=False)
    errors = measure.function_errors({"x": temps, "disable": up}, {"x": down_temps, "disable": down}, 3.3)
    assert errors == 2


def test_function_half_swing_is_an_error():
    temps, up = step_sweep(-40, 125, 1, 82.3, high=2.0)
    down_temps, down = step_sweep(125, -40, -1, 72.7, high=2.0, rising=False)
    errors = measure.function_errors({"x": temps, "disable": up}, {"x": down_temps, "disable": down}, 3.3)
    assert errors == 2


def test_function_never_asserting_is_an_error():
    temps = list(range(-40, 126))
    low = [0.0] * len(temps)
    errors = measure.function_errors({"x": temps, "disable": low}, {"x": temps[::-1], "disable": low}, 3.3)
    assert errors == 4


# ramps

def ramp_trace(disable_of_time, stop=600e-6, points=601, vdd_ready=11e-6, vddio_ready=21e-6):
    time = [stop * index / (points - 1) for index in range(points)]
    vdd = [1.2 if now >= vdd_ready else 0.0 for now in time]
    vddio = [3.3 if now >= vddio_ready else 1.5 for now in time]
    return {"x": time, "vdd": vdd, "vddio": vddio, "disable": [disable_of_time(now) for now in time]}


def test_ramp_cold_release_is_timed_from_both_supplies():
    trace = ramp_trace(lambda now: 3.3 if now < 101e-6 else 0.0)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=False)
    assert false_releases == 0
    assert valid == pytest.approx(80.0, abs=1.01)


def test_ramp_early_release_is_false():
    trace = ramp_trace(lambda now: 0.0 if 5e-6 <= now < 15e-6 or now >= 101e-6 else 3.3)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=False)
    assert false_releases == 1
    assert valid == pytest.approx(80.0, abs=1.01)


def test_ramp_hot_counts_two_separate_releases():
    trace = ramp_trace(lambda now: 0.0 if 50e-6 <= now < 60e-6 or 200e-6 <= now < 210e-6 else 3.3)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=True)
    assert false_releases == 2
    assert valid == pytest.approx(189.0, abs=1.01)


def test_ramp_ignores_vddio_below_one_volt():
    trace = ramp_trace(lambda now: 3.3)
    trace["vddio"] = [0.5 if now < 21e-6 else 3.3 for now in trace["x"]]
    trace["disable"] = [0.0 if now < 21e-6 else 3.3 for now in trace["x"]]
    false_releases, _ = measure.ramp_figures(trace, 1.08, 3.0, hot=True)
    assert false_releases == 0


def test_ramp_cold_never_released_is_never_valid():
    trace = ramp_trace(lambda now: 3.3)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=False)
    assert false_releases == 0
    # the whole run after the supplies, 600 - 21 us
    assert valid == pytest.approx(579.0, abs=0.01)


def test_ramp_cold_release_undone_counts_from_the_last_assertion():
    # released at 101 us, asserted again from 102 to 203 us, released for good at 203 us
    trace = ramp_trace(lambda now: 0.0 if 101e-6 <= now < 102e-6 or now >= 203e-6 else 3.3)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=False)
    assert false_releases == 0
    assert valid == pytest.approx(182.0, abs=1.01)


def test_ramp_cold_released_again_and_again_is_never_valid():
    # a release of 1 us every 102 us, asserted again at the end of the run
    trace = ramp_trace(lambda now: 0.0 if now > 100e-6 and (now - 100e-6) % 102e-6 < 1e-6 else 3.3,
                       points=6001)
    _, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=False)
    assert valid == pytest.approx(579.0, abs=0.01)


def test_ramp_hot_released_at_the_end_is_never_valid():
    trace = ramp_trace(lambda now: 0.0 if now >= 500e-6 else 3.3)
    false_releases, valid = measure.ramp_figures(trace, 1.08, 3.0, hot=True)
    assert false_releases == 1
    assert valid == pytest.approx(579.0, abs=0.01)


def test_ramp_short_run_fails():
    # both supplies up at 21 us, run ends at 300 us: 279 us after them
    trace = ramp_trace(lambda now: 3.3 if now < 101e-6 else 0.0, stop=300e-6, points=301)
    with pytest.raises(measure.MeasureError, match="under 300 us"):
        measure.ramp_figures(trace, 1.08, 3.0, hot=False)


def test_ramp_supplies_short_fails():
    trace = ramp_trace(lambda now: 3.3)
    trace["vddio"] = [2.9] * len(trace["x"])
    with pytest.raises(measure.MeasureError, match="minimum"):
        measure.ramp_figures(trace, 1.08, 3.0, hot=True)


# settling and averages

def test_settle_time_of_a_step_response():
    time = [index * 1e-6 for index in range(200)]
    value = [0.06 * (1 - 0.5 ** (now / 10e-6)) for now in time]
    settle = measure.settle_time(time, value, 0.02)
    # 0.5^(t/10 us) falls under 2 % of the step at 56.4 us
    assert settle == pytest.approx(57e-6, abs=1.5e-6)


def test_settle_time_never_settled_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0.0, 1.0, 2.0], 0.02)


def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 4.0]
    assert measure.window_mean(time, value, 0.5, 1.5) == pytest.approx(2.0)
    assert measure.window_mean(time, value, 1.0, 2.0) == pytest.approx(3.0)


def test_window_outside_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# bench commands on files

def test_trip_bench_prints_trip_release_and_hysteresis(tmp_path, capsys):
    for setting, trip, release in ((60, 61.25, 50.05), (80, 78.05, 69.95), (100, 103.35, 92.25), (120, 118.05, 107.95)):
        write(tmp_path / f"trip{setting}_up.dat", fold_sweep(setting - 45, setting + 40, 0.1, trip))
        write(tmp_path / f"trip{setting}_down.dat",
              fold_sweep(setting + 40, setting - 45, -0.1, release, rising=False, offset=-15e-3))
    measure.bench_trip(str(tmp_path), 3.3)
    lines = capsys.readouterr().out.splitlines()
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    assert values["trip100_c"][0] == pytest.approx(103.3, abs=0.06)
    assert values["release100_c"][0] == pytest.approx(92.2, abs=0.06)
    assert values["hysteresis_c"] == pytest.approx([11.2, 8.1, 11.1, 10.1], abs=0.1)
    assert values["trip_error_c"] == pytest.approx([1.2, -1.95, 3.3, -1.95], abs=0.1)


def test_trip_bench_missing_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_trip(str(tmp_path), 3.3)


def test_main_needs_the_corner_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["trip", str(tmp_path)]) == 2


# trim search

def test_code_bits_twos_complement():
    assert trim.code_bits(0) == (0, 0, 0, 0)
    assert trim.code_bits(3) == (0, 0, 1, 1)
    assert trim.code_bits(-1) == (1, 1, 1, 1)
    assert trim.code_bits(-8) == (1, 0, 0, 0)
    assert trim.code_bits(7) == (0, 1, 1, 1)
    with pytest.raises(ValueError):
        trim.code_bits(8)


def test_best_code_either_order():
    assert trim.best_code({2: 100.9, 1: 98.5}) == 2
    assert trim.best_code({1: 98.5, 2: 100.9}) == 2
    assert trim.best_code({-1: 101.4, -2: 99.2}) == -2


def test_bracket_search_moves_toward_the_target():
    # 3 C a code: 93.8 C at code 0 asks for code 2, then its neighbour
    assert trim.bracket_next({0: 93.8}, 100) == 2
    assert trim.bracket_next({0: 93.8, 2: 99.0}, 100) == 3
    assert trim.bracket_next({0: 93.8, 2: 99.0, 3: 102.1}, 100) is None
    assert trim.bracket_next({0: 106.1}, 100) == -2
    assert trim.bracket_next({0: 106.1, -2: 100.3}, 100) == -3


def test_bracket_search_stops_at_the_range_ends():
    assert trim.bracket_next({0: 60.0}, 100) == 7
    assert trim.bracket_next({0: 60.0, 7: 81.0}, 100) is None
    assert trim.bracket_next({0: 150.0, -8: 127.0}, 100) is None


def test_bracket_search_of_trips_above_the_window():
    # a sweep that never trips counts as above the target
    assert trim.bracket_next({0: float("inf")}, 125) == -8
    assert trim.bracket_next({0: float("inf"), -8: float("inf")}, 125) is None
    assert trim.bracket_next({0: float("inf"), -8: 118.0}, 125) == -6


def test_bracket_search_refuses_trips_falling_with_the_code():
    with pytest.raises(measure.MeasureError):
        trim.bracket_next({0: 112.9, 3: 100.0}, 125)


# hot ramps: the chosen code

def test_code_search_measures_the_bracketing_codes():
    measured = []

    def measure(code):
        measured.append(code)
        return 93.8 + 3.0 * code

    trips = trim.search_codes(measure, 100, "linear trim")
    assert measured == [0, 2, 3]
    assert trips == {0: 93.8, 2: 99.8, 3: 102.8}


def test_code_search_that_never_brackets_fails():
    # trips that jump about keep the search going until it gives up
    values = iter([90.0, 99.9, 99.95, 99.97, 99.98, 99.99])
    with pytest.raises(measure.MeasureError, match="did not end within 5 sweeps"):
        trim.search_codes(lambda code: next(values), 100, "stuck trim")


def test_hot_ramp_takes_the_highest_code_below_the_die():
    assert hot120.chosen_code({0: 112.9, 3: 121.9, 4: 124.9, 5: 127.9}) == 4
    assert hot120.chosen_code({5: 127.9, 4: 124.9, 3: 121.9, 0: 112.9}) == 4
    assert hot120.chosen_code({3: 124.99, 4: 125.0}) == 3


def test_hot_ramp_search_takes_the_ramps_shunt():
    assert hot120.ramp_options() == ".options rshunt=1e11 abstol=1e-14"


def test_hot_ramp_no_code_below_the_die():
    assert hot120.chosen_code({0: float("inf"), -8: 127.0}) is None


# comparator folds

def test_fold_of_a_clean_rising_sweep():
    sweep = measure.read_rows(fold_sweep(40, 120, 0.25, 100.1))
    trip, difference = measure.fold_crossing(sweep, 1.65, "rise", "trip100")
    assert trip == pytest.approx(100.125, abs=0.13)
    assert -0.4e-3 < difference <= 0


def test_fold_of_a_clean_falling_sweep():
    sweep = measure.read_rows(fold_sweep(120, 40, -0.25, 91.0, rising=False, offset=-15e-3))
    release, difference = measure.fold_crossing(sweep, 1.65, "fall", "release100")
    assert release == pytest.approx(91.125, abs=0.13)
    assert 0 <= difference < 0.4e-3


def test_jump_from_inside_the_band_is_refused():
    # DISABLE jumps with TAP - CTAT still at -12.8 mV
    sweep = measure.read_rows(fold_sweep(-40, 90, 0.25, 52.0, offset=-12.8e-3))
    with pytest.raises(measure.MeasureError, match="left its branch"):
        measure.fold_crossing(sweep, 1.65, "rise", "trip60")


def test_fold_against_the_sample_switching_point_both_signs():
    early = measure.read_rows(fold_sweep(40, 120, 0.25, 100.0, offset=1.2e-3))
    late = measure.read_rows(fold_sweep(40, 120, 0.25, 100.0, offset=-1.2e-3))
    measure.fold_crossing(early, 1.65, "rise", "a", switch_point=1.2e-3)
    measure.fold_crossing(late, 1.65, "rise", "b", switch_point=-1.2e-3)
    with pytest.raises(measure.MeasureError):
        measure.fold_crossing(early, 1.65, "rise", "c", switch_point=-1.2e-3)
    with pytest.raises(measure.MeasureError):
        measure.fold_crossing(late, 1.65, "rise", "d", switch_point=1.2e-3)


def test_fold_direction_is_kept():
    sweep = measure.read_rows(fold_sweep(40, 120, 0.25, 100.0))
    with pytest.raises(measure.NoCrossing):
        measure.fold_crossing(sweep, 1.65, "fall", "trip100")


def test_mismatch_bench_uses_the_sample_switching_point(tmp_path, capsys):
    # a sample with 0.9 mV of comparator offset
    write(tmp_path / "trip100_up.dat", fold_sweep(-40, 125, 0.25, 98.0, offset=0.9e-3))
    write(tmp_path / "trip100_down.dat", fold_sweep(125, 60, -0.25, 90.0, rising=False, offset=0.9e-3 - 15e-3))
    measure.bench_mismatch(str(tmp_path), 3.3)
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["trip100_c"]) == pytest.approx(98.0, abs=0.13)
    assert float(values["switch_point_mv"]) == pytest.approx(0.9, abs=0.4)


def test_mismatch_bench_refuses_folds_that_disagree(tmp_path):
    write(tmp_path / "trip100_up.dat", fold_sweep(-40, 125, 0.25, 98.0, offset=-3e-3))
    write(tmp_path / "trip100_down.dat", fold_sweep(125, 60, -0.25, 90.0, rising=False, offset=-15e-3))
    with pytest.raises(measure.MeasureError):
        measure.bench_mismatch(str(tmp_path), 3.3)


def test_mismatch_bench_missing_release_fails(tmp_path):
    write(tmp_path / "trip100_up.dat", fold_sweep(-40, 125, 0.25, 98.0))
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.bench_mismatch(str(tmp_path), 3.3)


def test_trip_bench_disable_only_file_fails(tmp_path):
    for setting in (60, 80, 100, 120):
        temps, up = step_sweep(setting - 45, setting + 40, 0.1, setting)
        write(tmp_path / f"trip{setting}_up.dat", zip(temps, up))
        write(tmp_path / f"trip{setting}_down.dat", zip(temps, up))
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.bench_trip(str(tmp_path), 3.3)


# stability bench

def test_stability_newton_point_passes(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nloop_gain_peak_db = -9.5\n")
    measure.bench_stability(str(tmp_path))
    assert "newton_op = 1" in capsys.readouterr().out


def test_stability_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n"
                                      "loop_gain_peak_db = -9.5\n")
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        measure.bench_stability(str(tmp_path))


def test_stability_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.bench_stability(str(tmp_path))
