"""Model bench's reading of the transistor column."""

import pytest

from tetgate import model_bench
from tetgate.model_bench import BenchError

COLUMN = {"access_ns": 8.0, "clk_to_rwl_ns": 2.0, "done_ns": 14.0, "latch_setup_ns": 2.0, "clk_to_q_ns": 16.0}


def test_done_ratios():
    # DONE 12 ns and the setup 2 ns after RWL, over an 8 ns access
    assert model_bench.done_ratios(COLUMN) == (pytest.approx(1.5), pytest.approx(0.25))


@pytest.mark.parametrize("change", [{"done_ns": 3.0}, {"latch_setup_ns": 13.0}, {"latch_setup_ns": -1.0},
                                    {"access_ns": 0.0}])
def test_done_ratios_refuse_swapped_or_garbled_edges(change):
    with pytest.raises(BenchError):
        model_bench.done_ratios(dict(COLUMN, **change))


def test_column_figures_must_all_be_there(tmp_path):
    figures = dict(COLUMN)
    assert model_bench.need(figures, model_bench.COLUMN_FIGURES, tmp_path) == list(COLUMN.values())
    del figures["latch_setup_ns"]
    with pytest.raises(BenchError, match="latch_setup_ns"):
        model_bench.need(figures, model_bench.COLUMN_FIGURES, tmp_path)
    with pytest.raises(BenchError):
        model_bench.need(dict(COLUMN, done_ns=float("nan")), model_bench.COLUMN_FIGURES, tmp_path)
