"""Run counts of the sign-off's runs."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_counts  # noqa: E402

RUSAGE = "Total iterations = {total}\n\nTransient iterations = {total}\n\nTransient timepoints = {points}\n"


def make_run(folder, points, total, deck="tran 0.1n 10n\n", start=1000.0, seconds=60.0):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* bench\n" + deck)
    log = folder / "run.log"
    log.write_text("Note: start\n" + (RUSAGE.format(total=total, points=points) if points else "") + "x = 1\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_counts_add_up_over_the_runs_of_a_bench(tmp_path):
    make_run(tmp_path / "spec/pattern/typical", 3000, 12000, seconds=120.0)
    make_run(tmp_path / "spec/pattern/slow", 5000, 20000, seconds=300.0)
    make_run(tmp_path / "spec/bit_write/typical", 700, 2500, seconds=30.0)
    table = run_counts.bench_counts(tmp_path)
    assert table["pattern"] == (2, 8000, 32000, 420.0, 300.0)
    assert table["bit_write"] == (1, 700, 2500, 30.0, 30.0)
    text = run_counts.markdown(table)
    rows = text.splitlines()
    # most iterations first
    assert rows[2].startswith("| pattern | 2 | 8,000 | 32,000 | 7.0 | 3.5 (5.0) |")
    assert rows[3].startswith("| bit_write | 1 | 700 | 2,500 | 0.5 |")
    assert rows[-1] == "| all rows | | 8,700 | 34,500 | 7.5 | |"


def test_a_command_run_counts_the_ngspice_logs_below_it(tmp_path):
    run = tmp_path / "spec/model/typical"
    run.mkdir(parents=True)
    (run / "command.log").write_text("vmin_256b_v = 0.67\n")
    for name, points, total in (("column", 900, 4000), ("terms_0.72", 100, 300)):
        (run / name).mkdir()
        (run / name / f"{name}.sp").write_text("* deck\ntran 0.1n 10n\n")
        (run / name / f"{name}.log").write_text(RUSAGE.format(total=total, points=points))
    make_run(tmp_path / "spec/model/slow", 50, 200)
    table = run_counts.bench_counts(tmp_path)
    # two runs, not one for each deck that a command ran
    assert table["model"][:3] == (2, 1050, 4500)


def test_a_logic_command_has_no_counts(tmp_path):
    run = tmp_path / "spec/bist/typical"
    run.mkdir(parents=True)
    (run / "command.log").write_text("bist_bench = 0\n")
    assert run_counts.bench_counts(tmp_path)["bist"][:3] == (1, None, None)


def test_a_folder_without_a_run_log_fails(tmp_path):
    (tmp_path / "spec/pattern/typical").mkdir(parents=True)
    with pytest.raises(run_counts.CountError, match="no run.log or command.log"):
        run_counts.bench_counts(tmp_path)


def test_a_run_logs_counts_are_summed_over_its_analyses(tmp_path):
    log = tmp_path / "vssl.log"
    log.write_text(RUSAGE.format(total=100, points=40) + RUSAGE.format(total=7, points=3))
    assert run_counts.log_counts(log) == (43, 107)


def test_a_transient_without_counts_fails(tmp_path):
    make_run(tmp_path / "spec/pattern/typical", None, None)
    with pytest.raises(run_counts.CountError, match="no log prints its counts"):
        run_counts.bench_counts(tmp_path)


def test_a_dc_bench_has_no_counts_and_is_listed_as_such(tmp_path):
    make_run(tmp_path / "spec/hold_snm/typical", None, None, deck="dc vforce 0 0.8 1m\n")
    table = run_counts.bench_counts(tmp_path)
    assert table["hold_snm"][1:3] == (None, None)
    assert "| hold_snm | 1 | none | none |" in run_counts.markdown(table)


def test_garbled_or_unpaired_counts_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 12x\nTransient timepoints = 4\n")
    with pytest.raises(run_counts.CountError, match="not a count"):
        run_counts.log_counts(log)
    log.write_text("Total iterations = 12\n")
    with pytest.raises(run_counts.CountError, match="1 iteration counts against 0"):
        run_counts.log_counts(log)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(run_counts.CountError, match="missing"):
        run_counts.bench_counts(tmp_path / "nowhere")
    assert run_counts.main(["run_counts", str(tmp_path / "nowhere")]) == 1


def test_the_readme_table_is_replaced_between_its_markers(tmp_path):
    text = f"head\n{run_counts.BEGIN}\nold\n{run_counts.END}\ntail\n"
    assert run_counts.replace(text, "new") == f"head\n{run_counts.BEGIN}\nnew\n{run_counts.END}\ntail\n"
    with pytest.raises(run_counts.CountError, match="needs one"):
        run_counts.replace("no markers", "new")


def test_two_configurations_merge_and_a_bench_in_both_fails(tmp_path, capsys):
    make_run(tmp_path / "one/spec/pattern/typical", 3000, 12000)
    make_run(tmp_path / "two/spec/tile_rw/typical", 400, 1500)
    assert run_counts.main(["run_counts", str(tmp_path / "one"), str(tmp_path / "two")]) == 0
    printed = capsys.readouterr().out
    assert "| pattern | 1 | 3,000 | 12,000 |" in printed and "| tile_rw | 1 | 400 | 1,500 |" in printed
    make_run(tmp_path / "two/spec/pattern/typical", 10, 20)
    assert run_counts.main(["run_counts", str(tmp_path / "one"), str(tmp_path / "two")]) == 1
    assert "more than one" in capsys.readouterr().err
