"""Step pacer of the whole-macro decks."""

import re

from tetgate import decks, schedule


def pacer_points(lines):
    source = next(line for line in lines if line.startswith("vpace_on "))
    words = re.search(r"pwl\((.*)\)", source).group(1).split()
    return [(float(words[index].rstrip("n")), float(words[index + 1])) for index in range(0, len(words), 2)]


def test_pacer_is_off_only_inside_the_standby():
    pattern = schedule.pattern()
    (entry, wake), = pattern.standbys
    points = pacer_points(decks.pacer(pattern))
    off = [time for time, level in points if level == 0]
    assert off == [entry + decks.PACE_ENTRY_NS + decks.PACE_RAMP_NS, wake - decks.PACE_WAKE_NS - decks.PACE_RAMP_NS]
    on = [time for time, level in points if level == 1]
    assert on == [0.0, entry + decks.PACE_ENTRY_NS, wake - decks.PACE_WAKE_NS]
    assert entry + decks.PACE_ENTRY_NS > entry + schedule.STANDBY_ENTRY_NS
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_standby_records_when_cen_rises_and_falls():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.standby(1000.0)
    (entry, wake), = plain.standbys
    cen = [time for time, value in plain.edges["CEN"][1:]]
    assert cen == [entry, wake]
    assert wake - entry > 900


def test_a_schedule_without_standby_keeps_the_pacer_on():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.read(0)
    assert pacer_points(decks.pacer(plain)) == [(0.0, 1.0)]


def test_pacer_sources_are_a_quarter_period_apart():
    lines = decks.pacer(schedule.pattern())
    sine = next(line for line in lines if line.startswith("bpace_sine "))
    cosine = next(line for line in lines if line.startswith("bpace_cosine "))
    assert "sin(" in sine and "cos(" in cosine
    assert f"{decks.PACE_MHZ:g}E6" in sine and f"{decks.PACE_MHZ:g}E6" in cosine


def test_pacer_refuses_a_tolerance_it_was_not_set_for():
    import pytest
    pattern = schedule.pattern()
    with pytest.raises(ValueError, match="reltol"):
        decks.macro_deck("pattern bench", pattern, [], ["v(q0)"], reltol="2e-4", paced=True)
    text = decks.macro_deck("pattern bench", pattern, [], ["v(q0)"], reltol=decks.PACE_RELTOL, paced=True)
    assert "vpace_on" in text
