# Pin capacitance measurement

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pin_cap.sp"
FIGURE = re.compile(r"^(cin_\w+_ff) = (\S+)$", re.MULTILINE)

# Known loads, each pin's own, in fF
LOADS = {"clk": 7.0, "wen": 3.0, "a0": 2.5, "a1": 2.0, "d0": 1.5, "bwen0": 1.0, "cen": 4.0}


def measured_lines():
    """The bench's solver, drive and charge meter of each measured pin, and its .control block."""
    text = DECK.read_text()
    lines = [line for line in text.splitlines()
             if line.startswith(".options")
             or re.match(r"^v\w+_source \w+_source 0 pwl\(", line)
             or re.match(r"^r\w+_source \w+_source \w+ ", line)
             or re.match(r"^[fc]\w+_meter ", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return lines, control


def run_deck(tmp_path, loads, vdd=0.8, drop=None):
    lines, control = measured_lines()
    if drop is not None:
        lines = [line for line in lines if not line.startswith(f"v{drop}_source ")]
    deck = ["* pin_cap measurement on known capacitors", f".param vdd={vdd}", "vdd vdd 0 {vdd}"]
    deck += lines
    deck += [f"c{pin} {pin} 0 {value}f" for pin, value in loads.items()]
    deck += [control, ".end", ""]
    path = tmp_path / "pin_cap_check.sp"
    path.write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


@pytest.fixture(autouse=True)
def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_every_pin_group_is_measured():
    print("pin_cap: checking the measured pins")
    lines, control = measured_lines()
    for pin in LOADS:
        assert f"cin_{pin}_ff" in control
        assert any(line.startswith(f"v{pin}_source ") for line in lines)


@pytest.mark.parametrize("vdd", [0.72, 0.88])
def test_known_capacitors(tmp_path, vdd):
    print(f"pin_cap: known capacitors at {vdd} V")
    figures = run_deck(tmp_path, LOADS, vdd)
    for pin, value in LOADS.items():
        for edge in ("", "_rise", "_fall"):
            name = f"cin_{pin}{edge}_ff"
            assert figures[name] == pytest.approx(value, rel=0.01), name


def test_loads_in_the_other_order(tmp_path):
    print("pin_cap: known capacitors swapped between pins")
    pins = list(LOADS)
    swapped = dict(zip(pins, reversed(list(LOADS.values()))))
    figures = run_deck(tmp_path, swapped)
    for pin, value in swapped.items():
        assert figures[f"cin_{pin}_ff"] == pytest.approx(value, rel=0.01)


def test_missing_drive_gives_no_figures(tmp_path):
    print("pin_cap: a pin without its source")
    figures = run_deck(tmp_path, LOADS, drop="d0")
    assert figures == {}
