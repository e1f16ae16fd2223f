"""Whole-macro decks, their measures and the pattern's step pacer."""

import math
import re

import pytest

from tetgate import decks, schedule

SOURCE = re.compile(r"^vpace_(sine|cosine)\d+ \S+ \S+ sin\((\S+) (\S+) (\S+)MEG (\S+)n 0 (\S+)\)$")


def pacer_sources(lines):
    """(capacitor, offset, amplitude, MHz, delay ns, phase degrees) of each pacer source."""
    sources = []
    for line in lines:
        if line.startswith("vpace_"):
            match = SOURCE.match(line)
            assert match, line
            name, *numbers = match.groups()
            sources.append((name, *map(float, numbers)))
    return sources


def level(sources, name, time_ns):
    """The capacitor's voltage, each source taken as ngspice's SIN."""
    total = 0.0
    for source, offset, amplitude, mhz, delay, phase in sources:
        if source != name:
            continue
        angle = math.radians(phase)
        if time_ns > delay:
            angle += 2 * math.pi * mhz * 1e-3 * (time_ns - delay)
        total += offset + amplitude * math.sin(angle)
    return total


def swing(sources, name, start_ns, stop_ns):
    values = [level(sources, name, start_ns + 0.05 * step)
              for step in range(int((stop_ns - start_ns) / 0.05))]
    return max(values) - min(values)


def test_pacer_swings_while_enabled_and_holds_in_standby():
    pattern = schedule.pattern()
    (entry, wake), = pattern.standbys
    sources = pacer_sources(decks.pacer(pattern))
    for name in ("sine", "cosine"):
        assert swing(sources, name, 0.0, entry + decks.PACE_ENTRY_NS) == pytest.approx(
            2 * decks.PACE_VOLTS, rel=1e-3)
        assert swing(sources, name, wake - decks.PACE_WAKE_NS, pattern.stop()) == pytest.approx(
            2 * decks.PACE_VOLTS, rel=1e-3)
        assert swing(sources, name, entry + decks.PACE_ENTRY_NS + 5.0,
                     wake - decks.PACE_WAKE_NS - 5.0) < 1e-9


def test_pacer_capacitors_are_a_quarter_period_apart():
    sources = pacer_sources(decks.pacer(schedule.pattern()))
    period = 1e3 / decks.PACE_MHZ
    assert level(sources, "sine", period / 4) == pytest.approx(1.0 + decks.PACE_VOLTS)
    assert level(sources, "cosine", 0.0) == pytest.approx(1.0 + decks.PACE_VOLTS)
    assert level(sources, "sine", 0.0) == pytest.approx(1.0)


def test_pacer_stops_and_starts_on_whole_periods_inside_the_standby():
    pattern = schedule.pattern()
    (entry, wake), = pattern.standbys
    period = 1e3 / decks.PACE_MHZ
    delays = sorted({delay for *_, delay, _ in pacer_sources(decks.pacer(pattern)) if delay})
    stop, start = delays
    assert entry + decks.PACE_ENTRY_NS <= stop < entry + decks.PACE_ENTRY_NS + period
    assert wake - decks.PACE_WAKE_NS - period < start <= wake - decks.PACE_WAKE_NS
    for delay in delays:
        assert delay / period == pytest.approx(round(delay / period), abs=1e-9)


def test_a_schedule_without_standby_has_one_source_a_capacitor():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.read(0)
    sources = pacer_sources(decks.pacer(plain))
    assert [source[0] for source in sources] == ["sine", "cosine"]


def test_a_standby_too_short_for_the_pacer_is_refused():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.standby(60.0)
    plain.read(0)
    with pytest.raises(ValueError, match="too short"):
        decks.pacer(plain)


def test_pacer_refuses_a_tolerance_it_was_not_set_for():
    pattern = schedule.pattern()
    with pytest.raises(ValueError, match="reltol"):
        decks.macro_deck("pattern bench", pattern, [], ["v(q0)"], reltol="2e-4", paced=True)
    text = decks.macro_deck("pattern bench", pattern, [], ["v(q0)"], reltol=decks.PACE_RELTOL,
                            paced=True)
    assert "cpace_sine pace_sine 0 1p" in text and "bpace" not in text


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
