"""Tests of the bit-error count."""

import pytest

from tetgate import pattern
from tetgate.curves import CurveError

VDD = 0.72


def waveform(words, period=40e-9, steps=40, rise=0.5e-9):
    """Q columns that read each word in the second half of its cycle, with a finite edge."""
    times, columns = [], {f"v(q{bit})": [] for bit in range(16)}
    for cycle, word in enumerate(words):
        for step in range(steps):
            time = cycle * period + period * step / steps
            times.append(time)
            into = time - cycle * period - period / 2
            share = 0.0 if into <= 0 else min(1.0, into / rise)
            for bit in range(16):
                level = VDD * share if (word >> bit) & 1 else 0.0
                columns[f"v(q{bit})"].append(level)
    columns["time"] = times
    return columns


def samples_for(words, period=40e-9, setup=1e-9):
    rows = []
    for cycle, word in enumerate(words):
        rows.append((cycle * period + period / 2 - setup, "hold", cycle, 0))
        rows.append((cycle * period + period - setup, "read", cycle, word))
    return rows


def test_clean_run_has_no_errors():
    words = [0x5555, 0xAAAA, 0xFFFF, 0x0000]
    errors, worst, failures = pattern.check(waveform(words), samples_for(words), VDD)
    assert errors == {"read": 0, "hold": 0, "standby": 0}
    assert worst == pytest.approx(VDD / 2, abs=0.01)
    assert failures == []


def test_wrong_bits_are_counted():
    stored = [0x5555, 0xAAAA]
    expected = [0x5554, 0x2AAA]
    errors, _, failures = pattern.check(waveform(stored), samples_for(expected), VDD)
    assert errors["read"] == 2
    assert [(word, got) for _, _, word, _, got in failures] == [(0, 0x5555), (1, 0xAAAA)]


def test_sampling_on_the_wrong_edge_fails():
    # Samples taken just after the falling edge see the precharge level.
    words = [0xFFFF]
    late = [(40e-9 + 1e-9, "read", 0, 0xFFFF)]
    columns = waveform(words + [0x0000])
    errors, _, _ = pattern.check(columns, late, VDD)
    assert errors["read"] == 16


def test_half_supply_threshold():
    columns = {"time": [0.0, 1.0], **{f"v(q{bit})": [0.0, 0.0] for bit in range(16)}}
    columns["v(q3)"] = [0.34, 0.34]
    errors, worst, _ = pattern.check(columns, [(0.5, "read", 0, 0x0000)], VDD)
    assert errors["read"] == 0
    assert worst == pytest.approx(0.02, abs=1e-9)
    columns["v(q3)"] = [0.38, 0.38]
    errors, _, _ = pattern.check(columns, [(0.5, "read", 0, 0x0000)], VDD)
    assert errors["read"] == 1


def test_sample_outside_the_run_fails():
    words = [0x0001]
    with pytest.raises(CurveError, match="outside the run"):
        pattern.check(waveform(words), [(1.0, "read", 0, 1)], VDD)


def test_missing_column_fails():
    columns = waveform([0x0001])
    del columns["v(q7)"]
    with pytest.raises(CurveError, match=r"v\(q7\)"):
        pattern.check(columns, samples_for([0x0001]), VDD)


def write_table(path, columns):
    names = ["time"] + [f"v(q{bit})" for bit in range(16)]
    lines = [" ".join(names)]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_files_end_to_end(tmp_path, monkeypatch, capsys):
    words = [0x1234, 0xFEDC]
    write_table(tmp_path / "q.txt", waveform(words))
    samples = tmp_path / "samples.csv"
    samples.write_text("# test samples\ntime_ns,kind,word,expected\n"
                       "19.00,hold,0,0000\n39.00,read,0,1234\n"
                       "59.00,standby,1,0000\n79.00,read,1,fedd\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pattern.main(["pattern", str(samples)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out.splitlines()
    assert "expected fedd, got fedc" in out


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "q.txt"
    path.write_text("time v(q0)\n0 0.1\n1e-9 garbage\n2e-9 0.1\n")
    with pytest.raises(CurveError, match="not a number"):
        pattern.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "q.txt"
    path.write_text("time v(q0)\n0 0.1\n1e-9\n2e-9 0.1\n")
    with pytest.raises(CurveError, match="values under"):
        pattern.read_table(path)


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    samples = tmp_path / "samples.csv"
    samples.write_text("time_ns,kind,word,expected\n39.00,read,0,1234\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pattern.main(["pattern", str(samples)]) == 1
    assert "missing simulation output" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pattern.main(["pattern", str(tmp_path / "samples.csv")]) == 2


def test_unknown_kind_fails():
    words = [0x1234]
    with pytest.raises(CurveError, match="unknown sample kind"):
        pattern.check(waveform(words), [(39e-9, "precharge", 0, 0x1234)], VDD)


def test_standby_peak_takes_the_highest_bit_at_the_standby_samples():
    times = [0.0, 10e-9, 20e-9]
    columns = {"time": times}
    for bit in range(16):
        columns[f"v(q{bit})"] = [0.0, 0.0, 0.0]
    columns["v(q3)"] = [0.0, 0.02, 0.04]
    columns["v(q9)"] = [0.0, 0.05, 0.0]
    standby = [(5e-9, "standby", -1, 0), (15e-9, "standby", -1, 0)]
    # q9 at 5 ns is 0.025 V, q9 at 15 ns 0.025 V, q3 at 15 ns 0.03 V
    assert pattern.standby_peak(columns, standby) == pytest.approx(0.03)
    # a read sample at the highest point is not a standby sample
    assert pattern.standby_peak(columns, standby + [(10e-9, "read", 0, 0)]) == pytest.approx(0.03)
    assert pattern.standby_peak(columns, [(10e-9, "standby", -1, 0)]) == pytest.approx(0.05)


def test_standby_peak_is_none_without_standby_and_refuses_missing_columns():
    columns = waveform([0xFFFF])
    assert pattern.standby_peak(columns, samples_for([0xFFFF])) is None
    del columns["v(q15)"]
    with pytest.raises(CurveError, match="q15"):
        pattern.standby_peak(columns, [(10e-9, "standby", -1, 0)])
    with pytest.raises(CurveError, match="outside"):
        pattern.standby_peak(waveform([0xFFFF]), [(1.0, "standby", -1, 0)])


def test_main_prints_the_standby_level_in_percent_of_the_supply(tmp_path, monkeypatch, capsys):
    lines = ["time " + " ".join(f"v(q{bit})" for bit in range(16))]
    lines += [f"{time:g} " + " ".join("0.0144" if bit == 7 else "0" for bit in range(16))
              for time in (0.0, 100e-9)]
    (tmp_path / "q.txt").write_text("\n".join(lines) + "\n")
    samples = tmp_path / "samples.csv"
    samples.write_text("time_ns,kind,word,expected\n50.00,standby,-1,0000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.72")
    assert pattern.main(["pattern", str(samples)]) == 0
    printed = capsys.readouterr().out
    assert "standby_q_pct = 2.000" in printed
    assert "bit_errors = 0" in printed
