"""Tests of the macro's port figures."""

import pytest

from tetgate import macro
from tetgate.macro import MacroError

ROWS = """
[[spec]]
name = "clk_to_q"
max = 20.0
unit = "ns"

[[spec]]
name = "clk_to_q_min"
min = 2.5
unit = "ns"
"""


def write(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


def test_rows_give_their_bounds(tmp_path):
    path = write(tmp_path, ROWS)
    assert macro.spec_limit(path, "clk_to_q", "max") == 20.0
    assert macro.spec_limit(path, "clk_to_q_min", "min") == 2.5


def test_bound_is_not_taken_from_the_other_side(tmp_path):
    path = write(tmp_path, ROWS)
    with pytest.raises(MacroError, match="no numeric min"):
        macro.spec_limit(path, "clk_to_q", "min")


def test_missing_file(tmp_path):
    with pytest.raises(MacroError, match="missing"):
        macro.spec_limit(tmp_path / "none.toml", "clk_to_q", "max")


def test_missing_row(tmp_path):
    path = write(tmp_path, ROWS.replace('"clk_to_q_min"', '"other"'))
    with pytest.raises(MacroError, match="0 \\[\\[spec\\]\\] rows named clk_to_q_min"):
        macro.spec_limit(path, "clk_to_q_min", "min")


def test_duplicate_row(tmp_path):
    path = write(tmp_path, ROWS + ROWS)
    with pytest.raises(MacroError, match="2 \\[\\[spec\\]\\] rows"):
        macro.spec_limit(path, "clk_to_q", "max")


def test_garbled_file_and_values(tmp_path):
    with pytest.raises(MacroError):
        macro.spec_limit(write(tmp_path, ROWS + "[[spec]\n"), "clk_to_q", "max")
    with pytest.raises(MacroError, match="no numeric"):
        macro.spec_limit(write(tmp_path, ROWS.replace("20.0", '"20"')), "clk_to_q", "max")
    with pytest.raises(MacroError, match="no numeric"):
        macro.spec_limit(write(tmp_path, ROWS.replace("20.0", "true")), "clk_to_q", "max")
    with pytest.raises(MacroError, match="not ns"):
        macro.spec_limit(write(tmp_path, ROWS.replace('unit = "ns"', 'unit = "ps"', 1)), "clk_to_q", "max")


def test_window_must_fit_the_cycle():
    macro.check(2.5, 20.0, 40.0)
    macro.check(5.0, 5.0, 40.0)
    for low, high in ((20.0, 2.5), (0.0, 20.0), (2.5, 40.0), (2.5, 45.0)):
        with pytest.raises(MacroError):
            macro.check(low, high, 40.0)


def test_project_figures():
    assert macro.ACCESS_MAX_NS == 15.0
    assert macro.CLK_TO_Q_MIN_NS == 2.5
    assert macro.CLK_TO_Q_MAX_NS == 20.0
    assert macro.CLK_HIGH_NS * 2 == macro.CYCLE_NS
    assert (macro.WORDS, macro.BITS) == (16, 16)
