#!/usr/bin/env python3
"""Writes the VCO's behavioural views from the model bench's run folders, one a corner.

    python3 views/generate.py build/signoff/vco/spec/model
"""

import argparse
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
FAULT = ROOT / "tests" / "faults" / "stale_view_table.patch"
CORNERS = ("tt", "slow", "fast", "slow_mos_fast_passives", "fast_mos_slow_passives")
CODES = 8
TUNES = np.linspace(0.0, 1.2, 25)
SUBCIRCUIT = "mystank_vco"
PINS = "vdd vss vtune band0 band1 band2 outp outn div16"

# white FM of the ngspice view, a new gaussian value every NOISE_STEP
NOISE_STEP = 50e-12
# div16 ramps while |sin(2 pi phase / 16)| < DIVIDER_EDGE, about a quarter of a carrier cycle
DIVIDER_EDGE = 0.05
# the planted fault's entry: corner, code and vtune point, shifted by 0.2%
FAULT_ENTRY = ("tt", 3, 12)
FAULT_SHIFT = 1.002


class ViewError(Exception):
    pass


@dataclass
class Corner:
    frequency: np.ndarray  # Hz, a row a vtune point of TUNES, a column a code
    amplitude: np.ndarray  # V, peak differential, same shape
    offset: float  # Hz, where the phase-noise estimate is taken
    phase_noise: float  # dBc/Hz at offset

    @property
    def fm_density(self):
        """One-sided density of white frequency noise, Hz^2/Hz, that gives the estimate at the offset."""
        return fm_density(self.phase_noise, self.offset)


def fm_density(phase_noise_dbc, offset):
    """White FM gives L(offset) = S_f / (2 offset^2), with S_f one-sided in Hz^2/Hz."""
    if not offset > 0 or not math.isfinite(phase_noise_dbc):
        raise ViewError(f"no FM density for {phase_noise_dbc} dBc/Hz at {offset} Hz")
    return 2 * offset ** 2 * 10 ** (phase_noise_dbc / 10)


def held_sigma(density, step):
    """Standard deviation of a value held for step seconds whose low-frequency density is density.

    A held sequence of variance s^2 has the one-sided density 2 s^2 step at low frequency.
    """
    if not density > 0 or not step > 0:
        raise ViewError(f"no noise sequence for {density} Hz^2/Hz and a {step} s step")
    return math.sqrt(density / (2 * step))


# model bench tables

def read_tunes_table(path, prefix, low, high):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    expected = ["vtune"] + [f"{prefix}{code}" for code in range(CODES)]
    if not lines or lines[0] != expected:
        raise ViewError(f"{path} does not begin with the columns {' '.join(expected)}")
    if len(lines) - 1 != TUNES.size:
        raise ViewError(f"{path} holds {len(lines) - 1} rows, expected {TUNES.size}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(expected):
            raise ViewError(f"{path} row {number} has {len(fields)} columns, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ViewError(f"{path} row {number} is not a row of numbers: {' '.join(fields)[:80]}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ViewError(f"{path} holds a value that is not finite")
    if np.max(np.abs(table[:, 0] - TUNES)) > 1e-9:
        raise ViewError(f"{path} is not on the vtune grid of 25 points from 0 to 1.2 V")
    values = table[:, 1:]
    if values.min() <= low or values.max() >= high:
        raise ViewError(f"{path} holds values outside {low:g} to {high:g}")
    return values


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["offset_hz", "pn_dbc"] or len(lines[1]) != 2:
        raise ViewError(f"{path} is not a line offset_hz pn_dbc and one row of two numbers")
    try:
        offset, level = (float(field) for field in lines[1])
    except ValueError:
        raise ViewError(f"{path} holds a row that is not numbers: {' '.join(lines[1])[:80]}") from None
    if not (offset > 0 and math.isfinite(offset) and -200 < level < -50):
        raise ViewError(f"{path}: {level} dBc/Hz at {offset} Hz is not a phase-noise estimate")
    return offset, level


def read_corner(folder):
    folder = Path(folder)
    frequency = read_tunes_table(folder / "model_curves.txt", "f_code", 1e9, 1e10)
    amplitude = read_tunes_table(folder / "model_amplitudes.txt", "amp_code", 0.0, 5.0)
    if np.any(np.diff(frequency, axis=1) >= 0):
        raise ViewError(f"{folder / 'model_curves.txt'}: the frequency does not fall from each code to the next")
    return Corner(frequency, amplitude, *read_noise(folder / "model_noise.txt"))


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ViewError(f"{folder} is not a folder")
    return {corner: read_corner(folder / corner) for corner in CORNERS}


def run_digest(folder):
    """Short digest of the input tables, which names the run that a view was made from."""
    digest = hashlib.sha256()
    for corner in CORNERS:
        for name in ("model_curves.txt", "model_amplitudes.txt", "model_noise.txt"):
            digest.update((Path(folder) / corner / name).read_bytes())
    return digest.hexdigest()[:12]


# ngspice view

def table_source(name, node, values, scale):
    """B-source of one code's table, five points a line."""
    pairs = [f"{tune:.4g}, {value / scale:.9g}" for tune, value in zip(TUNES, values)]
    lines = [", ".join(pairs[start:start + 5]) for start in range(0, len(pairs), 5)]
    return [f"{name} {node} 0 v = pwl(v(vt),"] + [f"+ {line}," for line in lines[:-1]] + [f"+ {lines[-1]})"]


def select(prefix):
    """Nested choice of the code's node from the three bit nodes."""
    def branch(bit, code):
        if bit < 0:
            return f"v({prefix}{code})"
        return f"(v(bit{bit}) > 0.5 ? {branch(bit - 1, code + 2 ** bit)} : {branch(bit - 1, code)})"
    return branch(2, 0)


def spice_view(corner, data, header):
    sigma = held_sigma(data.fm_density, NOISE_STEP)
    lines = [*(f"* {line}" for line in header),
             f"* corner {corner}, phase-noise estimate {data.phase_noise:.4f} dBc/Hz at {data.offset / 1e6:g} MHz,",
             f"* white FM of {data.fm_density:.6g} Hz^2/Hz",
             "",
             f".subckt {SUBCIRCUIT} {PINS} noise=1",
             "",
             "* vtune clamped to the table, band pins read against vdd/2",
             "bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)",
             *(f"bbit{bit} bit{bit} 0 v = v(band{bit}, vss) > v(vdd, vss)/2 ? 1 : 0" for bit in range(3)),
             "",
             "* frequency per code in GHz"]
    for code in range(CODES):
        lines += table_source(f"bf{code}", f"f{code}", data.frequency[:, code], 1e9)
    lines += ["", "* peak differential amplitude per code in V"]
    for code in range(CODES):
        lines += table_source(f"ba{code}", f"a{code}", data.amplitude[:, code], 1.0)
    lines += ["",
              f"bf f 0 v = {select('f')}",
              f"ba a 0 v = {select('a')}",
              "",
              "* white FM in Hz",
              f"vfm fm 0 dc 0 trrandom(2 {NOISE_STEP:.6g} 0 {{{sigma:.9g}*noise}} 0)",
              "",
              "* phase in cycles, a current in GHz into 1 nF",
              "bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0",
              "cphase phase 0 1n",
              "rphase phase 0 1e15",
              "",
              "* outputs",
              "boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))",
              "boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))",
              f"bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/{2 * DIVIDER_EDGE:g}, 0), 1)",
              "",
              f".ends {SUBCIRCUIT}",
              ""]
    return "\n".join(lines)


def parse_spice_view(path):
    """Frequency and amplitude tables and the FM sigma of a written ngspice view."""
    text = Path(path).read_text(errors="replace")
    tables = {}
    for kind, scale in (("f", 1e9), ("a", 1.0)):
        columns = []
        for code in range(CODES):
            found = re.search(rf"^b{kind}{code} {kind}{code} 0 v = pwl\(v\(vt\),\n((?:\+ .*\n)+)", text, re.MULTILINE)
            if not found:
                raise ViewError(f"{path} has no table b{kind}{code}")
            numbers = re.findall(r"[-+0-9.eE]+", found.group(1).replace("+ ", " "))
            values = np.array([float(number) for number in numbers])
            if values.size != 2 * TUNES.size or np.max(np.abs(values[0::2] - TUNES)) > 1e-9:
                raise ViewError(f"{path}: table b{kind}{code} is not on the vtune grid")
            columns.append(values[1::2] * scale)
        tables[kind] = np.array(columns).T
    found = re.search(r"^vfm fm 0 dc 0 trrandom\(2 \S+ 0 \{(\S+)\*noise\} 0\)", text, re.MULTILINE)
    if not found:
        raise ViewError(f"{path} has no FM source")
    return tables["f"], tables["a"], float(found.group(1))


# SystemVerilog view

def sv_view(run, header):
    points = TUNES.size
    lines = [*(f"// {line}" for line in header),
             "",
             "`ifndef SYNTHESIS",
             "`timescale 1ps/1fs",
             "",
             f"module {SUBCIRCUIT} #(",
             '    parameter CORNER = "tt",',
             "    parameter real STEP_PS = 5.0,",
             "    parameter NOISE = 1,",
             "    parameter integer SEED = 1",
             ") (",
             "    input real vdd,",
             "    input real vss,",
             "    input real vtune,",
             "    input logic band0,",
             "    input logic band1,",
             "    input logic band2,",
             "    output real outp,",
             "    output real outn,",
             "    output logic div16",
             ");",
             "",
             f"    localparam integer POINTS = {points};",
             f"    localparam real TUNE_STEP = {TUNES[1] - TUNES[0]:.6g};",
             "",
             "    // tables, corner by corner, code by code, vtune rising",
             f"    real frequency_table [0:{len(CORNERS) * CODES * points - 1}];",
             f"    real amplitude_table [0:{len(CORNERS) * CODES * points - 1}];",
             f"    real fm_density [0:{len(CORNERS) - 1}];",
             "    integer corner;",
             "",
             "    initial begin"]
    for index, corner in enumerate(CORNERS):
        data = run[corner]
        lines.append(f"        // {corner}, {data.phase_noise:.4f} dBc/Hz at {data.offset / 1e6:g} MHz")
        lines.append(f"        fm_density[{index}] = {data.fm_density:.9g};")
        for code in range(CODES):
            base = (index * CODES + code) * points
            for point in range(points):
                lines.append(f"        frequency_table[{base + point}] = {data.frequency[point, code]:.9g}; "
                             f"amplitude_table[{base + point}] = {data.amplitude[point, code]:.9g};")
    lines += ["    end",
              "",
              "    initial begin",
              *(f'        {"if" if index == 0 else "else if"} (CORNER == "{corner}") corner = {index};'
                for index, corner in enumerate(CORNERS)),
              '        else $fatal(1, "mystank_vco: no corner %0s", CORNER);',
              "    end",
              "",
              "    // linear in vtune, clamped to 0 to 1.2 V",
              "    function automatic real lookup(input integer kind, input integer code, input real tune);",
              "        integer base, point;",
              "        real clamped, weight, low, high;",
              "        clamped = tune < 0.0 ? 0.0 : (tune > 1.2 ? 1.2 : tune);",
              "        point = $rtoi(clamped / TUNE_STEP);",
              "        if (point > POINTS - 2) point = POINTS - 2;",
              "        weight = clamped / TUNE_STEP - point;",
              "        base = (corner * 8 + code) * POINTS + point;",
              "        low = kind == 0 ? frequency_table[base] : amplitude_table[base];",
              "        high = kind == 0 ? frequency_table[base + 1] : amplitude_table[base + 1];",
              "        lookup = low + (high - low) * weight;",
              "    endfunction",
              "",
              "    function automatic integer code_of();",
              "        code_of = 0;",
              "        if (band0 === 1'b1) code_of += 1;",
              "        if (band1 === 1'b1) code_of += 2;",
              "        if (band2 === 1'b1) code_of += 4;",
              "    endfunction",
              "",
              "    // The phase advances at the frequency held over each segment, a sample step or up to the",
              "    // next half cycle of div16, so the divider's edges fall at exact times whatever STEP_PS is.",
              "    real phase, frequency, amplitude, segment, noise_cycles, last;",
              "    integer seed;",
              "    initial begin",
              "        phase = 0.0;",
              "        seed = SEED;",
              "        div16 = 1'b1;",
              "        last = $realtime;",
              "        #0;",
              "        forever begin",
              "            frequency = lookup(0, code_of(), vtune - vss);",
              "            amplitude = lookup(1, code_of(), vtune - vss);",
              "            outp = (vdd + vss) / 2 + amplitude / 2 * $cos(2 * 3.14159265358979 * phase);",
              "            outn = (vdd + vss) / 2 - amplitude / 2 * $cos(2 * 3.14159265358979 * phase);",
              "            // whole femtoseconds, rounded up, so that a segment never stops short of an edge",
              "            segment = $ceil((8.0 - (phase - 8.0 * $floor(phase / 8.0))) / frequency * 1e15) / 1e3;",
              "            if (segment > STEP_PS) segment = STEP_PS;",
              "            #(segment);",
              "            noise_cycles = 0.0;",
              "            if (NOISE) noise_cycles = $dist_normal(seed, 0, 1000000) / 1e6",
              "                * $sqrt(fm_density[corner] * ($realtime - last) * 1e-12 / 2);",
              "            phase = phase + frequency * ($realtime - last) * 1e-12 + noise_cycles;",
              "            last = $realtime;",
              "            if (phase >= 16.0 - 1e-9) phase = phase - 16.0;",
              "            div16 = phase < 8.0 - 1e-9 ? 1'b1 : 1'b0;",
              "        end",
              "    end",
              "",
              "endmodule",
              "",
              "`endif",
              ""]
    return "\n".join(lines)


def parse_sv_view(path):
    """Frequency and amplitude tables and the FM density of each corner of a written SystemVerilog view."""
    text = Path(path).read_text(errors="replace")
    frequency = dict((int(index), float(value)) for index, value in
                     re.findall(r"frequency_table\[(\d+)\] = ([-+0-9.eE]+);", text))
    amplitude = dict((int(index), float(value)) for index, value in
                     re.findall(r"amplitude_table\[(\d+)\] = ([-+0-9.eE]+);", text))
    density = dict((int(index), float(value)) for index, value in
                   re.findall(r"fm_density\[(\d+)\] = ([-+0-9.eE]+);", text))
    size = len(CORNERS) * CODES * TUNES.size
    if sorted(frequency) != list(range(size)) or sorted(amplitude) != list(range(size)) \
            or sorted(density) != list(range(len(CORNERS))):
        raise ViewError(f"{path} does not hold every table entry exactly once")
    tables = {}
    for index, corner in enumerate(CORNERS):
        def block(values):
            return np.array([[values[(index * CODES + code) * TUNES.size + point] for code in range(CODES)]
                             for point in range(TUNES.size)])
        tables[corner] = block(frequency), block(amplitude), density[index]
    return tables


# stale-table fault

def fault_patch(original, name):
    """Unified diff that shifts one frequency entry of a written ngspice view by FAULT_SHIFT."""
    corner, code, point = FAULT_ENTRY
    lines = original.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f"bf{code} f{code} 0 v = pwl("))
    row = start + 1 + point // 5
    old = lines[row]
    numbers = old[2:].rstrip(",)").split(", ")
    numbers[2 * (point % 5) + 1] = f"{float(numbers[2 * (point % 5) + 1]) * FAULT_SHIFT:.9g}"
    new = "+ " + ", ".join(numbers) + old[len(old.rstrip(",)")):]
    first = max(row - 3, 0)
    last = min(row + 4, len(lines))
    context = lines[first:last]
    body = [(" " + line) if number != row else None for number, line in enumerate(context, first)]
    at = row - first
    hunk = [*body[:at], "-" + old, "+" + new, *body[at + 1:]]
    return "\n".join([
        "deliberate test bug, written by views/generate.py beside the views it shifts: one entry of the",
        f"ngspice view's table at {corner} (code {code}, vtune {TUNES[point]:.4g} V) moved by "
        f"{(FAULT_SHIFT - 1) * 100:.1g}%, so that the views are",
        "stale against the model run they were generated from.",
        "",
        f"--- a/views/{name}",
        f"+++ b/views/{name}",
        f"@@ -{first + 1},{last - first} +{first + 1},{last - first} @@",
        *hunk,
        ""])


# files

def header_lines(folder, command):
    return ["generated file, do not edit",
            f"written by `{command}`",
            f"from the model bench's run folders in {folder} (input tables sha256 {run_digest(folder)})"]


def write(folder, command, out=VIEWS, fault=FAULT):
    run = read_run(folder)
    header = header_lines(folder, command)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in CORNERS:
        path = out / f"{SUBCIRCUIT}_{corner}.spice"
        path.write_text(spice_view(corner, run[corner], header))
        written.append(path)
    path = out / f"{SUBCIRCUIT}.sv"
    path.write_text(sv_view(run, header))
    written.append(path)
    if fault:
        name = f"{SUBCIRCUIT}_{FAULT_ENTRY[0]}.spice"
        Path(fault).write_text(fault_patch((out / name).read_text(), name))
        written.append(Path(fault))
    return written


def main(argv=None, out=VIEWS, fault=FAULT):
    parser = argparse.ArgumentParser(description="write the VCO's behavioural views from the model bench's output")
    parser.add_argument("folder", help="the model bench's output, a run folder a corner (build/signoff/vco/spec/model)")
    arguments = parser.parse_args(argv)
    command = "python3 views/generate.py " + arguments.folder
    try:
        for path in write(Path(arguments.folder), command, out, fault):
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
