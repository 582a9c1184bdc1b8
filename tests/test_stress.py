import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import stress
import sweep
import sweep_post
from mystank.runs import SimulationError


def deck_log(code, runs):
    """An ngspice log of one stress deck, runs given as (tune_mv, eight stress values)."""
    lines = ["Circuit: device stress", "settle_pulses = 2"]
    for tune, values in runs:
        lines.append(f"stress_tune_mv = {tune}")
        lines += [f"{name} = {value:.6e}" for name, value in zip(stress.STRESS, values)]
    return "\n".join(lines + ["deck_done"]) + "\n"


BASE = [1.50, 1.48, 1.49, 1.38, 1.37, 0.90, 1.02, 0.68]


def logs(**changes):
    """Logs of every deck, with BASE in each run except the (code, tune, index) values given."""
    result = {}
    for code, tunes in stress.POINTS.items():
        runs = []
        for tune in tunes:
            values = list(BASE)
            for (at_code, at_tune, index), value in changes.get("values", {}).items():
                if (at_code, at_tune) == (code, tune):
                    values[index] = value
            runs.append((tune, values))
        result[code] = deck_log(code, runs)
    return result


def test_peak_takes_each_figure_from_its_own_run():
    peaks = stress.peak_stress(logs(values={(0, 1200, 5): 1.52, (3, 0, 3): 1.44, (0, 0, 0): 1.51}))
    assert peaks["varactor_vgw_v"] == pytest.approx(1.52)
    assert peaks["switch_a_vgd_v"] == pytest.approx(1.44)
    assert peaks["pair_n_vgs_v"] == pytest.approx(1.51)
    assert peaks["switch_b_vgd_v"] == pytest.approx(1.37)
    assert peaks["buffer_vgs_v"] == pytest.approx(0.68)


def test_peak_is_not_the_last_run():
    # a peak in the first run of a deck is kept against a lower one after it
    peaks = stress.peak_stress(logs(values={(0, 0, 7): 0.70, (0, 1200, 7): 0.60}))
    assert peaks["buffer_vgs_v"] == pytest.approx(0.70)


def test_missing_run_fails():
    broken = logs()
    broken[0] = broken[0].replace("varactor_vgw_v = 9.000000e-01\n", "", 1)
    with pytest.raises(SimulationError):
        stress.peak_stress(broken)


def test_garbled_value_fails():
    broken = logs()
    broken[3] = broken[3].replace("switch_a_vgd_v = 1.380000e+00", "switch_a_vgd_v = nan")
    with pytest.raises(SimulationError):
        stress.peak_stress(broken)


def test_swapped_tuning_order_fails():
    broken = logs()
    broken[0] = broken[0].replace("stress_tune_mv = 0\n", "stress_tune_mv = 1200x\n").replace(
        "stress_tune_mv = 1200\n", "stress_tune_mv = 0\n").replace("1200x", "1200")
    with pytest.raises(SimulationError):
        stress.peak_stress(broken)


def test_missing_deck_fails():
    broken = logs()
    del broken[3]
    with pytest.raises(SimulationError):
        stress.peak_stress(broken)


def test_points_cover_every_device():
    tunes = {tune for values in stress.POINTS.values() for tune in values}
    assert max(sweep_post.TUNE_MV) in tunes
    # xu0 is the only unit probed, off in even codes and on in odd ones
    assert {code % 2 for code in stress.POINTS} == {0, 1}
    for code, values in stress.POINTS.items():
        assert code in sweep_post.CODES
        assert list(values) == [tune for tune in sweep_post.TUNE_MV if tune in values]


def test_runs_repeat_the_sweep():
    assert stress.PROBES == sweep.PROBES
    assert stress.TIMING == sweep.TIMING
    assert stress.STRESS == sweep.STRESS


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "stress.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
