#!/usr/bin/env python3
"""Self-test controller through the stock flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True
from tetgate import macro, spice  # noqa: E402

# Macro corners against the Liberty conditions (process, V, C)
SLOW_CORNER = ("ss", 0.72, 0)
SLOW_LIB_CONDITION = ("ss", 1.08, 125)
FAST_CORNER = ("ff", 0.88, 85)
FAST_LIB_CONDITION = ("ff", 1.32, -40)

# Controller ports that face the macro
CLOCK = "clk"
MACRO_INPUTS = ["Q"]
MACRO_OUTPUTS = ["CEN", "WEN", "A", "D", "BWEN"]

# Budget of the tile's other ports, as a share of the period
TILE_SHARE = 0.3

DERATE = 0.05
TOP = "tetgate_bist"
LIBERTY_FILES = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                 "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

FO4_DECK = """* Fanout-of-4 chain of sg13g2_inv_1
{models}.include sg13g2_stdcell.spice
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
x1 n1 in vdd 0 sg13g2_inv_1
x2 n2 n1 vdd 0 sg13g2_inv_1
x3 n3 n2 vdd 0 sg13g2_inv_1
x4 n4 n3 vdd 0 sg13g2_inv_1
x5 n5 n4 vdd 0 sg13g2_inv_1
{loads}
.control
tran 1p 24n
rusage totiter traniter tranpoints
meas tran t_rise trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1
meas tran t_fall trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1
let delay_ps = (t_rise + t_fall) / 2 * 1e12
echo "delay_ps = $&delay_ps"
.endc
.end
"""


class FlowError(RuntimeError):
    pass


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def fo4_delay_ps(folder, condition):
    process, vdd, temp = condition
    loads = "\n".join(f"xl{node}{k} l{node}{k} n{node} vdd 0 sg13g2_inv_1"
                      for node in (2, 3, 4) for k in "abc")
    deck = FO4_DECK.format(models=spice.model_lines(process), temp=temp, vdd=vdd,
                           half=vdd / 2, loads=loads)
    name = f"fo4_{process}_{vdd:.2f}V_{temp}C"
    log = spice.run(deck, folder, name=name)
    figures = spice.figures(log)
    if "delay_ps" not in figures or "failed" in log:
        raise FlowError(f"{name}: delay not measured")
    print(f"  {name}: {figures['delay_ps']:.1f} ps", flush=True)
    return figures["delay_ps"]


def measure_scales(folder):
    print("Measuring inverter delays in ngspice", flush=True)
    delays = {c: fo4_delay_ps(folder, c)
              for c in (SLOW_CORNER, SLOW_LIB_CONDITION, FAST_CORNER, FAST_LIB_CONDITION)}
    return (delays[SLOW_CORNER] / delays[SLOW_LIB_CONDITION],
            delays[FAST_CORNER] / delays[FAST_LIB_CONDITION])


def read_ports(folder, rtl):
    print("Reading the controller's ports", flush=True)
    netlist = folder / "ports.json"
    command = ["yosys", "-q", "-p",
               f"read_slang {rtl} --top {TOP}; hierarchy -top {TOP}; write_json {netlist}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"yosys could not read {rtl}: {result.stderr.strip()[-400:]}")
    ports = json.loads(netlist.read_text())["modules"][TOP]["ports"]
    return {name: (info["direction"], len(info["bits"])) for name, info in ports.items()}


def port_pattern(name, width):
    return f"{name}[*]" if width > 1 else name


def write_sdc(path, ports, k_slow, k_fast):
    missing = [name for name in [CLOCK] + MACRO_INPUTS + MACRO_OUTPUTS if name not in ports]
    if missing:
        raise FlowError(f"ports missing from {TOP}: {' '.join(missing)}")
    period = macro.CYCLE_NS / k_slow
    macro_in = " ".join(port_pattern(n, ports[n][1]) for n in MACRO_INPUTS)
    macro_out = " ".join(port_pattern(n, ports[n][1]) for n in MACRO_OUTPUTS)
    tile_in = " ".join(port_pattern(n, w) for n, (d, w) in ports.items()
                       if d == "input" and n != CLOCK and n not in MACRO_INPUTS)
    tile_out = " ".join(port_pattern(n, w) for n, (d, w) in ports.items()
                        if d == "output" and n not in MACRO_OUTPUTS)
    others = [n for n, (d, _) in ports.items() if d not in ("input", "output")]
    if others:
        raise FlowError(f"ports of unexpected direction: {' '.join(others)}")

    lines = [
        f"# {TOP}: macro budgets scaled by K = {k_slow:.4f} (setup) and K_fast = {k_fast:.4f} (hold)",
        "",
        f"create_clock -name clk -period {period:.4f} [get_ports {CLOCK}]",
        "set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]",
        "set_load 0.010 [all_outputs]",
        "",
        "# Q: launched by the read's rising edge and captured at the next one. The input delay",
        "# counts from the launching edge and setup is checked a period later, so the latest",
        "# CLK-to-Q goes in unchanged (CLK-to-Q minus the cycle against the capturing edge).",
        "# Hold is checked at the capturing edge, which launches the next read's Q.",
        f"set_input_delay -clock clk -max {macro.CLK_TO_Q_MAX_NS / k_slow:.4f} [get_ports {{{macro_in}}}]",
        f"set_input_delay -clock clk -min {macro.CLK_TO_Q_MIN_NS / k_fast:.4f} -add_delay"
        f" [get_ports {{{macro_in}}}]",
        "",
        "# Macro inputs: setup before the rising edge, hold after the falling edge",
        f"set_output_delay -clock clk -max {macro.SETUP_NS / k_slow:.4f} [get_ports {{{macro_out}}}]",
        f"set_output_delay -clock clk -clock_fall -min {-macro.HOLD_NS / k_fast:.4f} -add_delay"
        f" [get_ports {{{macro_out}}}]",
        "",
        f"# Tile logic: {TILE_SHARE:.0%} of the period outside, against the rising edge",
    ]
    if tile_in:
        lines += [f"set_input_delay -clock clk -max {TILE_SHARE * period:.4f} [get_ports {{{tile_in}}}]",
                  f"set_input_delay -clock clk -min 0 [get_ports {{{tile_in}}}]"]
    if tile_out:
        lines += [f"set_output_delay -clock clk -max {TILE_SHARE * period:.4f} [get_ports {{{tile_out}}}]",
                  f"set_output_delay -clock clk -min 0 [get_ports {{{tile_out}}}]"]
    lines += ["", "# Derates"]
    for kind in ("cell_delay", "net_delay"):
        lines += [f"set_timing_derate -early -{kind} {1 - DERATE:.2f}",
                  f"set_timing_derate -late -{kind} {1 + DERATE:.2f}"]
    path.write_text("\n".join(lines) + "\n")
    return period


def run_orfs(folder, sdc):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    cores = os.environ.get("NUM_CORES", "2")
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"BIST_SDC_FILE={sdc}", f"NUM_CORES={cores}", "route"]
    print(f"Running ORFS to detailed route on {cores} cores", flush=True)
    with open(folder / "orfs.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "Elapsed time" in line:
                print("  " + line.rstrip(), flush=True)
        code = process.wait()
    if code != 0:
        raise FlowError(f"ORFS stopped with exit {code}; see {folder / 'orfs.log'}")
    return work


def run_openroad(folder, name, script):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.M):
        raise FlowError(f"openroad {name} failed; see {folder / (name + '.log')}")
    return log


def one_figure(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(values) != 1:
        raise FlowError(f"{name} not found exactly once")
    value = float(values[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} = {values[0]} is no measured figure")
    return value


def check_route(folder, work):
    print("Extracting the routed design and counting violations", flush=True)
    results = work / "results" / "ihp-sg13g2" / TOP / "base"
    reports = work / "reports" / "ihp-sg13g2" / TOP / "base"
    odb = results / "5_route.odb"
    drc = reports / "5_route_drc.rpt"
    metrics_file = work / "logs" / "ihp-sg13g2" / TOP / "base" / "5_2_route.json"
    for path in (odb, drc, metrics_file):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    rules = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    spef = folder / "route.spef"
    log = run_openroad(folder, "extract", f"""
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"}} {{
    incr unrouted
  }}
}}
puts "unrouted_nets = $unrouted"
puts "antenna_nets = [check_antennas]"
""")
    # Count the router's report and check it against its own metric
    drc_count = len(re.findall(r"^\s*violation type:", drc.read_text(), re.M))
    metrics = json.loads(metrics_file.read_text())
    if metrics.get("detailedroute__route__drc_errors") != drc_count:
        raise FlowError(f"{drc} lists {drc_count} violations, the route metric "
                        f"{metrics.get('detailedroute__route__drc_errors')}")
    unrouted = int(one_figure(log, "unrouted_nets"))
    antenna = int(one_figure(log, "antenna_nets"))
    print(f"  DRC {drc_count}, antenna nets {antenna}, unrouted nets {unrouted}", flush=True)
    return odb, spef, drc_count + antenna + unrouted


def liberty(corner):
    path = spice.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY_FILES[corner]
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path


def corner_slacks(folder, odb, spef, sdc, corner):
    print(f"Timing the routed design at the {corner} corner", flush=True)
    log = run_openroad(folder, f"sta_{corner}", f"""
read_liberty {liberty(corner)}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -group_path_count 5 -sort_by_slack -fields {{slew cap input_pins}} -digits 4
report_checks -path_delay min -group_path_count 5 -sort_by_slack -fields {{slew cap input_pins}} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
foreach {{check delay}} {{setup max hold min}} {{
  set worst [lindex [find_timing_paths -path_delay $delay -sort_by_slack] 0]
  set from [get_full_name [get_property $worst startpoint]]
  set to [get_full_name [get_property $worst endpoint]]
  puts "${{check}}_path: $from -> $to"
}}
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
""")
    setup = one_figure(log, "setup_slack")
    hold = one_figure(log, "hold_slack")
    paths = dict(re.findall(r"^(setup|hold)_path: (.+)$", log, re.M))
    print(f"  setup {setup:.4f} ns ({paths.get('setup', 'no path')})", flush=True)
    print(f"  hold {hold:.4f} ns ({paths.get('hold', 'no path')})", flush=True)
    return setup, hold


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    rtl = ROOT / "rtl" / f"{TOP}.sv"
    if not rtl.is_file():
        raise FlowError(f"{rtl}: missing")
    for corner in LIBERTY_FILES:
        liberty(corner)

    # Scale the macro's budgets into the library's time
    k_slow, k_fast = measure_scales(folder / "spice")
    ports = read_ports(folder, rtl)
    sdc = folder / f"{TOP}.sdc"
    period = write_sdc(sdc, ports, k_slow, k_fast)
    print(f"Wrote {sdc} (period {period:.4f} ns)", flush=True)

    # Route and judge one Liberty corner at a time
    work = run_orfs(folder, sdc)
    odb, spef, violations = check_route(folder, work)
    slacks = [corner_slacks(folder, odb, spef, sdc, corner) for corner in ("slow", "fast")]

    print(f"k_slow = {k_slow:.4f}")
    print(f"k_fast = {k_fast:.4f}")
    print(f"period_ns = {period:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(s for s, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(h for _, h in slacks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
