"""Whole-macro decks and their measures."""

from tetgate import decks, schedule


def test_macro_decks_take_the_common_step_and_print_the_run_counts():
    text = decks.macro_deck("pattern bench", schedule.pattern(), [], ["v(q0)"])
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].split()[4] == decks.MAX_STEP
    lines = text.splitlines()
    assert lines[lines.index(tran[0]) + 1] == "rusage totiter traniter tranpoints"
    assert "pace" not in text


def test_entry_measures_cover_every_standby_in_order():
    plan = schedule.standby_entry((schedule.HOLD_NS, 6.0))
    lines = decks.entry_measures(plan, window_ns=100.0)
    peaks = [line for line in lines if line.startswith("meas tran entry_peak")]
    assert len(peaks) == len(plan.standbys) == 3
    for line, (entry, _) in zip(peaks, plan.standbys):
        assert f"from={entry:.2f}n to={entry + 100.0:.2f}n" in line
    done = [line for line in lines if line.startswith("meas tran done_at")]
    assert [line.split("at=")[1] for line in done] == [f"{entry + 50.0:.2f}n" for entry, _ in plan.standbys]
    assert lines[-2:] == ['echo "entry_peak_ua = $&entry_peak_ua"',
                          'echo "standby_done_pct = $&standby_done_pct"']
