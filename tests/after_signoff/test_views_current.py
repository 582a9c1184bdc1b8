import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mystank.runs import SimulationError, printed
from views import generate

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ROOT / "views"
FAULT = ROOT / "tests" / "faults" / "stale_view_table.patch"
PENDING = ROOT / "signoff" / "pending"
# the run folder of `signoff run signoff/vco.toml`; another run's can be named for a trial
RUN = Path(os.environ.get("MYSTANK_RUN", ROOT / "build" / "signoff" / "vco"))
TABLE_TOLERANCE = 1e-3
SLOPE_TOLERANCE = 0.05
SLOPE_TUNES = (0.2, 1.0)


def model_folder():
    folder = RUN / "spec" / "model"
    if not folder.is_dir():
        pytest.fail(f"no model run in {folder}; this test runs after `signoff run signoff/vco.toml`")
    return folder


def model_run():
    try:
        return generate.read_run(model_folder())
    except generate.ViewError as error:
        pytest.fail(f"the model run cannot be read: {error}")


def model_curves(corner):
    try:
        return generate.read_tunes_table(model_folder() / corner / "model_curves.txt", "f_code", 1e9, 1e10)
    except generate.ViewError as error:
        pytest.fail(f"the model run cannot be read: {error}")


def stale_entries(views, run):
    """Entries of the written views more than TABLE_TOLERANCE off the tables of the run."""
    found = []

    def compare(where, written, expected):
        written, expected = np.atleast_1d(written), np.atleast_1d(expected)
        if written.shape != expected.shape:
            found.append(f"{where}: {written.shape} entries against {expected.shape}")
            return
        for index in np.argwhere(np.abs(written / expected - 1) > TABLE_TOLERANCE):
            index = tuple(index)
            found.append(f"{where} {index}: {written[index]:.9g} against {expected[index]:.9g}")

    for corner in generate.CORNERS:
        data = run[corner]
        name = f"{generate.SUBCIRCUIT}_{corner}.spice"
        frequency, amplitude, sigma = generate.parse_spice_view(views / name)
        compare(f"{name} frequency", frequency, data.frequency)
        compare(f"{name} amplitude", amplitude, data.amplitude)
        compare(f"{name} FM sigma", sigma, generate.held_sigma(data.fm_density, generate.NOISE_STEP))
    for corner, (frequency, amplitude, density) in generate.parse_sv_view(views / f"{generate.SUBCIRCUIT}.sv").items():
        data = run[corner]
        compare(f"sv {corner} frequency", frequency, data.frequency)
        compare(f"sv {corner} amplitude", amplitude, data.amplitude)
        compare(f"sv {corner} FM density", density, data.fm_density)
    return found


def pending_keys():
    if not PENDING.is_file():
        pytest.fail(f"{PENDING} is missing")
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def sweep_frequency(corner, code, tune):
    log = RUN / "spec" / "sweep" / corner / "command.log"
    if not log.is_file():
        pytest.fail(f"no sweep output {log}")
    name = f"f_code{code}_vt{round(tune * 1000)}_ghz"
    try:
        return printed(log.read_text(errors="replace"), name, str(log)) * 1e9
    except SimulationError as error:
        pytest.fail(str(error))


def test_views_hold_the_run_tables():
    stale = stale_entries(VIEWS, model_run())
    assert not stale, (f"{len(stale)} entries of the committed views are more than {TABLE_TOLERANCE:.1%} off this "
                       "run's model; run `python3 views/generate.py build/signoff/vco/spec/model`:\n" + "\n".join(stale))


def test_stale_table_fault_is_caught(tmp_path):
    run = model_run()
    copy = tmp_path / "copy"
    shutil.copytree(VIEWS, copy / "views")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    stale = stale_entries(copy / "views", run)
    assert len(stale) == 1 and re.match(rf"{generate.SUBCIRCUIT}_{generate.FAULT_ENTRY[0]}\.spice frequency", stale[0]), stale


def test_model_slope_follows_the_sweep(capsys):
    points = [int(np.argmin(np.abs(generate.TUNES - tune))) for tune in SLOPE_TUNES]
    assert np.allclose(generate.TUNES[points], SLOPE_TUNES)
    span = SLOPE_TUNES[1] - SLOPE_TUNES[0]
    keys = pending_keys()
    misses = []
    with capsys.disabled():
        print(f"\nmodel df/dvtune against the sweep's, (f({SLOPE_TUNES[1]:g} V) - f({SLOPE_TUNES[0]:g} V))/{span:g} V")
        for corner in generate.CORNERS:
            curves = model_curves(corner)
            for code in range(generate.CODES):
                model = (curves[points[1], code] - curves[points[0], code]) / span
                sweep = (sweep_frequency(corner, code, SLOPE_TUNES[1]) - sweep_frequency(corner, code, SLOPE_TUNES[0])) / span
                if sweep == 0:
                    pytest.fail(f"the sweep's slope is zero at {corner}, code {code}")
                ratio = model / sweep
                key = f"view_slope:{corner}:code{code}"
                miss = abs(ratio - 1) > SLOPE_TOLERANCE
                note = (" pending" if key in keys else " MISS") if miss else ""
                print(f"{key} model {model / 1e6:.2f} MHz/V sweep {sweep / 1e6:.2f} MHz/V ratio {ratio:.4f}{note}")
                if miss and key not in keys:
                    misses.append(key)
    assert not misses, f"the model's slope is more than {SLOPE_TOLERANCE:.0%} off the sweep's at {', '.join(misses)}"
