import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank import runs
from sweep import PROBES, STRESS, TIMING
from sweep_post import CYCLES
from mystank.measure import MeasurementError, amplitude, gate_offset, read_table

WORKERS = 2

# tuning voltages in mV by code, in the sweep's order. At fast and -40 C the pairs and the buffer peak
# at code 0 and 0 mV, the varactor at 1200 mV, and the switch of xu0 in an odd code at 0 mV, where it
# is on; code 3 reads highest of the odd codes run alone.
POINTS = {0: (0, 1200), 3: (0,)}


def point_jobs(folder, header, netlist, settle):
    jobs = []
    for code, tunes in POINTS.items():
        run_folder = folder / f"code{code}"
        runs.write_spiceinit(run_folder, header)
        deck = runs.write_deck(run_folder, runs.BENCHES / "stress.sp", f"stress_code{code}.sp", {
            **runs.deck_files(header, netlist), "CODE": code, "OUT": folder,
            "BIT0": code & 1, "BIT1": (code >> 1) & 1, "BIT2": (code >> 2) & 1,
            "TUNES_MV": runs.spice_list(tunes), **settle})
        jobs.append((run_folder, deck))
    return jobs


def run_values(log, code, name):
    """One printed value of the deck of a code for each of its tuning voltages, in order."""
    deck = f"stress_code{code}.sp"
    values = runs.printed_all(log, name, deck)
    if len(values) != len(POINTS[code]):
        raise runs.SimulationError(f"{deck} printed {name} {len(values)} times for {len(POINTS[code])} runs")
    return values


def peak_stress(logs):
    """Largest of each stress figure over every run, by name, from the deck logs by code."""
    if sorted(logs) != sorted(POINTS):
        raise runs.SimulationError(f"stress runs of codes {sorted(logs)} for codes {sorted(POINTS)}")
    peaks = dict.fromkeys(STRESS, float("-inf"))
    for code, log in logs.items():
        tunes = run_values(log, code, "stress_tune_mv")
        if [round(tune) for tune in tunes] != list(POINTS[code]):
            raise runs.SimulationError(f"stress_code{code}.sp ran {tunes} mV for {list(POINTS[code])}")
        for name in STRESS:
            values = run_values(log, code, name)
            if min(values) < 0:
                raise runs.SimulationError(f"stress_code{code}.sp printed {name} = {min(values)}")
            peaks[name] = max(peaks[name], *values)
    return peaks


def main():
    started = time.monotonic()
    folder, header, netlist = runs.corner_files()
    settle = runs.settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", save=PROBES, **TIMING)
    logs = dict(zip(POINTS, runs.run_all(point_jobs(folder, header, netlist, settle), WORKERS)))

    peaks = peak_stress(logs)
    for name, value in peaks.items():
        print(f"{name} = {value:.6g}")
    print(f"stress_max_v = {max(peaks.values()):.6g}")

    # amplitude of each run, and its gates against their settled level
    offsets = []
    for code, tunes in POINTS.items():
        feeds = run_values(logs[code], code, "settle_feed_ohm") if settle["SETTLED"] else [None] * len(tunes)
        for tune, feed in zip(tunes, feeds):
            table = read_table(folder / f"stress_code{code}_vt{tune}.txt", 8)
            times, tankp, tankn, gatep, gaten, bias, leakp, leakn = table.T
            print(f"amp_code{code}_vt{tune}_v = {amplitude(times, tankp - tankn, CYCLES):.6g}")
            if feed is not None:
                offsets.append(gate_offset(times, tankp - tankn, (gatep, gaten), bias, (leakp, leakn), feed, CYCLES))
    if offsets:
        print(f"gate_offset_mv = {max(offsets) * 1e3:.4g}")

    wall, cpu = runs.elapsed(started)
    print(f"stress_wall_s = {wall:.4g}")
    print(f"stress_cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.SimulationError, MeasurementError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
