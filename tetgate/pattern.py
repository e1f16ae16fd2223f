"""Bit errors of a macro run against its expected samples."""

import csv
import math
import os
import sys
from pathlib import Path

from .curves import CurveError

BITS = 16
# A read's word at the next rising edge, a word kept through later cycles,
# and Q cleared in standby.
KINDS = ("read", "hold", "standby")


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CurveError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise CurveError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: non-finite value {field!r}")
            columns[name].append(value)
    if names[0] != "time":
        raise CurveError(f"{path}: first column is {names[0]!r}, not time")
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CurveError(f"{path}: time runs backwards")
    return columns


def read_samples(path):
    """(time in s, kind, word, expected value) rows of a samples file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing samples file")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    samples = []
    for number, row in enumerate(csv.DictReader(rows), 2):
        try:
            samples.append((float(row["time_ns"]) * 1e-9, row["kind"], int(row["word"]),
                            int(row["expected"], 16)))
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"{path}:{number}: bad sample row {row}") from None
    if not samples:
        raise CurveError(f"{path}: no samples")
    return samples


def value_at(times, values, time):
    """Linear interpolation, refusing a time outside the run."""
    if time < times[0] or time > times[-1]:
        raise CurveError(f"sample at {time * 1e9:.2f} ns lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def standby_peak(columns, samples, bits=BITS):
    """Highest level of any Q bit at the standby samples, in V, or None without one."""
    times = [time for time, kind, _, _ in samples if kind == "standby"]
    if not times:
        return None
    names = [f"v(q{bit})" for bit in range(bits)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise CurveError(f"no column for {', '.join(missing)}")
    return max(value_at(columns["time"], columns[name], time) for time in times for name in names)


def check(columns, samples, vdd, bits=BITS):
    """Count wrong bits; return (errors by kind, worst margin to vdd/2 in V, failures)."""
    names = [f"v(q{bit})" for bit in range(bits)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise CurveError(f"no column for {', '.join(missing)}")
    errors = {kind: 0 for kind in KINDS}
    worst = math.inf
    failures = []
    threshold = vdd / 2
    for time, kind, word, expected in samples:
        if kind not in errors:
            raise CurveError(f"unknown sample kind {kind!r}")
        got = 0
        for bit, name in enumerate(names):
            level = value_at(columns["time"], columns[name], time)
            worst = min(worst, abs(level - threshold))
            if level > threshold:
                got |= 1 << bit
        wrong = bin(got ^ expected).count("1")
        if wrong:
            errors[kind] += wrong
            failures.append((time, kind, word, expected, got))
    return errors, worst, failures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tetgate.pattern SAMPLES.csv", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("pattern: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        samples = read_samples(argv[1])
        columns = read_table(folder / "q.txt")
        errors, worst, failures = check(columns, samples, vdd)
        peak = standby_peak(columns, samples)
    except CurveError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for time, kind, word, expected, got in failures[:20]:
        print(f"miss at {time * 1e9:.2f} ns, {kind} of word {word}: expected {expected:04x}, got {got:04x}")
    print(f"samples = {len(samples)}")
    for kind in KINDS:
        print(f"{kind}_bit_errors = {errors[kind]}")
    print(f"q_margin_mv = {worst * 1000:.1f}")
    if peak is not None:
        print(f"standby_q_pct = {max(peak, 0.0) / vdd * 100:.3f}")
    print(f"bit_errors = {sum(errors.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
