"""Figures that the README's tables read from an ngspice log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402


def test_figures_with_and_without_spaces_round_equals(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vddz_header_na = 8.46766\n"
                   "rgnd_footer_na=5.02059\n"
                   "rgnd_footer         =  5.020587e-09 from=  9.5e-04 to=  1.0e-03\n")
    figures = results_table.printed(log)
    assert figures == {"vddz_header_na": pytest.approx(8.46766),
                       "rgnd_footer_na": pytest.approx(5.02059)}


def test_garbled_number_is_not_a_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tile_na = 3.1x2\nblocks_na = nope\n")
    assert results_table.printed(log) == {}


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        results_table.printed(tmp_path / "run.log")


def test_source_of_command_benches():
    tiled = {"read_access"}
    assert results_table.source_text({"figure": "model.vmin_256b_v"}, "schematic", tiled) == "model"
    assert results_table.source_text({"figure": "model.access_error_pct"}, "schematic", tiled) == \
        "model against the extracted tile"
    assert results_table.source_text({"figure": "bist.failures"}, "schematic", tiled) == "RTL in Icarus"
    assert results_table.source_text({"figure": "bist_flow.hold_slack_ns"}, "schematic", tiled) == \
        "routed netlist, kit Liberty"
    assert results_table.source_text({"figure": "read_access.access_ns"}, "schematic", tiled) == \
        "schematic, extracted tile"
    assert results_table.source_text({"figure": "hold_snm.snm_mv"}, "schematic", tiled) == "schematic"


def test_where_of_command_benches():
    assert results_table.where_text({"figure": "bist.failures"}, "typical") == "no corner (logic)"
    assert results_table.where_text({"figure": "bist_flow.route_violations"}, "typical") == "one route"
    assert results_table.where_text({"figure": "bist_flow.setup_slack_ns"}, "typical") == \
        "worse of kit slow and fast Liberty, 5% derate"
    assert results_table.where_text({"figure": "read_access.access_ns"}, "slow") == "slow"


def test_pending_table_with_and_without_rows(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    pending = tmp_path / "signoff" / "pending"
    pending.write_text("# header\n")
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    assert results_table.pending_table().startswith("Nothing is pending")
    pending.write_text("# header\ntetgate:spec:read_access 8.1 ns at slow\n")
    assert results_table.pending_table().splitlines()[2] == \
        "| tetgate:spec:read_access | 8.1 ns at slow |"
