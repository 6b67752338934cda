"""Tests of the tie-distance and wide-metal checks"""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def rules_hit(path):
    _, found = rules.check(path)
    return sorted({rule for rule, _ in found})


def tie_case(tmp_path, far_edge):
    """A 1 um tie at the origin and an N+ area from 10 um to far_edge."""
    return write_gds(tmp_path / "tie.gds", [
        (1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1),
        (1, 0, 10, 0, far_edge, 1),
    ])


# tie distance
def test_nplus_just_within_20_um_of_tie(tmp_path):
    print("N+ edge 20.00 um from the tie")
    assert rules_hit(tie_case(tmp_path, 21.0)) == []


def test_nplus_just_beyond_20_um_of_tie(tmp_path):
    print("N+ edge 20.01 um from the tie")
    assert rules_hit(tie_case(tmp_path, 21.01)) == ["LU.b"]


def test_tie_on_the_far_side(tmp_path):
    print("tie to the right of the N+ area, 20.00 and 20.01 um")
    met = write_gds(tmp_path / "right_met.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 20.0, 0, 21.0, 1), (14, 0, 19.9, -0.1, 21.1, 1.1)])
    broken = write_gds(tmp_path / "right_broken.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 20.01, 0, 21.01, 1), (14, 0, 19.91, -0.1, 21.11, 1.1)])
    assert rules_hit(met) == []
    assert rules_hit(broken) == ["LU.b"]


def test_nplus_with_no_tie(tmp_path):
    print("N+ area and no tie at all")
    assert rules_hit(write_gds(tmp_path / "none.gds", [(1, 0, 0, 0, 2, 2)])) == ["LU.b"]


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path):
    print("N+ inside an n-well, far from any tie")
    gds = write_gds(tmp_path / "well.gds", [(31, 0, -1, -1, 50, 3), (1, 0, 0, 0, 40, 2)])
    assert rules_hit(gds) == []


# wide metal
def lines(tmp_path, layer, width, gap, run, below=True):
    """A wide line and a 0.2 um neighbour gap away, above or below it, facing over run."""
    wide = (0, 0, run, width)
    if below:
        neighbour = (0, -gap - 0.2, run, -gap)
    else:
        neighbour = (0, width + gap, run, width + gap + 0.2)
    return write_gds(tmp_path / "metal.gds", [(layer, 0, *wide), (layer, 0, *neighbour)])


M1_022 = "Metal1 0.22 um beside a line wider than 0.3 um, run above 1.0 um"
M2_024 = "Metal2 0.24 um beside a line wider than 0.39 um, run above 1.0 um"
M3_060 = "Metal3 0.6 um beside a line wider than 10.0 um, run above 10.0 um"
TM2 = "TopMetal2 5.0 um beside a line wider than 5.0 um, run above 50.0 um"


@pytest.mark.parametrize("below", [True, False])
def test_metal1_beside_wide_line(tmp_path, below):
    print(f"Metal1, neighbour {'below' if below else 'above'} a 0.31 um line")
    assert rules_hit(lines(tmp_path, 8, 0.31, 0.22, 1.01, below)) == []
    assert rules_hit(lines(tmp_path, 8, 0.31, 0.21, 1.01, below)) == [M1_022]


def test_metal1_rule_needs_a_wide_line_and_a_long_run(tmp_path):
    print("Metal1 at 0.21 um beside a 0.30 um line, and over a 1.00 um run")
    assert rules_hit(lines(tmp_path, 8, 0.30, 0.21, 5.0)) == []
    assert rules_hit(lines(tmp_path, 8, 0.31, 0.21, 1.0)) == []


def test_metal2_beside_wide_line(tmp_path):
    print("Metal2 beside a 0.40 um line, 0.24 and 0.23 um")
    assert rules_hit(lines(tmp_path, 10, 0.40, 0.24, 2.0)) == []
    assert rules_hit(lines(tmp_path, 10, 0.40, 0.23, 2.0)) == [M2_024]
    assert rules_hit(lines(tmp_path, 10, 0.39, 0.23, 2.0)) == []


def test_metal3_beside_very_wide_line(tmp_path):
    print("Metal3 beside a 10.01 um line over 10.01 um, 0.60 and 0.59 um")
    assert rules_hit(lines(tmp_path, 30, 10.01, 0.60, 10.01)) == []
    assert rules_hit(lines(tmp_path, 30, 10.01, 0.59, 10.01)) == [M3_060]
    assert rules_hit(lines(tmp_path, 30, 10.01, 0.59, 10.0)) == []


def test_topmetal2_beside_wide_line(tmp_path):
    print("TopMetal2 beside a 5.01 um line over 50.01 um, 5.00 and 4.99 um")
    assert rules_hit(lines(tmp_path, 134, 5.01, 5.0, 50.01)) == []
    assert rules_hit(lines(tmp_path, 134, 5.01, 4.99, 50.01)) == [TM2]


# unreadable input
def test_missing_gds_fails(tmp_path, capsys):
    print("missing GDS")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    assert rules.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_no_file_given_fails():
    assert rules.main([]) != 0


def test_clean_case_passes(tmp_path, capsys):
    print("a tied N+ area and well-spaced metal")
    gds = write_gds(tmp_path / "clean.gds", [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1), (1, 0, 3, 0, 5, 1),
                                             (8, 0, 0, 3, 5, 3.5), (8, 0, 0, 3.72, 5, 3.92)])
    assert rules.main([gds]) == 0
    output = capsys.readouterr().out
    assert "PASS case: 0 violations" in output
    assert "LU.b" not in output
