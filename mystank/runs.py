import math
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DONE = "deck_done"

# ngspice reports that void a run even when it carries on
FATAL_LINES = re.compile(r"^error|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                         r"error on line|unknown subckt|could not find|cannot open", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the bench runs under signoff")
    return value


def corner_files():
    """Run folder, model header and cell netlist that signoff gives a command bench."""
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = (Path(setting(name)).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return folder, header, netlist


def deck_files(header, netlist):
    """Tokens of the files that every whole-circuit or block deck includes."""
    return {"HEADER": header, "NETLIST": netlist, "VCO": ROOT / "cells" / "vco.spice"}


def elapsed(started):
    """Wall time since started, from time.monotonic(), and the CPU time of every finished ngspice."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - started, usage.ru_utime + usage.ru_stime


def write_spiceinit(folder, header):
    """ngspice in the run folder loads the kit's OSDI models, found beside the model libraries."""
    libraries = re.findall(r"^\.lib\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not libraries:
        raise SimulationError(f"{header} names no model library")
    osdi = sorted((Path(libraries[0]).parent.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models beside {libraries[0]}")
    lines = ["set ng_nomodcheck", "set num_threads=1", *(f"osdi {path}" for path in osdi)]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(text, tokens, source):
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{source} keeps {', '.join(sorted(set(left)))}")
    return text


def write_deck(folder, template, name, tokens):
    template = Path(template)
    (Path(folder) / name).write_text(fill(template.read_text(), tokens, template.name))
    return name


def run_deck(folder, deck):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with {result.returncode} on {deck}, see {log}")
    fatal = FATAL_LINES.search(text)
    if fatal:
        raise SimulationError(f"{deck}: '{fatal.group(0)}', see {log}")
    if DONE not in text:
        raise SimulationError(f"{deck} did not finish, see {log}")
    return text


def run_all(jobs, workers):
    """Runs (folder, deck) pairs, at most workers at once, and returns their logs in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def printed(text, name, deck):
    values = printed_all(text, name, deck)
    return values[-1]


def printed_all(text, name, deck):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"{deck} printed no {name}")
    values = []
    for item in found:
        try:
            value = float(item)
        except ValueError:
            raise SimulationError(f"{deck} printed {name} = {item}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{deck} printed {name} = {item}")
        values.append(value)
    return values


def spice_list(values):
    return " ".join(f"{value:.6g}" for value in values)


def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines."""
    text = Path(netlist).read_text(errors="replace")
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt") and len(line.split()) > 1}


# varactor gates

def gate_devices(netlist, cell, gate):
    """Instances of the kit's PMOS in the cell's subcircuit whose gate terminal is on the named net."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError(f"{netlist} has no subcircuit {cell}")
    devices = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].lower() == "sg13_lv_pmos":
            if fields[2].lower() == gate:
                devices.append(fields[0].lower())
    return devices


# The growing swing pulls charge out of the varactor's well, and vtune would recover through its
# source resistance for several nanoseconds. The charge that the last run's well took is put back
# while the swing grows.
TUNE_INJECT = """let settle_tune_q = settle_known_tune_q
let settle_tune_drive = settle_tune_q/0.7e-9
alter @isettle_tune[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $&settle_tune_drive 1.0e-9 $&settle_tune_drive 1.02e-9 0 ]"""
TUNE_CARRY = """setplot $settle_wave
let settle_tune_current = (v(tune_src) - v(vtune))/1e3
let settle_tune_last = time[length(time) - 1]
meas tran settle_tune_fed integ settle_tune_current from=0 to=$&settle_tune_last
setplot const
let settle_known_tune_q = settle_tune_q + {$settle_wave}.settle_tune_fed
echo settle_tune_q = $&settle_known_tune_q"""


def settle_tokens(netlist, varactor, tankp, tankn, first, stop, step, final_cycles, min_end=0, save="",
                  gate_cap=6e-12, check=1.6e-9, overlap=False, tune_tolerance=0.0):
    """Tokens of a deck that settles the varactor gates of the instance at the given path.

    A varactor whose gates have no nets of their own (they sit on the tank) has nothing to settle,
    and its deck runs one plain transient with the tank nodes standing in for the gates.
    """
    devices = {side: gate_devices(netlist, "vco_varactor", f"gate{side}") for side in ("p", "n")}
    if not devices["p"] or not devices["n"]:
        end = max(min_end, first + (final_cycles + 2) * 0.5e-9)
        return {"SETTLED": False, "GATE_SOURCES": "", "SETTLE_START": "", "GATE_P": tankp, "GATE_N": tankn, "BIAS": f"{varactor}.bias",
                "WINDOW_START": "0",
                "LEAK_P": "0*time", "LEAK_N": "0*time", "LEAK_SAVE": "",
                "SETTLE": f"save {tankp} {tankn} {varactor}.bias {save}\ntran {step} {end} 0 {step}"}
    currents = {side: " + ".join(f"@n.{varactor}.{device}.nsg13_lv_pmos[{part}]"
                                 for device in names for part in ("igs", "igd", "igb"))
                for side, names in devices.items()}
    tokens = {"VARACTOR": varactor, "TANKP": tankp, "TANKN": tankn, "FIRST": first, "STOP": stop, "STEP": step,
              "FINAL_CYCLES": final_cycles, "MIN_END": min_end, "PULSES": 8, "SAVE": save, "GATE_CAP": gate_cap,
              "CHECK": check, "OVERLAP": int(overlap), "TUNE_TOL": tune_tolerance,
              "TUNE_MEAS": "\n".join(f"  meas tran settle_mean_{name} avg v({node}) from=$&settle_start to=$&settle_end"
                                     for name, node in (("tune", "vtune"), ("source", "tune_src")))
              if tune_tolerance else "  let settle_mean_tune = 0\n  let settle_mean_source = 0",
              "TUNE_INJECT": TUNE_INJECT if tune_tolerance else "", "TUNE_CARRY": TUNE_CARRY if tune_tolerance else "",
              "LEAK_P": currents["p"], "LEAK_N": currents["n"],
              "LEAK_SAVE": " ".join(currents["p"].split(" + ") + currents["n"].split(" + "))}
    return {"SETTLED": True, "GATE_P": f"{varactor}.gatep", "GATE_N": f"{varactor}.gaten", "BIAS": f"{varactor}.bias",
            "WINDOW_START": f"(time[length(time) - 1] - {final_cycles + 0.5:g}*const.settle_period)",
            "LEAK_P": currents["p"], "LEAK_N": currents["n"], "LEAK_SAVE": tokens["LEAK_SAVE"],
            "GATE_SOURCES": "\n".join([f"isettle_{side} 0 {varactor}.gate{side} dc 0 pwl(0 0 1 0)" for side in "pn"]
                                      + (["isettle_tune 0 vtune dc 0 pwl(0 0 1 0)"] if tune_tolerance else [])),
            "SETTLE_START": "\n".join(["* gate settling carried from run to run"]
                                      + [f"let settle_known_shift_{side} = 0" for side in "pn"]
                                      + [f"let settle_known_slope_{side} = {-1 / gate_cap:.6g}" for side in "pn"]
                                      + ["let settle_known_tune_q = 0"]),
            "SETTLE": fill((BENCHES / "settle.ctl").read_text(), tokens, "settle.ctl")}
