"""Macro port figures"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "tetgate.limits.toml"
PROJECT_FILE = ROOT / "signoff" / "tetgate.toml"

WORDS = 16
BITS = 16

# Port timing that no row holds, in ns
CYCLE_NS = 40.0  # the cycle of every whole-macro bench
CLK_HIGH_NS = 20.0
SETUP_NS = 2.0  # bit_write_setup
HOLD_NS = 2.0  # bit_write_hold
WAKE_NS = 10.0  # wakeup


class MacroError(RuntimeError):
    pass


def spec_limit(path, name, bound):
    """The max or min of the one [[spec]] row called name in a TOML file, in ns."""
    path = Path(path)
    if not path.is_file():
        raise MacroError(f"{path}: missing, so the limit {name}.{bound} is unknown")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MacroError(f"{path}: {error}") from error
    rows = [row for row in data.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise MacroError(f"{path}: {len(rows)} [[spec]] rows named {name}, not one")
    row = rows[0]
    value = row.get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MacroError(f"{path}: row {name} has no numeric {bound}")
    if row.get("unit") != "ns":
        raise MacroError(f"{path}: row {name} is in {row.get('unit')!r}, not ns")
    return float(value)


def check(clk_to_q_min_ns, clk_to_q_max_ns, cycle_ns=CYCLE_NS):
    """Refuse figures under which Q could not be captured at the next rising edge."""
    if not 0 < clk_to_q_min_ns <= clk_to_q_max_ns < cycle_ns:
        raise MacroError(f"CLK-to-Q of {clk_to_q_min_ns} to {clk_to_q_max_ns} ns does not fit "
                         f"between two rising edges {cycle_ns} ns apart")


# Limits from the sign-off rows
ACCESS_MAX_NS = spec_limit(LIMITS_FILE, "read_access", "max")
CLK_TO_Q_MAX_NS = spec_limit(PROJECT_FILE, "clk_to_q", "max")
CLK_TO_Q_MIN_NS = spec_limit(PROJECT_FILE, "clk_to_q_min", "min")
check(CLK_TO_Q_MIN_NS, CLK_TO_Q_MAX_NS)
