#!/usr/bin/env python3
# Self-test controller bench

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "bench_top.sv", ROOT / "rtl" / "tetgate_bist.sv"]


def stop(message, log=None):
    if log is not None and log.is_file():
        print("".join(log.read_text().splitlines(keepends=True)[-25:]), flush=True)
    print(f"bist: error: {message}", flush=True)
    sys.exit(1)


def main():
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    build.mkdir(parents=True, exist_ok=True)

    # Find the simulator and cocotb
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    try:
        import cocotb
        import cocotb_tools.config
        import find_libpython
    except ImportError as error:
        stop(f"cocotb is not installed ({error})")
    libpython = find_libpython.find_libpython()
    if not libpython:
        stop("no shared libpython for cocotb to embed")
    print(f"bist: cocotb {cocotb.__version__}, building in {build}", flush=True)

    # Compile the controller inside its bench top
    image = build / "bench.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "bench_top"] + [str(path) for path in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, flush=True)
        stop("iverilog failed")

    # Run every case in one simulation
    results_path = build / "bench_results.jsonl"
    results_path.unlink(missing_ok=True)
    python_path = [os.environ.get("PYTHONPATH", ""), str(HERE), str(ROOT)]
    env = dict(os.environ)
    env.update({
        "PYTHONPATH": os.pathsep.join(path for path in python_path if path),
        "LIBPYTHON_LOC": libpython,
        "PYGPI_PYTHON_BIN": sys.executable,
        "COCOTB_TOPLEVEL": "bench_top",
        "COCOTB_TEST_MODULES": "march_cases",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_RESULTS_FILE": str(build / "bench_results.xml"),
        "BIST_RESULTS": str(results_path),
    })
    run_command = ["vvp", "-M", str(cocotb_tools.config.libs_dir), "-m",
                   cocotb_tools.config.lib_name("vpi", "icarus"), str(image), "-none"]
    with open(build / "bench.log", "w") as log:
        process = subprocess.Popen(run_command, cwd=build, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith(("bist:", "      check:")):
                print(line, end="", flush=True)
        status = process.wait()
    if status != 0:
        stop(f"vvp exited with {status}", build / "bench.log")

    # Read the verdicts
    if not results_path.is_file():
        stop("the bench wrote no results", build / "bench.log")
    lines = [json.loads(line) for line in results_path.read_text().splitlines() if line.strip()]
    if not lines or "cases" not in lines[0]:
        stop("the results have no case count")
    planned, results = lines[0]["cases"], lines[1:]
    if len(results) != planned:
        stop(f"{len(results)} of {planned} cases ran", build / "bench.log")

    # Report the cases that differ from their expected verdict
    misses = [result for result in results if not result["agrees"]]
    print(f"bist: {len(results)} cases, {len(results) - len(misses)} as expected", flush=True)
    if misses:
        print("bist: cases whose verdict differs from the expected one:")
        for result in misses:
            reason = f" ({result['violations'][0]})" if result["violations"] else ""
            print(f"  {result['name']}: expected {result['expected']}, got {result['observed']}{reason}")
    print(f"failures = {len(misses)}", flush=True)


if __name__ == "__main__":
    main()
