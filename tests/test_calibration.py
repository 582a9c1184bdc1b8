import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration
from mystank import runs, search

# frequencies per code at vtune 0.6 V, code 0 first
BANDS = [2.684e9, 2.601e9, 2.526e9, 2.456e9, 2.393e9, 2.334e9, 2.279e9, 2.228e9]


def windows_for(target):
    """Windows that the logic would latch on exact counts of BANDS, in the order of the search."""
    windows = []

    def measure(code):
        windows.append((code, search.count(BANDS[code])))
        return windows[-1][1]

    return search.search(measure, target), windows


def record(target, band=None, windows=None):
    chosen, latched = windows_for(target)
    return {"target": target, "windows": latched if windows is None else windows,
            "band": chosen if band is None else band, "done": 1, "error": 0, "target_seen": target}


def log_of(searches, starts):
    lines = ["calibration end time_ps=1008 target=0 band=0 done=0 error=0"]
    for start, (target, windows, band) in zip(starts, searches):
        time_ps = round(start * 1e12)
        for code, count in windows:
            time_ps += 3_000_000
            lines.append(f"calibration window time_ps={time_ps} code={code} count={count}")
        lines.append(f"calibration end time_ps={time_ps + 50_000} target={target} band={band} done=1 error=0")
    return "\n".join(lines)


def test_agreeing_search_passes():
    target = search.target_count(2.4417e9)
    assert windows_for(target)[0] == 3
    assert calibration.judge(record(target), BANDS) == []


def test_swapped_decision_is_a_miss():
    target = search.target_count(2.4417e9)
    failures = calibration.judge(record(target, band=4), BANDS)
    assert any("band 4, Python search 3" in failure for failure in failures)


def test_window_at_the_wrong_code_is_a_miss():
    target = search.target_count(2.400e9)
    _, latched = windows_for(target)
    latched[1] = (6, latched[1][1])
    assert any("at code 6" in failure for failure in calibration.judge(record(target, windows=latched), BANDS))


def test_count_off_by_a_factor_of_two_is_a_miss():
    target = search.target_count(2.460e9)
    _, latched = windows_for(target)
    latched[0] = (latched[0][0], latched[0][1] // 2)
    failures = calibration.judge(record(target, windows=latched), BANDS)
    assert any("the view's frequency gives" in failure for failure in failures)


def test_search_that_ends_early_is_a_miss():
    target = search.target_count(2.420e9)
    _, latched = windows_for(target)
    failures = calibration.judge(record(target, windows=latched[:3]), BANDS)
    assert any("asks for more" in failure for failure in failures)


def test_log_is_split_into_searches():
    targets = [search.target_count(2.400e9), search.target_count(2.4835e9)]
    starts = calibration.start_times(len(targets))
    searches = [(target, *reversed(windows_for(target))) for target in targets]
    read = calibration.read_searches(log_of(searches, starts), starts, starts[-1] + calibration.SLOT_S, targets, "log")
    assert [item["windows"] for item in read] == [windows for _, windows, _ in searches]
    assert [item["band"] for item in read] == [band for _, _, band in searches]


def test_garbled_line_fails():
    targets = [search.target_count(2.400e9)]
    starts = calibration.start_times(1)
    text = log_of([(targets[0], *reversed(windows_for(targets[0])))], starts).replace("count=", "count=x", 1)
    with pytest.raises(runs.SimulationError, match="unparsed"):
        calibration.read_searches(text, starts, calibration.FIRST_SLOT_END_S, targets, "log")


def test_missing_search_end_fails():
    targets = [search.target_count(2.400e9), search.target_count(2.460e9)]
    starts = calibration.start_times(2)
    searches = [(target, *reversed(windows_for(target))) for target in targets]
    text = "\n".join(log_of(searches, starts).splitlines()[:-1])
    with pytest.raises(runs.SimulationError, match="0 search ends"):
        calibration.read_searches(text, starts, starts[-1] + calibration.SLOT_S, targets, "log")


def test_stimulus_bits_and_times(tmp_path):
    starts = calibration.write_stimulus(tmp_path, [480, 497])
    lines = (tmp_path / "stimulus.txt").read_text().splitlines()
    assert starts == [calibration.FIRST_START_S, calibration.FIRST_SLOT_END_S + 12.5e-9]
    # 480 is 0111100000 and 497 is 0111110001, MSB first after rst_n and start
    assert lines[1] == "0 0s 0s 0s 1s 1s 1s 1s 0s 0s 0s 0s 0s"
    assert lines[3].split()[1:3] == ["1s", "1s"]
    assert lines[-2].split()[1:] == ["1s", "1s", "0s", "1s", "1s", "1s", "1s", "1s", "0s", "0s", "0s", "1s"]
    assert float(lines[-1].split()[0]) == pytest.approx(starts[1] + 50e-9)


def test_line_after_the_progress_report_is_read():
    targets = [search.target_count(2.400e9)]
    starts = calibration.start_times(1)
    chosen, windows = windows_for(targets[0])
    text = log_of([(targets[0], windows, chosen)], starts)
    text = text.replace("calibration window", " Reference value :  2.75472e-04 Reference value :  2.75518e-04calibration window", 1)
    assert calibration.read_searches(text, starts, calibration.FIRST_SLOT_END_S, targets, "log")[0]["windows"] == windows
    with pytest.raises(runs.SimulationError, match="unparsed"):
        calibration.read_searches(text.replace("Reference value", "Reference vault", 1), starts,
                                  calibration.FIRST_SLOT_END_S, targets, "log")
