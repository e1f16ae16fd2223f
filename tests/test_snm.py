"""Tests of the static noise margin measurement."""

import pytest

from tetgate import snm
from tetgate.curves import CurveError, read_wrdata

VDD = 0.8


def step_inverter(trip, points=1601, width=0.001):
    """Sampled inverter with a sharp linear transition at trip."""
    inputs = [VDD * index / (points - 1) for index in range(points)]
    outputs = []
    for x in inputs:
        if x <= trip - width / 2:
            outputs.append(VDD)
        elif x >= trip + width / 2:
            outputs.append(0.0)
        else:
            outputs.append(VDD * (trip + width / 2 - x) / width)
    return inputs, outputs


def linear_inverter(gain, points=801):
    """Inverter of small gain through (VDD/2, VDD/2), so the latch is monostable."""
    inputs = [VDD * index / (points - 1) for index in range(points)]
    return inputs, [VDD / 2 - gain * (x - VDD / 2) for x in inputs]


def test_symmetric_steps_give_half_supply():
    q, qb_of_q = step_inverter(VDD / 2)
    qb, q_of_qb = step_inverter(VDD / 2)
    assert snm.snm(q, qb_of_q, qb, q_of_qb) == pytest.approx(VDD / 2, abs=0.003)


def test_unequal_lobes_in_both_orders():
    # Trips at 0.3 V and 0.4 V leave lobes of 0.3 V and 0.4 V.
    low = step_inverter(0.3)
    high = step_inverter(0.4)
    lobes = snm.butterfly_lobes(*low, *high)
    assert lobes == pytest.approx((0.3, 0.4), abs=0.003)
    assert snm.snm(*low, *high) == pytest.approx(0.3, abs=0.003)
    swapped = snm.butterfly_lobes(*high, *low)
    assert swapped == pytest.approx((0.4, 0.3), abs=0.003)
    assert snm.snm(*high, *low) == pytest.approx(0.3, abs=0.003)


def test_monostable_latch_has_no_margin():
    curve = linear_inverter(0.5)
    assert snm.snm(*curve, *curve) <= 0.001


def test_curves_that_do_not_overlap_fail():
    with pytest.raises(CurveError):
        snm.snm([0.0, 0.1, 0.2], [0.8, 0.8, 0.8], [0.0, 0.1, 0.2], [5.0, 5.0, 5.0])


def test_too_few_points_fail():
    with pytest.raises(CurveError):
        snm.snm([0.0, 0.8], [0.8, 0.0], [0.0, 0.8], [0.8, 0.0])


def write_curve(path, xs, ys):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(xs, ys)))


def test_files_give_worst_state(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path / "wide_qb.txt", *step_inverter(0.4))
    write_curve(tmp_path / "wide_q.txt", *step_inverter(0.4))
    write_curve(tmp_path / "narrow_qb.txt", *step_inverter(0.3))
    write_curve(tmp_path / "narrow_q.txt", *step_inverter(0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["snm", "wide", "narrow"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["snm_wide_mv"]) == pytest.approx(400, abs=3)
    assert float(lines["snm_narrow_mv"]) == pytest.approx(300, abs=3)
    assert float(lines["snm_mv"]) == pytest.approx(300, abs=3)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path / "hold_qb.txt", *step_inverter(0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["snm", "hold"]) == 1
    captured = capsys.readouterr()
    assert "hold_q.txt: missing" in captured.err
    assert "snm_mv" not in captured.out


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 0.0 0.8\n 0.1 nan-ish\n 0.2 0.0\n")
    with pytest.raises(CurveError, match="not a number"):
        read_wrdata(path)


def test_single_column_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 0.0 0.8\n 0.1\n 0.2 0.0\n")
    with pytest.raises(CurveError, match="two columns"):
        read_wrdata(path)
