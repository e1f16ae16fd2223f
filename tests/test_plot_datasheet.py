# Datasheet plot parsing
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_datasheet  # noqa: E402
from plot_datasheet import DatasheetError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SWEEP = (HEADER +
         "read_access,slow vdd=0.72,8.054,ns,schematic\n"
         "read_access,slow vdd=0.8,5.0173,ns,schematic\n"
         "standby_leakage,fast temp=27.0,61.5,pA,schematic\n"
         'hold_snm,"fast_slow vdd=0.72, 3sigma of 100 samples",126.29,mV,schematic\n'
         'hold_snm,"fast_slow vdd=0.72, 3sigma of 100 samples",167.90,mV,schematic\n')


def run_folder(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def test_sweep_points_are_read_by_corner_and_setting(tmp_path):
    records = plot_datasheet.read_values(run_folder(tmp_path, SWEEP))
    assert plot_datasheet.point(records, "read_access", "slow", vdd=0.80) == pytest.approx(5.0173)
    assert plot_datasheet.point(records, "read_access", "slow", vdd=0.72) == pytest.approx(8.054)
    assert plot_datasheet.point(records, "standby_leakage", "fast", temp=27) == pytest.approx(61.5)


def test_margin_is_the_lower_of_the_3sigma_pair(tmp_path):
    records = plot_datasheet.read_values(run_folder(tmp_path, SWEEP))
    assert plot_datasheet.lower_3sigma(records, "hold_snm", "fast_slow", vdd=0.72) == pytest.approx(126.29)


def test_where_is_split_into_corner_settings_and_statistic():
    assert plot_datasheet.parse_where("slow_fast vdd=0.72, 3sigma of 100 samples") == \
        ("slow_fast", {"vdd": 0.72}, "3sigma of 100 samples")
    assert plot_datasheet.parse_where("fast temp=85.0") == ("fast", {"temp": 85.0}, None)
    assert plot_datasheet.parse_where("slow sample 64") == ("slow", {}, "sample 64")
    assert plot_datasheet.parse_where("slow_fast vdd=0.72 sample 3") == \
        ("slow_fast", {"vdd": 0.72}, "sample 3")
    for garbled in ("slow sample", "slow sample x", "slow sample 1 sample 2",
                    "slow sample 1, 3sigma of 100 samples"):
        with pytest.raises(plot_datasheet.DatasheetError):
            plot_datasheet.parse_where(garbled)


def test_missing_point_fails(tmp_path):
    records = plot_datasheet.read_values(run_folder(tmp_path, SWEEP))
    with pytest.raises(DatasheetError, match="no figure at slow vdd=0.88"):
        plot_datasheet.point(records, "read_access", "slow", vdd=0.88)


def test_missing_row_fails(tmp_path):
    records = plot_datasheet.read_values(run_folder(tmp_path, SWEEP))
    with pytest.raises(DatasheetError, match="read_snm"):
        plot_datasheet.lower_3sigma(records, "read_snm", "fast_slow", vdd=0.72)


def test_half_a_3sigma_pair_fails(tmp_path):
    text = HEADER + 'write_trip,"slow vdd=0.72, 3sigma of 100 samples",83.6,mV,schematic\n'
    records = plot_datasheet.read_values(run_folder(tmp_path, text))
    with pytest.raises(DatasheetError, match="1 3sigma figures"):
        plot_datasheet.lower_3sigma(records, "write_trip", "slow", vdd=0.72)


@pytest.mark.parametrize("value", ["8.05x", "", "nan", "inf"])
def test_garbled_value_fails(tmp_path, value):
    text = HEADER + f"read_access,slow vdd=0.72,{value},ns,schematic\n"
    with pytest.raises(DatasheetError, match="values.csv:2"):
        plot_datasheet.read_values(run_folder(tmp_path, text))


def test_garbled_where_fails(tmp_path):
    text = HEADER + "read_access,slow vdd=0.7q,8.054,ns,schematic\n"
    with pytest.raises(DatasheetError, match="0.7q"):
        plot_datasheet.read_values(run_folder(tmp_path, text))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        plot_datasheet.read_values(tmp_path)


def test_figure_printed_once_in_a_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_q                 =  1.341959e-07\nq_access_ns = 9.2199\naccess_ns = 8.054\n")
    assert plot_datasheet.printed(log, "q_access_ns") == pytest.approx(9.2199)
    assert plot_datasheet.printed(log, "access_ns") == pytest.approx(8.054)


def test_figure_missing_or_garbled_in_a_run_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 8.0x\n")
    with pytest.raises(DatasheetError, match="prints q_access_ns 0 times"):
        plot_datasheet.printed(log, "q_access_ns")
    with pytest.raises(DatasheetError, match="cannot read"):
        plot_datasheet.printed(log, "access_ns")


def test_run_logs_are_keyed_like_values(tmp_path):
    for name in ("slow_vdd_0.72", "slow_fast_vdd_0.8", "fast_temp_27.0"):
        (tmp_path / "spec" / "read_access" / name).mkdir(parents=True)
    logs = plot_datasheet.run_logs(tmp_path, "read_access")
    assert ("slow", (("vdd", 0.72),)) in logs
    assert ("slow_fast", (("vdd", 0.8),)) in logs
    assert ("fast", (("temp", 27.0),)) in logs


def test_script_exits_non_zero_on_a_missing_row(tmp_path, capsys):
    run = run_folder(tmp_path, SWEEP)
    assert plot_datasheet.main(["--margins", str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_script_exits_non_zero_on_a_missing_run_folder(tmp_path, capsys):
    assert plot_datasheet.main(["--access", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    assert "values.csv is missing" in capsys.readouterr().err


def test_model_bounds_are_split_by_direction():
    lowest = [(0.60, "found"), (0.51, "at most"), (0.77, "above"), (0.62, "found"), (0.77, "above"),
              (0.51, "at most"), (0.65, "found")]
    found, at_most, above = plot_datasheet.split_bounds(lowest)
    assert found == [(256, 0.60), (16384, 0.62), (1048576, 0.65)]
    assert at_most == [(1024, 0.51), (262144, 0.51)]
    assert above == [(4096, 0.77), (65536, 0.77)]
    with pytest.raises(DatasheetError, match="unknown bound"):
        plot_datasheet.split_bounds([(0.60, "near")])
