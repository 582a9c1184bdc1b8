import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mystank import measure
from views import generate

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
FAULT = ROOT / "tests" / "faults" / "stale_view_table.patch"
CODE, POINT = 3, 12


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on the PATH")
    return name


# synthetic model run

def write_run(folder, skip=None):
    tunes = generate.TUNES
    for corner_index, corner in enumerate(generate.CORNERS):
        run = folder / corner
        run.mkdir(parents=True)
        frequency = [[tune] + [2.8e9 - 7e7 * code - 2e8 * tune + 1e7 * corner_index for code in range(8)]
                     for tune in tunes]
        amplitude = [[tune] + [1.3 - 0.01 * code - 0.02 * tune for code in range(8)] for tune in tunes]
        np.savetxt(run / "model_curves.txt", frequency, fmt="%.9g", comments="",
                   header="vtune " + " ".join(f"f_code{code}" for code in range(8)))
        np.savetxt(run / "model_amplitudes.txt", amplitude, fmt="%.9g", comments="",
                   header="vtune " + " ".join(f"amp_code{code}" for code in range(8)))
        (run / "model_noise.txt").write_text(f"offset_hz pn_dbc\n1000000 {-118.5 - corner_index}\n")
    return folder


@pytest.fixture
def run(tmp_path):
    return write_run(tmp_path / "model")


# noise sizing

def test_fm_density_known_answer():
    # -100 dBc/Hz at 1 MHz is 2 (1e6)^2 1e-10 Hz^2/Hz of white FM
    assert generate.fm_density(-100, 1e6) == pytest.approx(200, rel=1e-12)
    assert generate.fm_density(-110, 1e6) == pytest.approx(20, rel=1e-12)
    assert generate.fm_density(-100, 2e6) == pytest.approx(800, rel=1e-12)


def test_held_sigma_known_answer():
    # variance times twice the step is the one-sided density
    assert generate.held_sigma(200, 50e-12) == pytest.approx(np.sqrt(2e12), rel=1e-12)
    with pytest.raises(generate.ViewError):
        generate.held_sigma(0, 50e-12)


# generator

def test_views_read_back_as_written(run, tmp_path):
    out = tmp_path / "views"
    generate.write(run, "test", out=out, fault=tmp_path / "fault.patch")
    tables = generate.read_run(run)
    for corner in generate.CORNERS:
        frequency, amplitude, sigma = generate.parse_spice_view(out / f"mystank_vco_{corner}.spice")
        assert frequency == pytest.approx(tables[corner].frequency, rel=1e-8)
        assert amplitude == pytest.approx(tables[corner].amplitude, rel=1e-8)
        assert sigma == pytest.approx(generate.held_sigma(tables[corner].fm_density, generate.NOISE_STEP), rel=1e-8)
    for corner, (frequency, amplitude, density) in generate.parse_sv_view(out / "mystank_vco.sv").items():
        assert frequency == pytest.approx(tables[corner].frequency, rel=1e-8)
        assert amplitude == pytest.approx(tables[corner].amplitude, rel=1e-8)
        assert density == pytest.approx(tables[corner].fm_density, rel=1e-8)


def test_views_name_their_generator_first(run, tmp_path):
    out = tmp_path / "views"
    generate.write(run, "python3 views/generate.py somewhere", out=out, fault=None)
    for path in out.iterdir():
        first = path.read_text().splitlines()[:3]
        assert "generated" in first[0]
        assert "python3 views/generate.py somewhere" in first[1]
        assert str(run) in first[2]


def test_committed_views_name_their_generator_first():
    for path in [*VIEWS.glob("mystank_vco_*.spice"), VIEWS / "mystank_vco.sv"]:
        first = path.read_text().splitlines()[:3]
        assert "generated" in first[0] and "views/generate.py" in first[1], path


@pytest.mark.parametrize("damage", ["missing_curves", "missing_amplitudes", "missing_noise", "garbled_row",
                                    "short_row", "not_finite", "no_header", "wrong_grid", "few_rows",
                                    "garbled_noise", "missing_corner", "codes_out_of_order"])
def test_generator_fails_on_a_damaged_table(run, tmp_path, damage):
    folder = run / "slow"
    curves = folder / "model_curves.txt"
    lines = curves.read_text().splitlines()
    if damage == "missing_curves":
        curves.unlink()
    elif damage == "missing_amplitudes":
        (folder / "model_amplitudes.txt").unlink()
    elif damage == "missing_noise":
        (folder / "model_noise.txt").unlink()
    elif damage == "garbled_row":
        lines[5] = lines[5].replace(lines[5].split()[3], "2.5e9x")
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "not_finite":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    elif damage == "no_header":
        lines = lines[1:]
    elif damage == "wrong_grid":
        lines[5] = "0.21 " + " ".join(lines[5].split()[1:])
    elif damage == "few_rows":
        lines = lines[:-1]
    elif damage == "garbled_noise":
        (folder / "model_noise.txt").write_text("offset_hz pn_dbc\n1000000 -118.x\n")
    elif damage == "missing_corner":
        shutil.rmtree(run / "fast_mos_slow_passives")
    elif damage == "codes_out_of_order":
        fields = lines[5].split()
        fields[1], fields[2] = fields[2], fields[1]
        lines[5] = " ".join(fields)
    if curves.exists():
        curves.write_text("\n".join(lines) + "\n")
    with pytest.raises(generate.ViewError):
        generate.read_run(run)
    out = tmp_path / "views"
    assert generate.main([str(run)], out=out, fault=tmp_path / "fault.patch") == 1
    assert not out.exists() and not (tmp_path / "fault.patch").exists()


# ngspice view

def view_deck(folder, step, stop, noise=0, code=CODE, tune=generate.TUNES[POINT]):
    bands = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
    (folder / "view.sp").write_text("\n".join([
        "view step test",
        f".include {VIEWS / 'mystank_vco_tt.spice'}",
        ".options method=gear reltol=1e-4 seed=7",
        "vdd vdd 0 1.2",
        f"vtune tune 0 {tune}",
        f"x1 vdd 0 tune {bands} outp outn div16 mystank_vco noise={noise}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop} 0 {step}",
        "let out = v(outp) - v(outn)",
        "let div = v(div16) - 0.6",
        "let phase = v(x1.phase)",
        "wrdata view.txt out div phase",
        ".endc",
        ".end", ""]))
    result = subprocess.run([tool("ngspice"), "-b", "view.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    return measure.read_table(folder / "view.txt", 4)


def test_view_frequency_does_not_depend_on_the_step(tmp_path):
    table, _, _ = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    expected = table[POINT, CODE]
    frequencies = {}
    for step in ("1p", "5p", "20p"):
        folder = tmp_path / step
        folder.mkdir()
        time, out, div, _ = view_deck(folder, step, "10n").T
        frequencies[step] = measure.frequency(time, out, 20)
    for step, value in frequencies.items():
        assert value == pytest.approx(frequencies["1p"], rel=1e-4), step
        assert value == pytest.approx(expected, rel=1e-4), step


def test_view_divider_is_the_carrier_over_16(tmp_path):
    table, _, _ = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    time, out, div, _ = view_deck(tmp_path, "20p", "60n").T
    assert measure.frequency(time, div, 8) * 16 == pytest.approx(table[POINT, CODE], rel=1e-4)
    assert div.max() == pytest.approx(0.6, abs=1e-9) and div.min() == pytest.approx(-0.6, abs=1e-9)


def test_view_noise_matches_the_estimate(tmp_path):
    # white FM spreads the phase error over an interval tau with a variance of S_f tau / 2 cycles^2
    table, _, sigma = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    density = 2 * sigma ** 2 * generate.NOISE_STEP
    time, _, _, phase = view_deck(tmp_path, "50p", "2u", noise=1).T
    error = phase - table[POINT, CODE] * time
    tau = 10e-9
    grid = np.arange(0, 2e-6 + tau / 2, tau)
    steps = np.diff(np.interp(grid, time, error))
    assert np.var(steps) / (density * tau / 2) == pytest.approx(1, abs=0.3)


def test_view_noise_is_off_with_the_parameter(tmp_path):
    table, _, _ = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    time, _, _, phase = view_deck(tmp_path, "50p", "200n", noise=0).T
    # wrdata keeps nine digits
    assert np.max(np.abs(phase - table[POINT, CODE] * time)) < 1e-8 * phase.max()


# SystemVerilog view

SV_BENCH = """
`timescale 1ps/1fs
module view_tb;
    real vtune, outp, outn;
    logic div16;
    real first;
    mystank_vco #(.CORNER("tt"), .STEP_PS(@STEP@), .NOISE(0)) dut (
        .vdd(1.2), .vss(0.0), .vtune(vtune), .band0(1'b1), .band1(1'b1), .band2(1'b0),
        .outp(outp), .outn(outn), .div16(div16));
    initial begin
        vtune = 0.6;
        repeat (2) @(posedge div16);
        first = $realtime;
        repeat (40) @(posedge div16);
        $display("div16_hz = %.12e", 40 / (($realtime - first) * 1e-12));
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("step", [1.0, 5.0, 20.0])
def test_sv_view_divider_follows_the_table(tmp_path, step):
    table, _, _ = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    bench = tmp_path / "view_tb.sv"
    bench.write_text(SV_BENCH.replace("@STEP@", f"{step}"))
    image = tmp_path / "view_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(VIEWS / "mystank_vco.sv"), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("div16_hz")]
    assert len(values) == 1, run.stdout + run.stderr
    assert values[0] * 16 == pytest.approx(table[POINT, CODE], rel=1e-6)


# planted fault

def test_fault_patch_shifts_one_entry(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(VIEWS, copy / "views")
    result = subprocess.run([tool("patch"), "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for corner in generate.CORNERS:
        name = f"mystank_vco_{corner}.spice"
        before, _, _ = generate.parse_spice_view(VIEWS / name)
        after, _, _ = generate.parse_spice_view(copy / "views" / name)
        changed = np.argwhere(np.abs(after / before - 1) > 1e-9)
        if corner == generate.FAULT_ENTRY[0]:
            assert changed.tolist() == [[generate.FAULT_ENTRY[2], generate.FAULT_ENTRY[1]]]
            ratio = after[tuple(changed[0])] / before[tuple(changed[0])]
            assert ratio == pytest.approx(1.002, abs=1e-8)
        else:
            assert changed.size == 0


SV_NOISE_BENCH = """
`timescale 1ps/1fs
module view_tb;
    real outp, outn;
    logic div16;
    real last;
    mystank_vco #(.CORNER("tt"), .STEP_PS(100.0), .NOISE(1), .SEED(7)) dut (
        .vdd(1.2), .vss(0.0), .vtune(0.6), .band0(1'b1), .band1(1'b1), .band2(1'b0),
        .outp(outp), .outn(outn), .div16(div16));
    initial begin
        repeat (2) @(posedge div16);
        last = $realtime;
        repeat (400) begin
            @(posedge div16);
            $display("period_ps = %.6f", $realtime - last);
            last = $realtime;
        end
        $finish;
    end
endmodule
"""


def test_sv_view_noise_matches_the_estimate(tmp_path):
    table, _, _ = generate.parse_spice_view(VIEWS / "mystank_vco_tt.spice")
    density = generate.parse_sv_view(VIEWS / "mystank_vco.sv")["tt"][2]
    frequency = table[POINT, CODE]
    bench = tmp_path / "view_tb.sv"
    bench.write_text(SV_NOISE_BENCH)
    image = tmp_path / "view_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(VIEWS / "mystank_vco.sv"), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    periods = np.array([float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("period_ps")])
    assert periods.size == 400, run.stdout + run.stderr
    # each period's phase error has the variance S_f T / 2 in cycles^2
    cycles = periods * 1e-12 * frequency
    assert np.mean(cycles) == pytest.approx(16, rel=1e-5)
    assert np.var(cycles) / (density * 16 / frequency / 2) == pytest.approx(1, abs=0.3)
