"""Tests of the self-test flow's constraints."""

import importlib.util
import re
from pathlib import Path

import pytest

from tetgate import macro

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

PORTS = {"clk": ("input", 1), "rst_n": ("input", 1), "start_pulse": ("input", 1),
         "pause_cycles": ("input", 16), "Q": ("input", 16), "CEN": ("output", 1),
         "WEN": ("output", 1), "A": ("output", 4), "D": ("output", 16), "BWEN": ("output", 16),
         "done": ("output", 1)}


def constraints(tmp_path, k_slow, k_fast, ports=PORTS):
    path = tmp_path / "bist.sdc"
    period = flow.write_sdc(path, ports, k_slow, k_fast)
    return period, path.read_text().splitlines()


def delays(lines, command, port):
    found = {}
    for line in lines:
        if line.startswith(command) and port in line:
            kind = re.search(r"-(max|min) (-?[\d.]+)", line)
            found[(kind.group(1), "-clock_fall" in line)] = float(kind.group(2))
    return found


@pytest.mark.parametrize("k_slow, k_fast", [(2.0, 4.0), (4.0, 2.0)])
def test_q_is_timed_from_the_rising_edge_before_its_capture(tmp_path, k_slow, k_fast):
    period, lines = constraints(tmp_path, k_slow, k_fast)
    assert period == pytest.approx(macro.CYCLE_NS / k_slow)
    assert delays(lines, "set_input_delay", "Q[*]") == {
        ("max", False): pytest.approx(macro.CLK_TO_Q_MAX_NS / k_slow, abs=1e-4),
        ("min", False): pytest.approx(macro.CLK_TO_Q_MIN_NS / k_fast, abs=1e-4)}


@pytest.mark.parametrize("k_slow, k_fast", [(2.0, 4.0), (4.0, 2.0)])
def test_macro_inputs_keep_setup_and_hold(tmp_path, k_slow, k_fast):
    _, lines = constraints(tmp_path, k_slow, k_fast)
    assert delays(lines, "set_output_delay", "BWEN[*]") == {
        ("max", False): pytest.approx(macro.SETUP_NS / k_slow, abs=1e-4),
        ("min", True): pytest.approx(-macro.HOLD_NS / k_fast, abs=1e-4)}


def test_missing_port_fails(tmp_path):
    ports = {name: port for name, port in PORTS.items() if name != "Q"}
    with pytest.raises(flow.FlowError, match="Q"):
        constraints(tmp_path, 2.0, 4.0, ports)
