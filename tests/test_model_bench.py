"""Model bench's reading of the transistor column."""

import pytest

from tetgate import model_bench
from tetgate.model_bench import BenchError

COLUMN = {"access_ns": 8.0, "clk_to_rwl_ns": 2.0, "done_ns": 14.0, "latch_setup_ns": 2.0, "clk_to_q_ns": 16.0,
          "replica_discharge_ns": 6.0}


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


DECK = """* a deck
.include circuits/tetgate_tile.sp
.control
let half = @vdd[dc] / 2
echo "access_ns = 1"
.endc
.end
"""


def test_column_deck_measures_the_replica_inside_the_control_block():
    text = model_bench.column_deck(DECK, 0.3666)
    lines = text.splitlines()
    assert ".include circuits/tetgate_tile.sp" not in lines
    trip = lines.index("meas tran t_rrbl_trip when v(xreplica.rrbl)=0.3666 fall=1 from=60.00n")
    assert lines.index("let half = @vdd[dc] / 2") < lines.index(
        "meas tran t_rrwl_half when v(rrwl)=$&half rise=1 from=60.00n") < trip < lines.index(".endc")
    assert "let replica_discharge_ns = (t_rrbl_trip - t_rrwl_half) * 1e9" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("deck", [DECK.replace(".endc\n", ""), DECK.replace("let half", "let middle"),
                                  DECK + ".control\n.endc\n"])
def test_column_deck_refuses_a_deck_it_cannot_extend(deck):
    with pytest.raises(BenchError):
        model_bench.column_deck(deck, 0.3666)


def test_cell_deck_finds_each_level_before_it_sweeps_without_the_stand_in():
    deck = model_bench.CELL_DECK.read_text()
    control = deck.split(".control\n", 1)[1]
    first_sweep = control.index("\ndc ")
    standin_out = control.index("alterparam standin=0\nalterparam qstart=1\nreset\n")
    assert standin_out < first_sweep
    for name in model_bench.LEVELS:
        level = name.replace("vssl_", "level_")
        assert control.count(f"print {name}") == 1
        assert control.index(f"let {level} = ") < standin_out
        assert control.count(f"alter vvssl dc = const.{level}") == 1
        assert control.index(f"alter vvssl dc = const.{level}") > standin_out
    # the bias block and the array's stand-in are in the circuit only while standin is 1
    guarded = deck.split(".if (standin == 1)\n", 1)[1].split(".endif\n", 1)[0]
    assert "tetgate_vssl_bias" in guarded and "tetgate_vssl_load" in guarded
    outside = deck.replace(guarded, "")
    assert "tetgate_vssl_bias" not in outside and "tetgate_vssl_load" not in outside
