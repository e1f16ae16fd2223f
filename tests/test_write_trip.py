"""Tests of the write trip measurement."""

import pytest

from tetgate import write_trip
from tetgate.curves import CurveError

VDD = 0.72


def sweep(trip, start_high=True, points=721):
    """WBL swept from VDD to 0; the pulled node falls to 0 below trip."""
    bitline = [VDD * (points - 1 - index) / (points - 1) for index in range(points)]
    pulled, opposite = [], []
    for level in bitline:
        flipped = level <= trip or not start_high
        pulled.append(0.0 if flipped else VDD)
        opposite.append(VDD if flipped else 0.0)
    return bitline, pulled, opposite


def write_files(folder, side, bitline, q, qb):
    for name, values in (("q", q), ("qb", qb)):
        lines = [f" {x:.8e}  {y:.8e} " for x, y in zip(bitline, values)]
        (folder / f"{side}_{name}.txt").write_text("\n".join(lines) + "\n")


def test_trip_point_is_the_first_flipped_level():
    assert write_trip.trip_point(*sweep(0.150)) == pytest.approx(0.150, abs=0.0011)
    assert write_trip.trip_point(*sweep(0.075)) == pytest.approx(0.075, abs=0.0011)


def test_cell_that_never_flips_gives_zero():
    assert write_trip.trip_point(*sweep(-1.0)) == 0.0


def test_start_in_the_wrong_state_gives_zero():
    # the cell has flipped before the sweep, which once read as the supply
    assert write_trip.trip_point(*sweep(0.150, start_high=False)) == 0.0


def test_swapped_nodes_give_zero():
    bitline, pulled, opposite = sweep(0.150)
    assert write_trip.trip_point(bitline, opposite, pulled) == 0.0


def test_garbled_sweeps_fail():
    bitline, pulled, opposite = sweep(0.150)
    with pytest.raises(CurveError):
        write_trip.trip_point(bitline[:-1], pulled, opposite)
    with pytest.raises(CurveError):
        write_trip.trip_point(list(reversed(bitline)), pulled, opposite)
    with pytest.raises(CurveError):
        write_trip.trip_point(bitline[:2], pulled[:2], opposite[:2])


def test_sides_read_their_own_nodes(tmp_path):
    # WBL pulls Q down and WBLB pulls QB down
    bitline, pulled, opposite = sweep(0.120)
    write_files(tmp_path, "wbl", bitline, pulled, opposite)
    bitline, pulled, opposite = sweep(0.090)
    write_files(tmp_path, "wblb", bitline, opposite, pulled)
    assert write_trip.trip_from_files(tmp_path, "wbl") == pytest.approx(0.120, abs=0.0011)
    assert write_trip.trip_from_files(tmp_path, "wblb") == pytest.approx(0.090, abs=0.0011)


@pytest.mark.parametrize("first, second", [(0.120, 0.090), (0.090, 0.120)])
def test_command_prints_the_worse_side(tmp_path, monkeypatch, capsys, first, second):
    for side, trip in (("wbl", first), ("wblb", second)):
        bitline, pulled, opposite = sweep(trip)
        q, qb = (pulled, opposite) if side == "wbl" else (opposite, pulled)
        write_files(tmp_path, side, bitline, q, qb)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main(["write_trip", "wbl", "wblb"]) == 0
    printed = capsys.readouterr().out
    assert "wtp_mv = 90.000" in printed


def test_command_reports_a_planted_wrong_start_as_zero(tmp_path, monkeypatch, capsys):
    write_files(tmp_path, "wbl", *sweep(0.150, start_high=False))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main(["write_trip", "wbl"]) == 0
    assert "wtp_mv = 0.000" in capsys.readouterr().out


def test_missing_or_mismatched_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_trip.main(["write_trip", "wbl"]) == 1
    bitline, pulled, opposite = sweep(0.150)
    write_files(tmp_path, "wbl", bitline, pulled, opposite)
    (tmp_path / "wbl_qb.txt").write_text("\n".join(f"{x + 0.01} {y}" for x, y in zip(bitline, opposite)))
    with pytest.raises(CurveError):
        write_trip.trip_from_files(tmp_path, "wbl")
    (tmp_path / "wbl_qb.txt").write_text("0.72 abc\n0.71 0.0\n0.70 0.0\n")
    assert write_trip.main(["write_trip", "wbl"]) == 1
    with pytest.raises(CurveError):
        write_trip.trip_from_files(tmp_path, "nokit")
