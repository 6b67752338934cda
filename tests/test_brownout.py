"""Tests of the brown-out figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import brownout  # noqa: E402
import ortherm_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2
VDDIO = 3.3
STEP = 0.1e-6
STOP = 300e-6
US = 1e-6


def pwl(points, time):
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    values = []
    for now in time:
        if now <= points[0][0]:
            values.append(points[0][1])
            continue
        for (left, low), (right, high) in zip(points, points[1:]):
            if left <= now <= right:
                values.append(low + (high - low) * (now - left) / (right - left))
                break
        else:
            values.append(points[-1][1])
    return values


def trace(vdd_points, vddio_points, disable_points):
    """A made-up run: DISABLE is given as a share of VDDIO."""
    count = int(round(STOP / STEP)) + 1
    time = [index * STEP for index in range(count)]
    vddio = pwl(vddio_points, time)
    share = pwl(disable_points, time)
    return {"x": time, "vdd": pwl(vdd_points, time), "vddio": vddio,
            "disable": [level * supply for level, supply in zip(share, vddio)]}


def dip(start, level, nominal, edge=2 * STEP, hold=30 * US):
    return [(0, nominal), (start, nominal), (start + edge, level),
            (start + edge + hold, level), (start + 2 * edge + hold, nominal)]


def down(start, level, nominal, edge=2 * STEP, hold=30 * US):
    """When a dip passes 99 % of nominal on its way down and back up."""
    share = (nominal - 0.99 * nominal) / (nominal - level)
    return start + share * edge, start + 2 * edge + hold - share * edge


def released_until(*spans):
    """DISABLE as a share of VDDIO, asserted inside each (rise, fall) span.

    Each edge takes two samples, so it passes half of VDDIO exactly at the
    time given, with no error from the interpolation between samples.
    """
    points = [(0, 0.0)]
    for rise, fall in spans:
        points += [(rise - STEP, 0.0), (rise + STEP, 1.0), (fall - STEP, 1.0), (fall + STEP, 0.0)]
    return points


def figures(run, hot=False):
    return brownout.brownout_figures(run, VDD, VDDIO, hot)


# assertion time

def test_one_vdd_dip_gives_its_delay():
    print("one VDD dip at 10 us, DISABLE asserted at 12.5 us, released 60 us after recovery")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], released_until((12.5 * US, 100 * US)))
    worst, unfiltered = figures(run)
    assert worst == pytest.approx(12.5 * US - down(10 * US, 0.5, VDD)[0], abs=1e-12)
    assert unfiltered == 0


def test_delay_is_timed_from_the_fall_not_the_rise():
    print("a fall that never asserts takes the whole time down")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], released_until((45 * US, 100 * US)))
    worst, unfiltered = figures(run)
    start, end = down(10 * US, 0.5, VDD)
    assert worst == pytest.approx(end - start, abs=1e-12)
    assert worst > 30 * US
    assert unfiltered == 0


def test_worst_fall_wins_in_either_order():
    for first, second in ((1 * US, 3 * US), (3 * US, 1 * US)):
        print(f"two VDD dips asserted after {first / US:g} and {second / US:g} us")
        vdd = dip(10 * US, 0.5, VDD) + dip(150 * US, 0.5, VDD)[1:]
        run = trace(vdd, [(0, VDDIO)], released_until((10 * US + first, 100 * US),
                                                       (150 * US + second, 240 * US)))
        worst, _ = figures(run)
        assert worst == pytest.approx(3 * US - (down(10 * US, 0.5, VDD)[0] - 10 * US), abs=1e-12)


def test_vddio_below_one_volt_is_not_judged():
    print("VDDIO falls to 0 V in 10 us while DISABLE stays low")
    run = trace([(0, VDD)], dip(10 * US, 0.0, VDDIO, edge=10 * US), released_until((70 * US, 120 * US)))
    worst, unfiltered = figures(run)
    # from 99 % of 3.3 V down to 1.0 V at 3.3 V per 10 us
    assert worst == pytest.approx(10 * US * (0.99 * 3.3 - 1.0) / 3.3, abs=1e-12)
    # rising through 1.0 V with DISABLE low is a release while VDDIO is down
    assert unfiltered == 1


def test_already_asserted_counts_zero():
    print("hot die, DISABLE asserted throughout")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], [(0, 1.0)])
    assert figures(run, hot=True) == (0.0, 0)


# releases

def test_release_soon_after_recovery_counts():
    print("release 5 us after VDD is back up")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], released_until((11 * US, 45 * US)))
    worst, unfiltered = figures(run)
    assert worst == pytest.approx(11 * US - down(10 * US, 0.5, VDD)[0], abs=1e-12)
    assert unfiltered == 1


def test_release_after_the_shortest_time_does_not_count():
    for gap, counted in ((19 * US, 1), (21 * US, 0)):
        print(f"release {gap / US:g} us after VDD is back up")
        back = down(10 * US, 0.5, VDD)[1]
        run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], released_until((11 * US, back + gap)))
        assert figures(run)[1] == counted


def test_release_is_timed_from_the_latest_recovery():
    print("two VDD dips, release 5 us after the second one is back up")
    vdd = dip(10 * US, 0.5, VDD) + dip(150 * US, 0.5, VDD)[1:]
    back = down(150 * US, 0.5, VDD)[1]
    run = trace(vdd, [(0, VDDIO)], released_until((11 * US, 100 * US), (151 * US, back + 5 * US)))
    assert figures(run)[1] == 1


def test_release_while_down_counts():
    print("asserted at 12 us, released at 20 us with VDD still down and again 10 us after it is up")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)],
                released_until((12 * US, 20 * US), (25 * US, 50 * US)))
    assert figures(run)[1] == 2


def test_any_release_counts_on_the_hot_die():
    print("hot die released 100 us after the dip, then asserted again")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], [(0, 1.0), (140 * US, 1.0), (140.2 * US, 0.0),
                                                      (150 * US, 0.0), (150.2 * US, 1.0)])
    assert figures(run, hot=True)[1] == 1


# invalid runs

def test_disable_not_released_before_a_fall_fails():
    print("cold die still asserted when VDD falls")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], [(0, 1.0)])
    with pytest.raises(measure.MeasureError, match="not released"):
        figures(run)


def test_no_fall_fails():
    print("supplies never fall")
    run = trace([(0, VDD)], [(0, VDDIO)], [(0, 0.0)])
    with pytest.raises(measure.MeasureError, match="no supply falls"):
        figures(run)


def test_supply_still_down_at_the_end_fails():
    print("VDD falls and never comes back")
    run = trace([(0, VDD), (10 * US, VDD), (10.01 * US, 0.5)], [(0, VDDIO)], released_until((12 * US, 300 * US)))
    with pytest.raises(measure.MeasureError, match="still down"):
        figures(run)


def test_missing_file_fails(tmp_path, monkeypatch):
    print("run folder without brownout.dat")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert brownout.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    print("brownout.dat with a word in it")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    (tmp_path / "brownout.dat").write_text("0 1.2 0 3.3 0 0\n1e-7 1.2 1e-7 oops 1e-7 0\n")
    assert brownout.main([str(tmp_path)]) == 1
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(str(tmp_path / "brownout.dat"), ["vdd", "vddio", "disable"])


def test_truncated_file_fails():
    print("one-column file read as three columns")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(os.path.join(CASES, "truncated.dat"), ["vdd", "vddio", "disable"])


def test_missing_corner_fails(tmp_path, monkeypatch):
    print("no corner supply in the environment")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert brownout.main([str(tmp_path)]) == 2


def test_whole_run_prints_both_figures(tmp_path, monkeypatch, capsys):
    print("write a run, read it back through main")
    run = trace(dip(10 * US, 0.5, VDD), [(0, VDDIO)], released_until((12.5 * US, 100 * US)))
    with open(tmp_path / "brownout.dat", "w") as handle:
        for index, now in enumerate(run["x"]):
            handle.write(f"{now:.8e} {run['vdd'][index]:.8e} {now:.8e} {run['vddio'][index]:.8e} "
                         f"{now:.8e} {run['disable'][index]:.8e}\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert brownout.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(printed["assert_us"]) == pytest.approx(12.5 - down(10 * US, 0.5, VDD)[0] / US, abs=1e-5)
    assert printed["unfiltered_releases"] == "0"
