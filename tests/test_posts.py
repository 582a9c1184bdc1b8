import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# band edges in GHz at vtune 1.2 V, code 7 first, with the narrowest overlap between codes 4 and 3
LOW_EDGES = [2.10, 2.18, 2.26, 2.34, 2.43, 2.51, 2.59, 2.67]
SPAN = 0.16
# share of the span above each band's low edge, by vtune in mV
TUNE_SHARE = {0: 1.0, 200: 0.8, 600: 0.45, 1000: 0.15, 1200: 0.0}


def uneven_time(end, seed):
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(end / 1e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[:np.searchsorted(time, end) + 1]


def write_run(path, time, *columns):
    names = ["time", "tankp", "tankn", "divp", "divn", "power"][:len(columns) + 1]
    np.savetxt(path, np.column_stack((time,) + columns), fmt="%.9e", header=" ".join(names), comments="")


def write_tank(path, time, differential, common=0.6):
    write_run(path, time, common + differential / 2, common - differential / 2)


# gates 0.5 mV and -1.5 mV off a 0.2 V bias raised 2 mV by 1 nA in a 2 Mohm feed
FEED_OHM = 2e6


def gate_columns(time, frequency, offsets=(0.5e-3, -1.5e-3)):
    swing = 0.4 * np.sin(2 * np.pi * frequency * time)
    bias = np.full_like(time, 0.2)
    leak = 1e-9 + 2e-9 * np.cos(2 * np.pi * frequency * time)
    return (0.202 + offsets[0] + swing, 0.202 + offsets[1] - swing, bias, leak, leak)


def write_sweep_run(path, time, differential, frequency, common=0.6):
    np.savetxt(path, np.column_stack((time, common + differential / 2, common - differential / 2,
                                      *gate_columns(time, frequency))),
               fmt="%.9e", header="time tankp tankn gatep gaten bias leakp leakn", comments="")


def run(script, folder, *arguments):
    result = subprocess.run([sys.executable, str(BENCHES / script), *arguments], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "doAnalyses: TRAN:  Timestep too small"
    path.write_text("\n".join(lines) + "\n")


# sweep

def write_gates(folder, odd_level, gate_cap=5e-12):
    # odd codes sit odd_level above their settled level and even codes on it
    rows = [f"{code} {tune} {FEED_OHM} {gate_cap} {-odd_level * (code % 2)} 3" for code in range(8) for tune in TUNE_SHARE]
    (folder / "sweep_gates.txt").write_text("code tune_mv feed_ohm gate_cap_f first_error_v pulses\n"
                                            + "\n".join(rows) + "\n")


def write_power_up(folder, offset):
    f = 2.7e9
    time = uneven_time(20.3 / f, seed=5)
    write_sweep_run(folder / "power_up.txt", time, 0.5 * np.sin(2 * np.pi * f * time), f)
    if offset:
        table = np.loadtxt(folder / "power_up.txt", skiprows=1)
        table[:, 3:5] += offset
        np.savetxt(folder / "power_up.txt", table, fmt="%.9e", header="time tankp tankn gatep gaten bias leakp leakn",
                   comments="")


@pytest.fixture
def sweep(tmp_path):
    for code, low in zip(range(7, -1, -1), LOW_EDGES):
        for tune, share in TUNE_SHARE.items():
            f = low + SPAN * share
            time = uneven_time(20.3 / (f * 1e9), seed=10 * code + tune)
            peak = 0.35 if (code, tune) == (1, 0) else 0.8 - 0.02 * code
            write_sweep_run(tmp_path / f"sweep_code{code}_vt{tune}.txt", time,
                            peak * np.sin(2 * np.pi * f * 1e9 * time), f * 1e9)
    write_gates(tmp_path, 0.005)
    write_power_up(tmp_path, 0.0)
    # source node peaking at 4.6 GHz, linear on each side
    frequencies = np.linspace(1e9, 20e9, 381)
    magnitudes = 80 * np.clip(1 - np.abs(frequencies - 4.6e9) / 4e9, 0.05, None)
    np.savetxt(tmp_path / "source_node.txt", np.column_stack((frequencies, magnitudes)), fmt="%.9e",
               header="frequency z", comments="")
    return tmp_path


def test_sweep_figures(sweep):
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["f_code4_vt1200_ghz"] == pytest.approx(2.34, rel=1e-4)
    assert figures["f_code4_vt0_ghz"] == pytest.approx(2.50, rel=1e-4)
    assert figures["f_code4_vt600_ghz"] == pytest.approx(2.412, rel=1e-4)
    assert figures["f_low_ghz"] == pytest.approx(2.10, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(2.83, rel=1e-4)
    assert figures["overlap_pct"] == pytest.approx(0.07 / SPAN * 100, rel=1e-3)
    assert figures["amp_min_v"] == pytest.approx(0.35, rel=2e-3)
    assert figures["gate_offset_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["gate_offset_code4_vt600_mv"] == pytest.approx(1.5, abs=0.02)


def test_sweep_source_node(sweep):
    # twice 2.10 GHz is 0.4 GHz below the peak, twice 2.83 GHz is 1.06 GHz above it
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["z_src_2f_low_ratio"] == pytest.approx(0.9, abs=1e-3)
    assert figures["z_src_2f_high_ratio"] == pytest.approx(1 - 1.06 / 4, abs=1e-3)
    assert figures["z_src_ratio_min"] == pytest.approx(1 - 1.06 / 4, abs=1e-3)


def test_sweep_gate_memory(sweep):
    # a change from an even to an odd code leaves the gates 10 mV off, and df/dvtune is -130 MHz/V
    write_gates(sweep, 0.01)
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["gate_tau_us"] == pytest.approx(10, rel=1e-4)
    assert figures["cal_gate_error_mhz"] == pytest.approx(1.3, abs=0.01)
    assert figures["window_margin_mhz"] == pytest.approx(-4.5 - 1.3, abs=0.05)


def test_sweep_power_up(sweep):
    # at a 10 us gate time constant nothing of 0.3 V at power-up is left after the 204.8 us wait
    write_power_up(sweep, -0.3)
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["gate_power_up_mv"] == pytest.approx(-300.5, abs=0.05)
    assert figures["cal_gate_error_power_up_mhz"] == pytest.approx(0, abs=1e-4)
    assert figures["cal_gate_error_code_change_mhz"] == pytest.approx(0.65, abs=0.01)
    assert figures["cal_gate_error_mhz"] == pytest.approx(0.65, abs=0.01)


def test_sweep_power_up_slow_feed(sweep):
    # at 50 us, 5.0 mV is left for the first window, and it adds to the 5 mV step into an odd code
    # two windows later: (0.3 exp(-4.096) 0.9324^2 + 0.005) 130 MHz/V
    write_gates(sweep, 0.005, gate_cap=25e-12)
    write_power_up(sweep, -0.3)
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["gate_tau_us"] == pytest.approx(50, rel=1e-4)
    left = 0.3005 * math.exp(-204.8 / 50)
    assert figures["cal_gate_error_power_up_mhz"] == pytest.approx(left * 130, rel=2e-3)
    assert figures["cal_gate_error_code_change_mhz"] == pytest.approx(0.65, abs=0.01)
    assert figures["cal_gate_error_mhz"] == pytest.approx((left * math.exp(-7 / 50) + 0.005) * 130, rel=2e-3)


def test_sweep_power_up_missing_fails(sweep):
    (sweep / "power_up.txt").unlink()
    code, figures = run("sweep_post.py", sweep)
    assert code != 0
    assert "window_margin_mhz" not in figures


def test_sweep_small_gate_memory(sweep):
    # 0.65 MHz is left to the window's rounding allowance
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["cal_gate_error_mhz"] == pytest.approx(0.65, abs=0.01)
    assert figures["window_margin_mhz"] == pytest.approx(-4.5, abs=0.05)


def test_sweep_window(sweep):
    # 0.3 of the span below the search point, less half the 90 MHz step to code 4 and 7.5 MHz
    code, figures = run("sweep_post.py", sweep)
    assert code == 0
    assert figures["window_code3_mhz"] == pytest.approx(48 - 45 - 7.5, abs=0.05)
    assert figures["window_margin_mhz"] == pytest.approx(-4.5, abs=0.05)
    assert figures["window_code0_mhz"] == pytest.approx(48 - 40 - 7.5, abs=0.05)


@pytest.mark.parametrize("spoil", [Path.unlink, garble])
def test_sweep_bad_run_fails(sweep, spoil):
    spoil(sweep / "sweep_code2_vt1200.txt")
    code, figures = run("sweep_post.py", sweep)
    assert code != 0
    assert "f_code2_vt1200_ghz" not in figures and "amp_code2_vt1200_v" not in figures
    assert not {"f_low_ghz", "f_high_ghz", "overlap_pct", "window_margin_mhz", "amp_min_v"} & figures.keys()
    assert figures["f_code2_vt0_ghz"] == pytest.approx(2.67, rel=1e-4)


def test_sweep_window_run_missing_fails(sweep):
    (sweep / "sweep_code6_vt600.txt").unlink()
    code, figures = run("sweep_post.py", sweep)
    assert code != 0
    assert "window_margin_mhz" not in figures and "f_low_ghz" not in figures


def test_sweep_gate_table_missing_fails(sweep):
    (sweep / "sweep_gates.txt").unlink()
    code, figures = run("sweep_post.py", sweep)
    assert code != 0
    assert "gate_offset_mv" not in figures and "f_low_ghz" not in figures


def test_sweep_dead_run_fails(sweep):
    time = uneven_time(20.3 / 2.51e9, seed=99)
    write_sweep_run(sweep / "sweep_code2_vt1200.txt", time, 0.01 * np.sin(2 * np.pi * 2.51e9 * time), 2.51e9)
    code, figures = run("sweep_post.py", sweep)
    assert code != 0
    assert "f_code2_vt1200_ghz" not in figures and "f_low_ghz" not in figures
    assert figures["amp_min_v"] == pytest.approx(0.01, rel=2e-2)


# main

@pytest.fixture
def main(tmp_path):
    f = 2.44e9
    time = uneven_time(30.3 / f, seed=3)
    core = 0.9 * np.sin(2 * np.pi * f * time)
    divider = 0.5 * np.sin(np.pi * f * time + 0.4)
    power = 4.8e-3 + 3e-3 * np.sin(2 * np.pi * f * time + 0.3) + 1e-3 * np.cos(4 * np.pi * f * time)
    np.savetxt(tmp_path / "main.txt", np.column_stack((time, 0.6 + core / 2, 0.6 - core / 2, 0.6 + divider / 2,
                                                        0.6 - divider / 2, power, *gate_columns(time, f))),
               fmt="%.9e", header="time tankp tankn divp divn power gatep gaten bias leakp leakn", comments="")
    return tmp_path


def test_main_figures(main):
    code, figures = run("main_post.py", main, str(FEED_OHM))
    assert code == 0
    assert figures["f_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert figures["core_amp_v"] == pytest.approx(0.9, rel=2e-3)
    assert figures["div_amp_v"] == pytest.approx(0.5, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-3)
    assert figures["gate_offset_mv"] == pytest.approx(1.5, abs=0.02)


def test_main_feed_matters(main):
    # read against a feed of half the resistance, the settled level is 1 mV lower
    code, figures = run("main_post.py", main, str(FEED_OHM / 2))
    assert code == 0
    assert figures["gate_offset_mv"] == pytest.approx(1.5, abs=0.02)
    code, figures = run("main_post.py", main, str(FEED_OHM * 2))
    assert figures["gate_offset_mv"] == pytest.approx(3.5, abs=0.02)


@pytest.mark.parametrize("spoil", [Path.unlink, garble])
def test_main_bad_run_fails(main, spoil):
    spoil(main / "main.txt")
    code, figures = run("main_post.py", main, str(FEED_OHM))
    assert code != 0
    assert figures == {}


def test_main_sample_prints_only_its_figures(main, monkeypatch, capsys):
    # a mismatch sample stops before the divider amplitude, power and gates have settled
    monkeypatch.syspath_prepend(str(BENCHES))
    monkeypatch.setenv("SIGNOFF_DIR", str(main))
    import main_post
    main_post.main(FEED_OHM, main_post.SAMPLE_FIGURES)
    lines = capsys.readouterr().out.splitlines()
    assert [line.partition(" = ")[0] for line in lines] == ["core_amp_v"]
    assert float(lines[0].partition(" = ")[2]) == pytest.approx(0.9, rel=2e-3)


def test_main_without_feed_fails(main):
    code, figures = run("main_post.py", main)
    assert code != 0
    assert figures == {}


# start-up

def write_startup(folder, end):
    time = uneven_time(end, seed=4)
    # an overshoot after the rise and before the final window, which neither may count
    overshoot = 1 + 0.2 * np.exp(-((time - 16e-9) / 1e-9) ** 2)
    envelope = 0.7 * overshoot / (1 + np.exp(-(time - 10e-9) / 1e-9))
    write_tank(folder / "startup.txt", time, envelope * np.sin(2 * np.pi * 2.44e9 * time))


def test_startup_figures(tmp_path):
    write_startup(tmp_path, 30e-9)
    code, figures = run("startup_post.py", tmp_path)
    assert code == 0
    assert figures["t90_ns"] == pytest.approx(10 + np.log(9), abs=0.02)
    assert figures["final_amp_v"] == pytest.approx(0.7, rel=2e-3)


def test_startup_short_run_fails(tmp_path):
    write_startup(tmp_path, 25e-9)
    code, figures = run("startup_post.py", tmp_path)
    assert code != 0
    assert "t90_ns" not in figures


@pytest.mark.parametrize("spoil", [Path.unlink, garble])
def test_startup_bad_run_fails(tmp_path, spoil):
    write_startup(tmp_path, 30e-9)
    spoil(tmp_path / "startup.txt")
    code, figures = run("startup_post.py", tmp_path)
    assert code != 0
    assert "t90_ns" not in figures


# buffer

def write_buffer(folder, end):
    # the output starts at twice its settled 0.4 V and decays by 3 ns, behind a 1.0 V drive
    f = 2.44e9
    time = uneven_time(end, seed=6)
    drive = 1.0 * np.sin(2 * np.pi * f * time)
    output = 0.4 * (1 + np.exp(-time / 3e-9)) * np.sin(2 * np.pi * f * time - 0.3)
    supply = 0.8e-3 + 0.3e-3 * np.sin(4 * np.pi * f * time + 0.2)
    np.savetxt(folder / "buffer.txt", np.column_stack((time, 0.6 + drive / 2, 0.6 - drive / 2, 0.33 + output / 2,
                                                        0.33 - output / 2, supply)),
               fmt="%.9e", header="time tankp tankn divp divn supply", comments="")


def test_buffer_figures(tmp_path):
    write_buffer(tmp_path, 40e-9)
    code, figures = run("buffer_post.py", tmp_path)
    assert code == 0
    assert figures["out_v"] == pytest.approx(0.4, rel=2e-3)
    assert figures["drive_v"] == pytest.approx(1.0, rel=2e-3)
    assert figures["i_supply_ma"] == pytest.approx(0.8, rel=1e-3)


def test_buffer_short_run_fails(tmp_path):
    # the last 20 cycles of a 25 ns run start before the coupling has settled
    write_buffer(tmp_path, 25e-9)
    code, figures = run("buffer_post.py", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("spoil", [Path.unlink, garble])
def test_buffer_bad_run_fails(tmp_path, spoil):
    write_buffer(tmp_path, 40e-9)
    spoil(tmp_path / "buffer.txt")
    code, figures = run("buffer_post.py", tmp_path)
    assert code != 0
    assert figures == {}
