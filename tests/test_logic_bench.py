import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from taimen import logic_bench as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def trace(errors, states=None, start=0.0, saturated=None):
    count = len(errors)
    columns = {name: np.zeros(count) for name in bench.TRACE_COLUMNS}
    columns["cycle"] = np.arange(count, dtype=float)
    columns["ref_ns"] = start + 10.0 * np.arange(count)
    columns["e"] = np.asarray(errors, dtype=float)
    columns["state"] = np.full(count, 9.0) if states is None else np.asarray(states, dtype=float)
    if saturated is not None:
        columns["sat"] = np.asarray(saturated, dtype=float)
    return columns


# LOCK TIME

def test_lock_time_known_answer():
    errors = [5] * 50 + [0, 1, -1] * 50
    assert bench.lock_time(trace(errors), start_ns=20.0) == pytest.approx(500.0 - 20.0)


def test_lock_time_needs_a_full_hundred_cycles():
    assert bench.lock_time(trace([3] * 50 + [0] * 99), start_ns=0.0) is None
    assert bench.lock_time(trace([3] * 50 + [0] * 100), start_ns=0.0) == pytest.approx(500.0)


def test_lock_time_restarts_after_a_miss_of_either_sign():
    late = [0] * 80 + [2] + [0] * 100
    early = [0] * 80 + [-2] + [0] * 100
    assert bench.lock_time(trace(late), 0.0) == pytest.approx(810.0)
    assert bench.lock_time(trace(early), 0.0) == pytest.approx(810.0)
    # a saturated reading does not count as near
    assert bench.lock_time(trace([0] * 150, saturated=[0] * 30 + [1] + [0] * 119), 0.0) \
        == pytest.approx(310.0)


def test_lock_time_counts_closed_states_only():
    states = [4] * 60 + [5] * 140
    assert bench.lock_time(trace([0] * 200, states=states), 0.0) == pytest.approx(600.0)
    assert bench.lock_time(trace([0] * 200, states=[8] * 200), 0.0) is None


def test_lock_time_after_a_moment():
    result = bench.lock_time(trace([0] * 300), 0.0, after_ns=1000.0)
    assert result == pytest.approx(1000.0)


# TRACE AND EVENT FILES

def write_trace(path, rows):
    path.write_text("# header\n" + "".join(" ".join(str(value) for value in row) + "\n"
                                          for row in rows))


def test_trace_reads_back(tmp_path):
    rows = [[index, 25 + 10 * index, "nan" if index == 0 else 24.9 + 10 * index, 1, 0, 9, 1, 0, 0,
             0, 20, 2048, 1640] for index in range(5)]
    write_trace(tmp_path / "trace.txt", rows)
    data = bench.read_trace(tmp_path / "trace.txt")
    assert list(data["cycle"]) == [0, 1, 2, 3, 4]
    assert np.isnan(data["fb_ns"][0]) and data["khat256"][4] == 1640


@pytest.mark.parametrize("rows, message", [
    ([[0, 25, 24.9, 1, 0, 9, 1, 0, 0, 0, 20, 2048]], "12 fields"),
    ([[0, 25, 24.9, 1, 0, 9, 1, 0, 0, 0, 20, 2048, "x"]], "could not convert"),
    ([[0, 25, 24.9, 1, 0, 9, 1, 0, 0, 0, 20, 2048, 1], [2, 35, 34.9, 1, 0, 9, 1, 0, 0, 0, 20, 2048, 1]],
     "out of order"),
    ([], "no trace lines"),
])
def test_garbled_trace_fails(tmp_path, rows, message):
    write_trace(tmp_path / "trace.txt", rows)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_trace(tmp_path / "trace.txt")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no trace"):
        bench.read_trace(tmp_path / "none.txt")


def test_events(tmp_path):
    (tmp_path / "events.txt").write_text(
        "# time_ns signal value\n"
        "100.0 state 1 locked 0 ref_lost 0 cal_fail 0 check_failed 0\n"
        "900.5 state 11 locked 0 ref_lost 1 cal_fail 0 check_failed 0\n")
    events = bench.read_events(tmp_path / "events.txt")
    assert bench.first_event(events, "ref_lost", 1) == 900.5
    assert bench.first_event(events, "ref_lost", 1, 901.0) is None
    (tmp_path / "events.txt").write_text("100.0 state 1 locked\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_events(tmp_path / "events.txt")


# SYNTHETIC TABLES

def test_synthetic_corners_have_the_planned_gains():
    # G = K_hat/N: 0.53 at tt, 1.2 GHz, N = 12; 2.9 at ff, 0.8 GHz, N = 8
    tt = bench.corner("tt")
    ff = bench.corner("ff")
    assert bench.preset_for(tt, 12)["khat"] / 12 == pytest.approx(0.53, rel=0.02)
    assert bench.preset_for(ff, 8)["khat"] / 8 == pytest.approx(2.9, rel=0.02)
    preset = bench.preset_for(tt, 12)
    assert 8 <= preset["fine"] < 24
    assert tt.hertz(16 * preset["coarse"] + preset["fine"]) == pytest.approx(1.2e9, rel=1e-9)


# A BROKEN LOGIC MUST FAIL THE BENCH

def test_bench_catches_a_dropped_sigma_delta_carry(tmp_path):
    patch = CASES / "logic_bug_sigma_delta_carry.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    (tmp_path / "run").mkdir()
    result = subprocess.run(["python3", "-m", "taimen.logic_bench", "--folder", str(tmp_path / "run"),
                             "--sources", str(copy), "--no-reset", "--cases", "fractions_ff_n8"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stderr
    assert "cases_failed = 1" in result.stdout
    assert "failed cases: fractions_ff_n8" in result.stdout


def test_reset_test_catches_a_register_without_reset(tmp_path):
    patch = CASES / "logic_bug_last_count_reset.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert bench.reset_test(tmp_path, copy) > 0
    assert bench.reset_test(tmp_path, ROOT) == 0


def test_bench_catches_a_reversed_search_compare(tmp_path):
    patch = CASES / "logic_bug_search_compare.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    (tmp_path / "run").mkdir()
    result = subprocess.run(["python3", "-m", "taimen.logic_bench", "--folder", str(tmp_path / "run"),
                             "--sources", str(copy), "--no-reset", "--cases",
                             "preset_lock_n12,cold_start"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert "required_passed = 1" in result.stdout
    assert "failed cases: cold_start" in result.stdout
