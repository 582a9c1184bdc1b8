import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import sweep_post
from mystank import runs
from mystank.measure import MeasurementError

WORKERS = 6
CODES = range(8)
STRESS = ("pair_n_vgs_v", "pair_n_vgd_v", "pair_p_vsg_v", "switch_a_vgd_v", "switch_b_vgd_v", "varactor_vgw_v",
          "buffer_vgd_v", "buffer_vgs_v")
PROBES = "xvco.src vdd vtune outp xvco.xbuf.gatep xvco.xcore.xarray.xu0_sa xvco.xcore.xarray.xu0_sb"

# Runs start from the operating point with a kick, and the tank is steady by 1.5 ns. The gates are
# checked over whole cycles in the 1.2 ns before 2.8 ns, and the measuring window may start with the
# check that passed.
TIMING = {"first": 2.8e-9, "check": 1.2e-9, "overlap": True, "stop": 40e-9, "step": "2p",
          "final_cycles": sweep_post.CYCLES, "gate_cap": 5.3e-12}


def plain_deck(folder, deck, header, netlist, name):
    """A deck written for signoff, with the models and cells that signoff would add."""
    lines = Path(deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(Path(deck).parent / match.group(1)).resolve()}",
                   line) for line in lines[1:]]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
    (Path(folder) / name).write_text(text)
    return name


def gate_tokens(netlist):
    return runs.settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", save=PROBES, **TIMING)


def tune_jobs(folder, header, netlist, tunes_mv, settle):
    """One deck a tuning voltage, running the eight codes in turn."""
    jobs = []
    for tune in tunes_mv:
        run_folder = folder / f"vt{tune}"
        runs.write_spiceinit(run_folder, header)
        deck = runs.write_deck(run_folder, runs.BENCHES / "sweep.sp", f"sweep_vt{tune}.sp", {
            **runs.deck_files(header, netlist), "TUNE_MV": tune, "OUT": folder, **settle})
        jobs.append((run_folder, deck))
    return jobs


def show_stress(logs, tunes_mv):
    stress = {name: max(runs.printed(log, name, f"sweep_vt{tune}.sp") for tune, log in zip(tunes_mv, logs))
              for name in STRESS}
    for name, value in stress.items():
        print(f"{name} = {value:.6g}")
    print(f"stress_max_v = {max(stress.values()):.6g}")


def at_supply():
    """Device stress of every code with vtune driven to the supply, a run outside CI."""
    folder, header, netlist = runs.corner_files()
    supply_mv = round(float(runs.setting("SIGNOFF_VDD")) * 1000)
    logs = runs.run_all(tune_jobs(folder, header, netlist, (supply_mv,), gate_tokens(netlist)), WORKERS)
    print(f"vtune_mv = {supply_mv}")
    show_stress(logs, (supply_mv,))
    return 0


def main():
    started = time.monotonic()
    folder, header, netlist = runs.corner_files()
    settle = gate_tokens(netlist)
    jobs = tune_jobs(folder, header, netlist, sweep_post.TUNE_MV, settle)
    power_folder = folder / "power_up"
    runs.write_spiceinit(power_folder, header)
    jobs.append((power_folder, runs.write_deck(power_folder, runs.BENCHES / "power_up.sp", "power_up.sp", {
        **runs.deck_files(header, netlist), "OUT": folder, **settle})))
    source_folder = folder / "source"
    runs.write_spiceinit(source_folder, header)
    source = plain_deck(source_folder, runs.BENCHES / "source_node.sp", header, netlist, "source_node.sp")
    jobs.append((source_folder, source))

    logs = runs.run_all(jobs, WORKERS)
    (source_folder / "source_node.txt").replace(folder / "source_node.txt")

    # gate settling of each run, in the order of the codes
    rows = []
    for tune, log in zip(sweep_post.TUNE_MV, logs):
        deck = f"sweep_vt{tune}.sp"
        values = [runs.printed_all(log, f"settle_{name}", deck)
                  for name in ("feed_ohm", "gate_cap", "first_p", "first_n", "pulses")]
        if any(len(column) != len(CODES) for column in values):
            raise runs.SimulationError(f"{deck} settled {len(values[0])} of {len(CODES)} runs")
        for code in CODES:
            feed, cap, first_p, first_n, pulses = (column[code] for column in values)
            rows.append(f"{code} {tune} {feed:.6g} {cap:.6g} {(first_p + first_n) / 2:.6g} {pulses:.0f}")
    (folder / "sweep_gates.txt").write_text("code tune_mv feed_ohm gate_cap_f first_error_v pulses\n"
                                            + "\n".join(rows) + "\n")

    status = sweep_post.main()

    # peak device stress over every code
    show_stress(logs[:len(sweep_post.TUNE_MV)], sweep_post.TUNE_MV)
    pulses = sum(sum(runs.printed_all(log, "settle_pulses", f"sweep_vt{tune}.sp"))
                 for tune, log in zip(sweep_post.TUNE_MV, logs))
    print(f"settle_pulses = {pulses:.0f}")
    for name in ("f_src_ghz", "z_src_ohm"):
        print(f"{name} = {runs.printed(logs[-1], name, 'source_node.sp'):.6g}")

    wall, cpu = runs.elapsed(started)
    print(f"sweep_wall_s = {wall:.4g}")
    print(f"sweep_cpu_s = {cpu:.4g}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(at_supply() if "--at-supply" in sys.argv else main())
    except (runs.SimulationError, MeasurementError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
