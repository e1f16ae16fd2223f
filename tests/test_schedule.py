"""Stimulus points of the whole-macro schedules."""

import pytest

from tetgate import schedule


def times_and_levels(pwl):
    words = pwl.split()
    return [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]


def test_points_keep_time_order_and_every_edge_has_two_points():
    pattern = schedule.pattern()
    cen = [time for time, _ in times_and_levels(pattern.pwl("CEN"))]
    assert cen == sorted(cen) and len(set(cen)) == len(cen)
    assert len(cen) == 1 + 2 * 2
    clk = times_and_levels(pattern.pwl("CLK"))
    assert len(clk) == 1 + 2 * 2 * pattern.cycles


def test_standby_records_when_cen_rises_and_falls():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.standby(1000.0)
    (entry, wake), = plain.standbys
    cen = [time for time, value in plain.edges["CEN"][1:]]
    assert cen == [entry, wake]
    assert entry == pytest.approx(schedule.START_NS + schedule.PERIOD_NS + schedule.HOLD_NS)


def test_a_later_entry_moves_cen_and_the_standby_sample_but_not_the_wake():
    early, late = schedule.Schedule(), schedule.Schedule()
    for plan, entry_ns in ((early, schedule.HOLD_NS), (late, 7.0)):
        plan.write(0, 0x1234)
        plan.read(0)
        plan.standby(107.0, entry_ns=entry_ns)
    fall = schedule.START_NS + 2 * schedule.PERIOD_NS
    (early_entry, early_wake), = early.standbys
    (late_entry, late_wake), = late.standbys
    assert (early_entry - fall, late_entry - fall) == pytest.approx((schedule.HOLD_NS, 7.0))
    assert early_wake == late_wake
    standby = [time for time, kind, _, _ in late.samples if kind == "standby"]
    assert standby == [pytest.approx(late_entry + 50.0)]


def test_an_entry_inside_the_hold_or_after_the_standby_is_refused():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    with pytest.raises(ValueError, match="hold"):
        plain.standby(100.0, entry_ns=schedule.HOLD_NS - 0.5)
    with pytest.raises(ValueError, match="ends before"):
        plain.standby(100.0, entry_ns=100.0)


def test_standby_entry_checks_q_before_in_and_after_each_standby():
    plan = schedule.standby_entry((schedule.HOLD_NS, 6.0))
    entries = [entry for entry, _ in plan.standbys]
    assert len(entries) == 3
    kinds = [(kind, word, value) for _, kind, word, value in plan.samples]
    # Q shows the ones just read before the first two standbys, and holds them through the write
    assert kinds.count(("read", schedule.ENTRY_WORD, 0xFFFF)) == 4
    assert ("hold", schedule.ENTRY_WORD, 0xFFFF) in kinds
    assert kinds.count(("standby", -1, 0)) == 3
    assert kinds[-1] == ("read", schedule.ENTRY_OTHER_WORD, schedule.ENTRY_OTHER_DATA)
    # the second entry is the late one
    clk_falls = [time for time, value in plan.edges["CLK"][1:] if value == 0]
    offsets = [entry - max(fall for fall in clk_falls if fall < entry) for entry in entries]
    assert offsets == pytest.approx([schedule.HOLD_NS, 6.0, schedule.HOLD_NS])
