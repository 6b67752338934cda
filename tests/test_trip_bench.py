"""Tests of the trip bench's sweeps and decks"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import trim_search as trim  # noqa: E402
import trip_bench  # noqa: E402


def test_rising_sweep_starts_cold_and_ends_above_the_setting():
    assert trip_bench.rising(80) == ("trip80_up", -40, 125, 0.25, False)
    assert trip_bench.rising(120)[2] == 165


def test_falling_sweep_stops_twenty_degrees_below_the_trip():
    name, start, stop, step, hot = trip_bench.falling(100, 100.125)
    assert (name, start, step, hot) == ("trip100_down", 145, -0.25, True)
    assert stop == pytest.approx(80.0)


def test_falling_sweep_follows_a_trip_far_from_its_setting():
    assert trip_bench.falling(60, 28.125)[2] == pytest.approx(8.0)
    assert trip_bench.falling(120, 158.375)[2] == pytest.approx(138.25)


def test_falling_sweep_stop_lies_on_the_grid():
    start, stop = trip_bench.falling(80, 79.9)[1:3]
    assert (start - stop) / 0.25 == pytest.approx(round((start - stop) / 0.25))
    assert stop <= 79.9 - 20


def test_falling_deck_starts_from_the_hot_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = trim.deck_text("t", 1.2, 3.3, 100, 0, 145, 80, -0.25, "out.dat", start_hot=True)
    control = text[text.index(".control"):]
    assert control.index("alterparam start_hot=1") < control.index("reset") < control.index("dc temp 145 80 -0.25")
    assert ".param trip1=1 trip0=0" in text


def test_rising_deck_keeps_the_cold_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = trim.deck_text("t", 1.2, 3.3, 60, 0, -40, 105, 0.25, "out.dat")
    assert "start_hot" not in text
    assert "dc temp -40 105 0.25" in text


def test_parallel_runs_keep_the_order_of_their_jobs():
    assert trim.run_parallel(lambda job: job * 2, [3, 1, 2]) == [6, 2, 4]


def test_parallel_runs_report_every_failure():
    def fail_odd(job):
        if job % 2:
            raise trim.MeasureError(f"sweep {job} failed")
        return job

    with pytest.raises(trim.MeasureError) as caught:
        trim.run_parallel(fail_odd, [1, 2, 3])
    assert "sweep 1 failed" in str(caught.value) and "sweep 3 failed" in str(caught.value)
