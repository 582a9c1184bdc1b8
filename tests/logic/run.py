#!/usr/bin/env python3
"""Reset test and cocotb bench of rtl/band_select.sv on Icarus, in $SIGNOFF_DIR or build/logic."""

import json
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "band_select.sv"


def stop(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_test(folder):
    commands = folder / "reset_timescale.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-f", str(commands), "-s", "reset_tb", "-o", str(image),
         str(RTL), str(HERE / "reset_tb.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        stop(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("unknown_outputs =")]
    if run.returncode != 0 or len(values) != 1:
        stop(f"the reset test did not finish, see {log}")
    return int(values[0])


def cocotb_bench(folder):
    # the runner passes sys.path to the simulator's Python, so the bench and mystank must be on it here
    sys.path[:0] = [str(ROOT), str(HERE)]
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as missing:
        stop(f"cocotb is not installed ({missing})")

    simulation = folder / "cocotb"
    summary = folder / "bench_summary.json"
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="band_select", build_dir=simulation, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "cocotb_build.log")
        results = runner.test(test_module="band_select_bench", hdl_toplevel="band_select", build_dir=simulation,
                              test_dir=simulation, seed=1, log_file=folder / "cocotb.log",
                              extra_env={"LOGIC_SUMMARY": str(summary)})
        tests, failed = get_results(results)
    except (SystemExit, Exception) as crash:
        stop(f"the cocotb bench did not run ({crash!r}), see {folder / 'cocotb.log'}")
    if tests != 1 or failed or not summary.exists():
        stop(f"the cocotb bench stopped early, see {folder / 'cocotb.log'}")
    record = json.loads(summary.read_text())
    if not record.get("complete"):
        stop(f"the cocotb bench did not complete, see {folder / 'cocotb.log'}")
    return record


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on the PATH")
    folder = work_folder()

    unknown_outputs = reset_test(folder)
    record = cocotb_bench(folder)

    for failure in record["failed"]:
        print(f"failed check: {failure}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cases = {record['cases']}")
    print(f"checks = {record['checks']}")
    print(f"failures = {record['failures']}")


if __name__ == "__main__":
    main()
