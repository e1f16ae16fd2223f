#!/usr/bin/env python3
# Self-test controller reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "reset_tb.sv", ROOT / "rtl" / "tetgate_bist.sv"]

sys.path.insert(0, str(ROOT))
from tetgate import macro  # noqa: E402


def stop(message):
    print(f"reset: error: {message}", flush=True)
    sys.exit(1)


def main():
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    build.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")

    # Compile with the macro's cycle, which the testbench splits into quarters
    period = int(macro.CYCLE_NS)
    if period != macro.CYCLE_NS or period % 4:
        stop(f"the cycle of {macro.CYCLE_NS} ns is no whole multiple of 4 ns")
    image = build / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-Preset_tb.PERIOD={period}", "-o", str(image),
                               "-s", "reset_tb"] + [str(path) for path in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, flush=True)
        stop("iverilog failed")

    # Run every scenario
    lines = []
    with open(build / "reset.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=build, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
            if line.startswith("reset:"):
                print(line, end="", flush=True)
        status = process.wait()
    if status != 0:
        stop(f"vvp exited with {status}")

    # Check that every scenario reported and the totals agree
    planned = [re.match(r"reset: (\d+) scenarios", line) for line in lines]
    planned = [int(match.group(1)) for match in planned if match]
    counts = [re.match(r"reset: scenario \d+ .*: (\d+) unknown output bits$", line) for line in lines]
    counts = [int(match.group(1)) for match in counts if match]
    totals = [re.match(r"reset: (\d+) unknown output bits in all$", line) for line in lines]
    totals = [int(match.group(1)) for match in totals if match]
    if len(planned) != 1 or len(totals) != 1:
        stop("the testbench printed no plan or no total")
    if len(counts) != planned[0]:
        stop(f"{len(counts)} of {planned[0]} scenarios reported")
    if sum(counts) != totals[0]:
        stop(f"the scenarios add up to {sum(counts)}, the total says {totals[0]}")
    print(f"unknown_outputs = {totals[0]}", flush=True)


if __name__ == "__main__":
    main()
