"""Stimulus points of the whole-macro schedules."""

from tetgate import schedule


def times_and_levels(pwl):
    words = pwl.split()
    return [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]


def test_pattern_steps_the_standby_entry_at_the_fine_spacing():
    points = times_and_levels(schedule.pattern().pwl("CEN"))
    rise = next(time for time, level in points if level == "{vdd}")
    fine = [time for time, level in points if rise < time <= rise + schedule.STANDBY_ENTRY_NS + 0.1]
    assert len(fine) == round(schedule.STANDBY_ENTRY_NS / schedule.FINE_STEP_NS)
    gaps = [later - earlier for earlier, later in zip([rise] + fine, fine)]
    assert all(abs(gap - schedule.FINE_STEP_NS) < 1e-6 for gap in gaps)
    held = [level for time, level in points if rise < time <= rise + schedule.STANDBY_ENTRY_NS + 0.1]
    assert set(held) == {"{vdd}"}


def test_points_keep_time_order_and_other_sources_get_none():
    pattern = schedule.pattern()
    cen = [time for time, _ in times_and_levels(pattern.pwl("CEN"))]
    assert cen == sorted(cen) and len(set(cen)) == len(cen)
    clk = times_and_levels(pattern.pwl("CLK"))
    assert len(clk) == 1 + 2 * 2 * pattern.cycles


def test_a_standby_without_fine_steps_adds_no_points():
    plain = schedule.Schedule()
    plain.write(0, 0x1234)
    plain.standby(100.0)
    assert len(times_and_levels(plain.pwl("CEN"))) == 1 + 2 * 2
