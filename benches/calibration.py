#!/usr/bin/env python3
"""Band search of rtl/band_select.sv closed in ngspice on the behavioural views, outside CI.

Usage: python3 benches/calibration.py [--views views] [--out build/calibration] [--corners tt,slow]
                                      [--targets 2.400,2.4835] [--reuse tt]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mystank import runs, search
from mystank.model import SEARCH_TUNE

CORNERS = ("tt", "slow", "fast", "slow_mos_fast_passives", "fast_mos_slow_passives")
TARGETS_GHZ = (2.400, 2.420, 2.4417, 2.460, 2.4835)
WORKERS = 2
RTL = ROOT / "rtl" / "band_select.sv"
TOP = ROOT / "benches" / "calibration_top.sv"

# stimulus times sit between reference edges, which rise on multiples of 25 ns
REFERENCE_S = 25e-9
RESET_END_S = 112.5e-9
FIRST_START_S = 162.5e-9
START_CYCLES = 2
TARGET_LEAD_S = 1e-6

# The first search starts during the 8192-cycle bias wait and ends by 225 us. Each later one gets a
# slot of 800 cycles, more than the 5 windows of at most 142 cycles that a search takes.
FIRST_SLOT_END_S = 225e-6
SLOT_S = 20e-6

COUNT_TOLERANCE = 2
# seed of the view's white FM
SEED = 1
FREQUENCY_FIRST_RISE = 2
FREQUENCY_PERIODS = 256
FREQUENCY_STOP = "2.0u"

WINDOW_LINE = re.compile(r"calibration window time_ps=(\d+) code=(\d+) count=(\d+)")
END_LINE = re.compile(r"calibration end time_ps=(\d+) target=(\d+) band=(\d+) done=(\d+) error=(\d+)")
FREQUENCY_LINE = re.compile(r"div16_frequency code=(\d) hz=(\S+)")
PROGRESS = re.compile(r"(\s*Reference value :\s*\S+)*\s*")


def run_ngspice(folder, deck, reuse=False):
    """Runs one deck, or reads the logs that an earlier run left, and returns its standard output with
    the wall and CPU time of the ngspice process (None when reused)."""
    log, errors = folder / (Path(deck).stem + ".log"), folder / (Path(deck).stem + ".err")
    wall = cpu = None
    if not reuse:
        started = time.monotonic()
        with open(log, "w") as output, open(errors, "w") as error_output:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=error_output)
            _, status, usage = os.wait4(process.pid, 0)
        wall, cpu = time.monotonic() - started, usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise runs.SimulationError(f"ngspice stopped with {code} on {folder / deck}, see {log}")
    if not log.is_file() or not errors.is_file():
        raise runs.SimulationError(f"no logs of {folder / deck}")
    text, error_text = log.read_text(errors="replace"), errors.read_text(errors="replace")
    for part, source in ((text, log), (error_text, errors)):
        fatal = runs.FATAL_LINES.search(part)
        if fatal:
            raise runs.SimulationError(f"{folder / deck}: '{fatal.group(0)}', see {source}")
    if runs.DONE not in text:
        raise runs.SimulationError(f"{folder / deck} did not finish, see {log}")
    return text, wall, cpu


def parsed(text, pattern, marker, source):
    """Every line holding the marker, each of which must match the pattern whole from the marker on.

    ngspice's progress report has no line end, so a printed line may follow it on the same line.
    """
    matches = []
    for line in text.splitlines():
        position = line.find(marker)
        if position < 0:
            continue
        match = pattern.fullmatch(line[position:].strip())
        if not match or not PROGRESS.fullmatch(line[:position]):
            raise runs.SimulationError(f"{source}: unparsed line '{line.strip()}'")
        matches.append(match)
    return matches


# view frequencies

def measure_frequencies(folder, view, reuse=False):
    codes = []
    for code in range(search.CODES):
        levels = [1.2 * ((code >> bit) & 1) for bit in range(3)]
        codes += [f"alter vband{bit} dc = {level:g}" for bit, level in enumerate(levels)]
        codes += [f"tran 10p {FREQUENCY_STOP} 0 10p",
                  f"meas tran first when v(div16)=0.6 rise={FREQUENCY_FIRST_RISE}",
                  f"meas tran last when v(div16)=0.6 rise={FREQUENCY_FIRST_RISE + FREQUENCY_PERIODS}",
                  f"let frequency = {search.PRESCALE * FREQUENCY_PERIODS} / (last - first)",
                  f"echo div16_frequency code={code} hz=$&frequency",
                  "destroy all"]
    deck = runs.write_deck(folder, ROOT / "benches" / "calibration_frequency.sp", "frequency.sp",
                           {"VIEW": view, "TUNE": SEARCH_TUNE, "SEED": SEED, "CODES": "\n".join(codes)})
    text, wall, cpu = run_ngspice(folder, deck, reuse)
    frequencies = {}
    for match in parsed(text, FREQUENCY_LINE, "div16_frequency", folder / deck):
        try:
            frequencies[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise runs.SimulationError(f"{folder / deck}: frequency '{match.group(2)}' of code {match.group(1)}") from None
    missing = [code for code in range(search.CODES) if code not in frequencies]
    if missing:
        raise runs.SimulationError(f"{folder / deck} measured no frequency for codes {missing}")
    return [frequencies[code] for code in range(search.CODES)], wall, cpu


# closed run

def start_times(count):
    return [FIRST_START_S] + [FIRST_SLOT_END_S + REFERENCE_S / 2 + SLOT_S * index for index in range(count - 1)]


def write_stimulus(folder, targets):
    def states(reset, start, target):
        bits = " ".join("1s" if (target >> bit) & 1 else "0s" for bit in range(9, -1, -1))
        return f"{reset} {start} {bits}"

    starts = start_times(len(targets))
    lines = ["* time rst_n start target9 to target0", f"0 {states('0s', '0s', targets[0])}",
             f"{RESET_END_S:.6e} {states('1s', '0s', targets[0])}"]
    for index, (start, target) in enumerate(zip(starts, targets)):
        if index:
            lines.append(f"{start - TARGET_LEAD_S:.6e} {states('1s', '0s', target)}")
        lines.append(f"{start:.6e} {states('1s', '1s', target)}")
        lines.append(f"{start + START_CYCLES * REFERENCE_S:.6e} {states('1s', '0s', target)}")
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")
    return starts


def closed_run(folder, view, vvp, targets, reuse=False):
    starts = write_stimulus(folder, targets)
    stop = starts[-1] + SLOT_S if len(targets) > 1 else FIRST_SLOT_END_S
    deck = runs.write_deck(folder, ROOT / "benches" / "calibration.sp", "calibration.sp",
                           {"VIEW": view, "TUNE": SEARCH_TUNE, "SEED": SEED, "VVP": vvp, "STOP": f"{stop:.6e}"})
    text, wall, cpu = run_ngspice(folder, deck, reuse)
    return read_searches(text, starts, stop, targets, folder / deck), wall, cpu


def read_searches(text, starts, stop, targets, source):
    """Latched windows and the end of each search, one search a slot from its start to the next."""
    windows = [tuple(int(group) for group in match.groups()) for match in parsed(text, WINDOW_LINE, "calibration window", source)]
    ends = [tuple(int(group) for group in match.groups()) for match in parsed(text, END_LINE, "calibration end", source)]
    # busy leaves x for 0 when reset is applied, which is no search's end
    ends = [end for end in ends if end[0] * 1e-12 > starts[0]]
    bounds = starts[1:] + [stop]
    searches = []
    for start, bound, target in zip(starts, bounds, targets):
        inside = [end for end in ends if start < end[0] * 1e-12 < bound]
        if len(inside) != 1:
            raise runs.SimulationError(f"{source}: {len(inside)} search ends between {start * 1e6:.3f} and {bound * 1e6:.3f} us")
        end = inside[0]
        latched = [(code, count) for time_ps, code, count in windows if start < time_ps * 1e-12 <= end[0] * 1e-12]
        searches.append({"target": target, "windows": latched, "band": end[2], "done": end[3], "error": end[4],
                         "target_seen": end[1]})
    if len(ends) != len(starts):
        raise runs.SimulationError(f"{source}: {len(ends)} search ends for {len(starts)} starts")
    if sum(len(record["windows"]) for record in searches) != len(windows):
        raise runs.SimulationError(f"{source}: windows outside every search")
    return searches


# checks against the Python search

def judge(record, frequencies):
    """Failed checks of one search, the Python search fed its latched counts as the logic bench does."""
    failures = []
    latched = iter(enumerate(record["windows"]))
    short = []

    def measure(code):
        index, (window_code, count) = next(latched, (None, (None, None)))
        if index is None:
            short.append(code)
            return record["target"]
        if window_code != code:
            failures.append(f"window {index} at code {window_code}, the Python search asks for {code}")
        return count

    record["python"] = search.search(measure, record["target"])
    if short:
        failures.append(f"the RTL ended after {len(record['windows'])} windows, the Python search asks for more")
    beyond = list(latched)
    if beyond:
        failures.append(f"{len(beyond)} windows beyond those the Python search asks for")
    if record["band"] != record["python"]:
        failures.append(f"band {record['band']}, Python search {record['python']}")
    if record["target_seen"] != record["target"]:
        failures.append(f"target {record['target_seen']} at the end, {record['target']} applied")
    if record["done"] != 1 or record["error"] != 0:
        failures.append(f"done {record['done']} error {record['error']}")
    for index, (code, count) in enumerate(record["windows"]):
        ideal = frequencies[code] / search.PRESCALE * search.WINDOW_S
        if abs(count - ideal) > COUNT_TOLERANCE:
            failures.append(f"window {index} at code {code} latched {count}, the view's frequency gives {ideal:.2f}")
    return failures


def corner_run(corner, view, out, vvp, targets, reuse=False):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    frequencies, frequency_wall, frequency_cpu = measure_frequencies(folder, view, reuse)
    searches, wall, cpu = closed_run(folder, view, vvp, [search.target_count(target * 1e9) for target in targets], reuse)
    for record, target in zip(searches, targets):
        record["target_ghz"] = target
        record["failures"] = judge(record, frequencies)
    return {"corner": corner, "frequencies": frequencies, "searches": searches, "wall": wall, "cpu": cpu,
            "frequency_wall": frequency_wall, "frequency_cpu": frequency_cpu}


def table(results, errors):
    lines = ["| Corner | Target (GHz) | Target count | Windows, code:count | RTL code | Python code | Agreement |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        for record in result["searches"]:
            windows = " ".join(f"{code}:{count}" for code, count in record["windows"])
            agreement = "yes" if not record["failures"] else "miss: " + "; ".join(record["failures"])
            lines.append(f"| {result['corner']} | {record['target_ghz']:.4f} | {record['target']} | {windows} | "
                         f"{record['band']} | {record['python']} | {agreement} |")
    lines += ["", "| Corner | div16 x 16 at codes 0 to 7 (GHz) | Closed run wall (s) | Closed run CPU (s) | "
              "Frequency run wall (s) | Frequency run CPU (s) |", "|---|---|---|---|---|---|"]
    for result in results:
        frequencies = " ".join(f"{frequency / 1e9:.5f}" for frequency in result["frequencies"])
        times = [f"{value:.1f}" if value is not None else "reused" for value in
                 (result["wall"], result["cpu"], result["frequency_wall"], result["frequency_cpu"])]
        lines.append(f"| {result['corner']} | {frequencies} | {' | '.join(times)} |")
    for corner, error in errors:
        lines.append(f"\n{corner}: {error}")
    return "\n".join(lines) + "\n"


def compile_logic(out):
    commands = out / "timescale.f"
    # the Icarus bridge steps the logic in units of the top's time unit, so it must be 1 ps
    commands.write_text("+timescale+1ps/1ps\n")
    image = out / "band_select.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-f", str(commands), "-s", "calibration_top",
                            "-o", str(image), str(RTL), str(TOP)], capture_output=True, text=True)
    if build.returncode != 0:
        raise runs.SimulationError(f"iverilog failed:\n{build.stderr}")
    return image


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--views", default=str(ROOT / "views"))
    parser.add_argument("--out", default=str(ROOT / "build" / "calibration"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--targets", default=",".join(f"{target:g}" for target in TARGETS_GHZ))
    parser.add_argument("--reuse", default="", help="corners whose logs in --out are judged again without simulating")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    reused = set(filter(None, arguments.reuse.split(",")))
    if not reused <= set(corners):
        raise runs.SimulationError(f"--reuse names corners not run: {', '.join(sorted(reused - set(corners)))}")
    targets = [float(target) for target in arguments.targets.split(",")]

    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            raise runs.SimulationError(f"{tool} is not on the PATH")
    views = {corner: Path(arguments.views).resolve() / f"mystank_vco_{corner}.spice" for corner in corners}
    missing = [str(view) for view in views.values() if not view.is_file()]
    if missing:
        raise runs.SimulationError(f"no view {', '.join(missing)}")
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "band_select.vvp" if reused == set(corners) else compile_logic(out)

    started = time.monotonic()
    results, errors = [], []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {corner: pool.submit(corner_run, corner, views[corner], out, vvp, targets, corner in reused)
                for corner in corners}
        for corner, job in jobs.items():
            try:
                results.append(job.result())
            except runs.SimulationError as error:
                errors.append((corner, str(error)))
    text = table(results, errors)
    text += f"\nAll corners: {time.monotonic() - started:.0f} s of wall time, {WORKERS} ngspice at a time.\n"
    (out / "results.md").write_text(text)
    print(text, end="")

    misses = sum(1 for result in results for record in result["searches"] if record["failures"])
    if errors or misses:
        print(f"calibration: {len(errors)} corners failed to run, {misses} searches missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except runs.SimulationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
