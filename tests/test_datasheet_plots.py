"""Datasheet plots and their data readers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import datasheet_plots as plots  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# trips and releases of one corner, each setting different
TRIPS = {60: (59.875, 51.375), 80: (79.875, 70.625), 100: (100.125, 90.375), 120: (120.125, 109.625)}


def post_log(trips=TRIPS):
    lines = []
    for setting, (trip, release) in trips.items():
        lines += [f"trip{setting}_c = {trip}", f"release{setting}_c = {release}",
                  f"trip{setting}_fold_mv = -0.3", f"trip_error_c = {trip - setting}",
                  f"hysteresis_c = {trip - release}"]
    return "\n".join(lines) + "\n"


def write_spec(folder, corners=plots.CORNERS, log=None):
    for offset, corner in enumerate(corners):
        path = folder / "trip" / corner
        path.mkdir(parents=True)
        shifted = {setting: (trip + 10 * offset, release + 10 * offset) for setting, (trip, release) in TRIPS.items()}
        (path / "command.log").write_text(log if log is not None else post_log(shifted))


def code_rows(corner="tt", step=3.0, base=100.5):
    return [f"{corner},{code},{base + step * code:.3f},{base + step * code - 100:.3f},0" for code in plots.CODES]


def write_codes(path, rows):
    path.write_text("# test record\ncorner,code,trip_c,error_c,fallbacks\n" + "\n".join(rows) + "\n")


CURRENT_ROWS = ["tt,-40,235.5,67.8", "tt,27,310.0,56.0", "tt,125,512.3,46.3", "ff_hot,-40,336.8,89.3",
                "ff_hot,105,700.1,60.2"]


def write_currents(path, rows):
    path.write_text("corner,temp_c,vdd_na,vddio_na\n" + "\n".join(rows) + "\n")


def write_trace(path, rows):
    with open(path, "w") as handle:
        for time, vdd, vddio, disable in rows:
            handle.write(f" {time:.6e} {vdd:.6e} {time:.6e} {vddio:.6e} {time:.6e} {disable:.6e}\n")


TRACE = [(0.0, 0.0, 0.0, 0.0), (1e-6, 0.6, 0.0, 0.0), (2e-6, 1.2, 1.65, 1.65), (3e-6, 1.2, 3.3, 3.3),
         (4e-6, 1.2, 3.3, 0.01)]


# trip bench figures

def test_trip_release_known(tmp_path):
    write_spec(tmp_path)
    points = plots.read_trip_release(str(tmp_path))
    assert list(points) == list(plots.CORNERS)
    assert points["tt"] == TRIPS
    assert points["ss_cold"][100] == (110.125, 100.375)
    assert points["ff_hot"][60] == (79.875, 71.375)


def test_trip_release_missing_corner_fails(tmp_path):
    write_spec(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_trip_release(str(tmp_path))


@pytest.mark.parametrize("log, message", [
    (post_log().replace("release80_c = 70.625", "release80_c = 70.6.25"), "not a number"),
    (post_log().replace("trip100_c = 100.125", "trip100_c = nan"), "not a finite number"),
    (post_log().replace("trip120_c = 120.125\n", ""), "expected one trip120_c"),
    (post_log() + "trip60_c = 59.0\n", "expected one trip60_c"),
    (post_log().replace("trip80_c = 79.875", "trip80_c = 60.0"), "not below trip"),
])
def test_trip_release_garbled_fails(tmp_path, log, message):
    write_spec(tmp_path, log=log)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_trip_release(str(tmp_path))


# trim record

def test_trip_codes_known(tmp_path):
    path = tmp_path / "codes.csv"
    write_codes(path, code_rows("tt") + code_rows("ss_cold", step=2.75, base=130.0))
    errors = plots.read_trip_codes(str(path))
    assert errors["tt"][0] == (-8, pytest.approx(-23.5))
    assert errors["tt"][-1] == (7, pytest.approx(21.5))
    assert errors["ss_cold"][8] == (0, pytest.approx(30.0))
    assert [code for code, _ in errors["ss_cold"]] == list(plots.CODES)
    assert "ff_hot" not in errors


def test_trip_codes_unordered_rows(tmp_path):
    path = tmp_path / "codes.csv"
    write_codes(path, list(reversed(code_rows("tt"))))
    assert plots.read_trip_codes(str(path))["tt"][0] == (-8, pytest.approx(-23.5))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "lacks codes"),
    (lambda rows: rows + rows[:1], "twice"),
    (lambda rows: [rows[0].replace("76.500", "76.5x")] + rows[1:], "not a number"),
    (lambda rows: [rows[0].replace("-23.500", "23.500")] + rows[1:], "is not trip"),
    (lambda rows: [rows[0].replace("tt,", "typical,")] + rows[1:], "unknown corner"),
    (lambda rows: [rows[0].rsplit(",", 2)[0]] + rows[1:], "wrong number of fields"),
])
def test_trip_codes_garbled_fails(tmp_path, change, message):
    path = tmp_path / "codes.csv"
    write_codes(path, change(code_rows("tt")))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_trip_codes(str(path))


def test_trip_codes_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_trip_codes(str(tmp_path / "codes.csv"))


def test_trip_codes_wrong_columns_fail(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("corner,code,trip\ntt,0,100.5\n")
    with pytest.raises(plots.PlotError, match="expected the columns"):
        plots.read_trip_codes(str(path))


# supply current record

def test_supply_current_known(tmp_path):
    path = tmp_path / "current.csv"
    write_currents(path, CURRENT_ROWS)
    currents = plots.read_supply_current(str(path))
    assert currents["tt"] == ([-40.0, 27.0, 125.0], [235.5, 310.0, 512.3], [67.8, 56.0, 46.3])
    assert currents["ff_hot"][0] == [-40.0, 105.0]
    assert currents["ff_hot"][2] == [89.3, 60.2]


@pytest.mark.parametrize("rows, message", [
    (["tt,-40,235.5,67.8", "tt,-45,240.0,68.0"], "does not rise"),
    (["tt,-40,235.5,67.8", "tt,27,-310.0,56.0"], "not positive"),
    (["tt,-40,235.5,67.8", "tt,27,310.0,inf"], "not a finite number"),
    (["tt,-40,235.5,67.8", "tt,27,310.0"], "wrong number of fields"),
    (["tt,-40,235.5,67.8"], "fewer than two points"),
    ([], "no rows"),
])
def test_supply_current_garbled_fails(tmp_path, rows, message):
    path = tmp_path / "current.csv"
    write_currents(path, rows)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_supply_current(str(path))


def test_supply_current_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_supply_current(str(tmp_path / "current.csv"))


# waveforms

def test_trace_known(tmp_path):
    path = tmp_path / "ramp.dat"
    write_trace(path, TRACE)
    trace = plots.read_trace(str(path))
    assert trace["x"] == pytest.approx([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert trace["vdd"] == pytest.approx([0, 0.6, 1.2, 1.2, 1.2])
    assert trace["vddio"] == pytest.approx([0, 0, 1.65, 3.3, 3.3])
    assert trace["disable"] == pytest.approx([0, 0, 1.65, 3.3, 0.01])


@pytest.mark.parametrize("text, message", [
    (" 0 0 0 0 0 0\n 1e-6 1.2 1e-6 3.3 1e-6\n", "columns"),
    (" 0 0 0 0 0 0\n 1e-6 1.2 1e-6 3.3 1e-6 x\n", "not a number"),
    (" 0 0 0 0 0 0\n", "fewer than two points"),
    (" 0 0 0 0 0 0\n 0 1.2 0 3.3 0 3.3\n", "time does not rise"),
])
def test_trace_garbled_fails(tmp_path, text, message):
    path = tmp_path / "ramp.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_trace(str(path))


def test_trace_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_trace(str(tmp_path / "ramp.dat"))


def test_run_titles():
    assert plots.run_title("tt_order_0_ramp_0.0001_temp_-40") == "tt, VDD first, 100 us ramps, -40 C"
    assert plots.run_title("ss_cold_order_1_ramp_1e-08_temp_125") == "ss_cold, VDDIO first, 0.01 us ramps, 125 C"
    assert plots.run_title("ff_hot_dip_1_edge_1e-05_temp_-40") == "ff_hot, VDDIO dips, 10 us edges, -40 C"


# whole script

def inputs(tmp_path):
    spec, records, out = tmp_path / "spec", tmp_path / "records", tmp_path / "plots"
    write_spec(spec)
    for bench, name in (("ramp", "tt_order_0_ramp_0.0001_temp_-40"), ("brownout", "tt_dip_0_edge_1e-05_temp_-40")):
        (spec / bench / name).mkdir(parents=True)
        write_trace(spec / bench / name / f"{bench}.dat", TRACE)
    records.mkdir()
    write_codes(records / "trip_by_code.csv", code_rows("tt"))
    write_currents(records / "supply_current.csv", CURRENT_ROWS)
    return ["--spec", str(spec), "--records", str(records), "--out", str(out)], spec, records, out


NAMES = ["trip_release_by_setting.png", "trip_error_by_code.png", "disable_power_up.png", "disable_brownout.png",
         "supply_current.png"]


def test_every_plot_written(tmp_path):
    arguments, _, _, out = inputs(tmp_path)
    assert plots.main(arguments) == 0
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data.startswith(PNG_SIGNATURE)
        assert 1000 < len(data) <= plots.LARGEST_BYTES


@pytest.mark.parametrize("remove", ["trip/ss_cold/command.log", "brownout/tt_dip_0_edge_1e-05_temp_-40/brownout.dat",
                                    "records/supply_current.csv"])
def test_missing_input_writes_no_plot(tmp_path, remove):
    arguments, spec, records, out = inputs(tmp_path)
    if remove.startswith("records/"):
        (records / remove.split("/", 1)[1]).unlink()
    else:
        (spec / remove).unlink()
    assert plots.main(arguments) == 1
    assert not out.exists() or not any(out.iterdir())


def test_garbled_trace_writes_no_plot(tmp_path):
    arguments, spec, _, out = inputs(tmp_path)
    (spec / "ramp" / "tt_order_0_ramp_0.0001_temp_-40" / "ramp.dat").write_text(" 0 0 0 0 0 0\n 1 2 3\n")
    assert plots.main(arguments) == 1
    assert not out.exists()


# record run checks

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "runs", "datasheet"))
import record  # noqa: E402


def write_sweep(path, kink_at=None, kink=0.0, trip_at=20):
    """A rising sweep with TAP - CTAT of 1.5 mV a point, one point moved by kink, and a fold at trip_at."""
    with open(path, "w") as handle:
        for index in range(30):
            difference = -30e-3 + 1.5e-3 * index + (kink if index == kink_at else 0.0)
            disable = 3.3 if index >= trip_at else 0.0
            handle.write(f" {index:.6e} {disable:.6e} {index:.6e} {0.3 + difference:.9e} {index:.6e} 0.3\n")


def test_kink_known(tmp_path):
    path = tmp_path / "code_0.dat"
    write_sweep(path, kink_at=10, kink=0.4e-3)
    assert record.largest_kink(str(path)) == pytest.approx(0.8e-3, rel=1e-3)


def test_kink_ignores_the_fold(tmp_path):
    path = tmp_path / "code_0.dat"
    write_sweep(path, kink_at=25, kink=15e-3)
    assert record.largest_kink(str(path)) == pytest.approx(0.0, abs=1e-9)


def test_fallback_point_on_cold_branch_fails(tmp_path):
    for code in range(record.LOWEST, record.HIGHEST + 1):
        write_sweep(tmp_path / f"code_{code}.dat", kink_at=12 if code == 3 else None, kink=-20e-3)
    with pytest.raises(record.MeasureError, match="code 3"):
        record.check_cold_branches(str(tmp_path), "tt")


@pytest.mark.parametrize("trip_at, message", [(0, "no cold branch"), (2, "no cold branch"), (40, "no trip")])
def test_kink_without_cold_branch_fails(tmp_path, trip_at, message):
    path = tmp_path / "code_0.dat"
    write_sweep(path, trip_at=trip_at)
    with pytest.raises(record.MeasureError, match=message):
        record.largest_kink(str(path))


def test_last_cold_point_known():
    assert record.last_cold_point([0.0, 1e-9, 2e-8, 3.6, 3.6], 3.6) == 2
    assert record.last_cold_point([0.0, 1e-9, 2e-8], 3.6) == 2


@pytest.mark.parametrize("disable, message", [
    ([3.6, 0.0, 0.0], "not released"),
    ([0.0, 3.6, 0.0], "comes back"),
    ([], "not released"),
])
def test_last_cold_point_fails(disable, message):
    with pytest.raises(record.MeasureError, match=message):
        record.last_cold_point(disable, 3.6)
