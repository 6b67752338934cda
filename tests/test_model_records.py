"""Tests of the model records' budget terms"""

import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "runs", "model", "records.py")
SPEC = importlib.util.spec_from_file_location("model_records", PATH)
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def made_up(shift=0.0, step=3.0, supply_slope=-2.0, slope=1.5):
    """Trips that follow the setting, the code and the supply by rule."""
    return {(setting, code, supply): (setting + shift + step * code + supply_slope * (supply - 1.2), slope)
            for setting, code, supply in records.all_keys()}


def sweep_text(trips):
    lines = ["sweep: every setting, code and supply, ramps of 0.01 C every 100 ns"]
    for (setting, code, supply), (value, slope) in trips.items():
        lines.append(f"TRIP setting={setting} code={code} vdd={supply:.2f} trip={value:.3f} slope_mv_per_c={slope:.5f}")
    lines += ["SUMMARY: 0 ramps without a trip", "runs/model/sweep.sv:120: $finish called at 1 (1ps)"]
    return "\n".join(lines)


# sweep output

def test_parse_gives_every_trip():
    print("192 made-up trip lines")
    trips = made_up(shift=0.5)
    parsed = records.parse_sweep(sweep_text(trips))
    assert len(parsed) == 192
    assert parsed[(100, -3, 1.32)] == pytest.approx(trips[(100, -3, 1.32)], abs=1e-3)


def test_parse_fails_on_a_missing_trip():
    print("one trip line left out")
    text = "\n".join(line for line in sweep_text(made_up()).splitlines() if "setting=80 code=4 vdd=1.08" not in line)
    with pytest.raises(ValueError, match="missing"):
        records.parse_sweep(text)


def test_parse_fails_on_a_garbled_line():
    print("one trip line cut short")
    text = sweep_text(made_up()).replace("setting=60 code=0 vdd=1.20 trip=", "setting=60 code=0 vdd=1.20 tr=")
    with pytest.raises(ValueError, match="unexpected"):
        records.parse_sweep(text)


def test_parse_fails_on_a_ramp_without_a_trip():
    print("a NOTRIP line in the sweep")
    text = sweep_text(made_up()) + "\nNOTRIP setting=60 code=0 vdd=1.20 window=57.00..63.30"
    with pytest.raises(ValueError, match="unexpected"):
        records.parse_sweep(text)


def test_parse_fails_on_a_repeated_trip():
    print("one trip line given twice")
    text = sweep_text(made_up())
    text += "\n" + text.splitlines()[5]
    with pytest.raises(ValueError, match="twice"):
        records.parse_sweep(text)


# budget terms

@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_process_spread_finds_highest_and_lowest(order):
    high, low = order
    print(f"{high} 40 C above tt, {low} 33 C below")
    by_corner = {"tt": made_up(), high: made_up(shift=40.0), low: made_up(shift=-33.0)}
    spread, found_high, found_low = records.process_spread(by_corner, 100)
    assert spread == pytest.approx(73.0)
    assert (found_high, found_low) == (high, low)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_supply_change_keeps_the_largest_and_its_sign(sign):
    print(f"trip change of {sign * 0.24:+.2f} C at tt, {sign * -0.72:+.2f} C at code +5 of ff_hot")
    ff_hot = made_up(supply_slope=sign * -1.0)
    for supply in records.SUPPLIES:
        value, slope = ff_hot[(80, 5, supply)]
        ff_hot[(80, 5, supply)] = (value + sign * -2.0 * (supply - 1.2), slope)
    by_corner = {"tt": made_up(supply_slope=sign * 1.0), "ff_hot": ff_hot}
    change, corner, code = records.supply_change(by_corner, 80)
    assert change == pytest.approx(sign * -0.72)
    assert (corner, code) == ("ff_hot", 5)


def test_offset_error_scales_with_the_slope():
    print("3 x 0.52 mV over 1.56 and 0.78 mV/C")
    assert records.offset_error(1.56) == pytest.approx(1.0)
    assert records.offset_error(0.78) == pytest.approx(2.0)


def test_offset_error_needs_a_rising_difference():
    print("slope of 0 and -1.5 mV/C")
    for slope in (0.0, -1.5):
        with pytest.raises(ValueError):
            records.offset_error(slope)


def test_best_single_code_balances_the_settings():
    print("trips 7 C low at code 0 with 3 C steps; 60 C setting 1 C higher than the rest")
    trips = made_up(shift=-7.0)
    for code in records.CODES:
        for supply in records.SUPPLIES:
            value, slope = trips[(60, code, supply)]
            trips[(60, code, supply)] = (value + 1.0, slope)
    code, residuals = records.best_single_code(trips)
    assert code == 2
    assert residuals == pytest.approx({60: 0.0, 80: -1.0, 100: -1.0, 120: -1.0})


def test_trimmed_errors_span_settings_and_supplies():
    print("trips 7 C low at code 0 with 3 C steps, -2 C/V of supply")
    code, low, high = records.trimmed_errors(made_up(shift=-7.0))
    assert code == 2
    assert low == pytest.approx(-1.0 - 0.24)
    assert high == pytest.approx(-1.0 + 0.24)
