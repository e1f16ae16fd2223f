"""The five sign-off corners, as the limits file gives them."""

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "tetgate.limits.toml"


def corners():
    """Return {name: (process, vdd, temp, cap)} in the order of the limits file."""
    data = tomllib.loads(LIMITS.read_text())
    table = {}
    for corner in data["corner"]:
        table[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"],
                                 corner.get("cap", "typ"))
    return table
