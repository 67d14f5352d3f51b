import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from taimen import fit, model_bench, trace

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RATIO = 12


def ring(x):
    """A tuning curve like the DCO's at tt: 0.47 to 2.05 GHz, 1.7 MHz a unit near 1.2 GHz."""
    root = np.sqrt(np.asarray(x, dtype=float) + 60.0) - np.sqrt(60.0)
    return 0.47e9 + 1.58e9 * root / (np.sqrt(1099.0) - np.sqrt(60.0))


def corner_fit():
    table = ring(np.arange(fit.TABLE_ROWS))
    thresholds = (84.6 + 26.57 * np.arange(16)) * 1e-12
    return fit.Fit(table=table, stored_table=table, temp=27.0, thresholds=thresholds,
                   transitions=thresholds, tdc_residual=0.0, dac_tau=1.9e-9, dac_taus=[1.9e-9],
                   divider_k=3, divider_delay=160.6e-12, retimer_delay=249.2e-12,
                   divider_max=3e9, counter_max=3e9)


def build(folder, patch=None):
    """The model image from a copy of model/ and rtl/, with a deliberate bug patched in."""
    copy = folder / "sources"
    for part in ("model", "rtl"):
        shutil.copytree(ROOT / part, copy / part)
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    sources = sorted((copy / "model").glob("*.sv")) + sorted(
        path for path in (copy / "rtl").glob("*.sv") if path.name != "taimen_cosim.sv")
    image = folder / "taimen_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "taimen_model",
                             *map(str, sources)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def scenarios(folder, image, pool):
    runs = folder / "runs"
    runs.mkdir()
    values = corner_fit()
    model = model_bench.Model(runs, values.plusargs(runs), image)
    return model_bench.Scenarios(model, values, pool)


def preset_lock(bench, phases=range(model_bench.PHASES)):
    coarse, fine128, khat = bench.presets[RATIO]
    args = model_bench.preset_args(RATIO, coarse, fine128, khat)
    jobs = [bench.pool.submit(model_bench.lock_us, bench.model, f"preset_p{phase}",
                              model_bench.PRESET_STOPS, start_phase16=phase, **args)
            for phase in phases]
    return model_bench.worst(job.result()[0] for job in jobs)


def one_lock_error(bench):
    coarse, fine128, khat = bench.presets[RATIO]
    return bench.held_error("lock_err", **model_bench.preset_args(RATIO, coarse, fine128, khat))


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    image = build(folder)
    with ThreadPoolExecutor(model_bench.WORKERS) as pool:
        yield scenarios(folder, image, pool)


def broken(tmp_path, patch):
    return build(tmp_path, patch)


# THE DESIGN
def test_preset_locks_within_the_limit(good):
    assert preset_lock(good, range(0, 16, 5)) < 2.0


def test_lock_error_within_one_step(good):
    assert one_lock_error(good) <= 1


def test_reference_loss_raises_the_flag(good):
    flag, relock = good.refloss()
    assert 0 < flag < 1.0 and relock < 15.0


# BROKEN COPIES
def test_dead_loop_fails_preset_lock(tmp_path):
    image = broken(tmp_path, "model_bug_dead_loop.patch")
    with ThreadPoolExecutor(model_bench.WORKERS) as pool:
        assert preset_lock(scenarios(tmp_path, image, pool)) > 2.0


def test_reversed_loop_fails_lock_error(tmp_path):
    image = broken(tmp_path, "model_bug_reversed_loop.patch")
    with ThreadPoolExecutor(model_bench.WORKERS) as pool:
        assert one_lock_error(scenarios(tmp_path, image, pool)) > 1


def test_dead_watchdog_fails_the_flag(tmp_path):
    image = broken(tmp_path, "model_bug_dead_watchdog.patch")
    with ThreadPoolExecutor(model_bench.WORKERS) as pool:
        bench = scenarios(tmp_path, image, pool)
        with pytest.raises(trace.TraceError):
            bench.refloss()


def test_missing_model_image_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.Model(tmp_path, [], tmp_path / "none.vvp")


def test_model_run_that_stops_fails(good):
    # a table from another temperature makes the model stop with $fatal
    model = model_bench.Model(good.model.folder, [
        arg.replace("+temp_c=27", "+temp_c=125") for arg in good.model.fixed], good.model.model)
    coarse, fine128, khat = good.presets[RATIO]
    with pytest.raises(model_bench.ModelError):
        model.run("wrong_temp", 500.0, **model_bench.preset_args(RATIO, coarse, fine128, khat))
