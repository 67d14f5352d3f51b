import numpy as np
import pytest

from taimen import jitter, noise_bench
from taimen.fit import BenchError

TABLE = """# synthetic: white and flicker frequency noise of a ring at 1.2 GHz
carrier_hz {carrier}
units Hz2/Hz
offset_hz thermal flicker
1e3 50 5e5
1e6 50 500
1e8 50 5
"""


def test_reference_profile_gives_a_fraction_of_a_ps():
    deviations = noise_bench.reference_deviations(200e3, seed=1)
    edges = 10e-9 * np.arange(deviations.size) + deviations
    value = jitter.integrated_jitter(edges, *noise_bench.BAND)
    # -155 dBc/Hz over 50 MHz alone is 0.28 ps at 100 MHz
    assert 0.25e-12 < value < 0.5e-12


def test_reference_noise_repeats_with_its_seed():
    first = noise_bench.reference_deviations(20e3, seed=3)
    assert np.array_equal(first, noise_bench.reference_deviations(20e3, seed=3))


def test_psd_table_given_to_the_bench(tmp_path):
    given = tmp_path / "given.txt"
    given.write_text(TABLE.format(carrier="1.2e9"))
    carrier, offsets, sources = noise_bench.psd_table(None, 1.2e9, tmp_path, given)
    assert carrier == 1.2e9 and list(sources) == ["thermal", "flicker"]


def test_psd_table_for_another_frequency_is_refused(tmp_path):
    given = tmp_path / "given.txt"
    given.write_text(TABLE.format(carrier="0.8e9"))
    with pytest.raises(BenchError):
        noise_bench.psd_table(None, 1.2e9, tmp_path, given)


def test_dco_noise_file_outlasts_the_run():
    carrier, offsets, sources = 1.2e9, [1e3, 1e8], [50.0, 50.0]
    deviations = noise_bench.dco_deviations(offsets, sources, carrier, 10e3, seed=5)
    assert deviations.size > 10e-6 * carrier * 1.04


def locked(cycles, fb_error=None, ref_error=None, sat_at=None):
    ref = 25.0 + 10.0 * np.arange(cycles)
    fb = ref + 0.3
    if fb_error is not None:
        fb = fb + fb_error
    if ref_error is not None:
        ref = ref + ref_error
        fb = fb + ref_error
    states = np.full(cycles, 9)
    states[:8] = 1
    sat = np.zeros(cycles, dtype=int)
    sat[8:40] = 1
    if sat_at is not None:
        sat[sat_at] = 1
    return {"ref_ns": ref, "fb_ns": fb, "state": states, "sat": sat,
            "e": np.where(sat == 1, 8, 0)}


def test_record_jitter_of_a_known_wander():
    cycles = 21000
    moments = 10e-9 * np.arange(cycles)
    wander = 0.012 * np.sin(2 * np.pi * 1.5e6 * moments)      # 12 ps in ns
    value, _ = noise_bench.record_jitter(locked(cycles, fb_error=wander))
    assert value == pytest.approx(12e-12 / np.sqrt(2), rel=0.02)


def test_record_jitter_refuses_a_loop_that_loses_lock():
    with pytest.raises(BenchError):
        noise_bench.record_jitter(locked(21000, sat_at=15000))
    with pytest.raises(BenchError):
        noise_bench.record_jitter(locked(9000))


def test_record_jitter_of_a_reference_a_little_fast():
    # one period of 10 kHz at a reference 0.5% fast, as the fastest lock state asks
    cycles = 10500
    moments = 10e-9 / 1.005 * np.arange(cycles)
    run = locked(cycles, fb_error=0.012 * np.sin(2 * np.pi * 1.5e6 * moments))
    run["ref_ns"] = 25.0 + 10.0 / 1.005 * np.arange(cycles)
    run["fb_ns"] = run["ref_ns"] + 0.3 + 0.012 * np.sin(2 * np.pi * 1.5e6 * moments)
    value, _ = noise_bench.record_jitter(run)
    assert value == pytest.approx(12e-12 / np.sqrt(2), rel=0.02)


# WORST LOCK STATE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_takes_the_largest_in_either_order(order):
    keys = [(1, 0), (1, 1), (2, 0), (2, 1)]
    values = [9.1e-12, 12.7e-12, 10.4e-12, 11.9e-12]
    cases = dict(zip(keys[::order], values[::order]))
    assert noise_bench.worst_case(cases) == ((1, 1), 12.7e-12)


def test_worst_case_with_no_figure_fails_the_row():
    key, value = noise_bench.worst_case({(1, 0): 9e-12, (1, 1): float("nan"), (2, 0): 14e-12})
    assert key == (1, 1) and np.isnan(value)
    with pytest.raises(BenchError):
        noise_bench.worst_case({})


def straight_table():
    return 0.5e9 + 1e6 * np.arange(1040)


def test_lock_states_spread_over_one_code():
    # band 43 trimmed at fine 12.25
    states = noise_bench.lock_states(straight_table(), 43, 12 * 128 + 32, count=10)
    offsets = np.array([offset for offset, _ in states])
    codes = np.array([code for _, code in states]) / 128
    assert codes == pytest.approx(12.25 + (np.arange(10) + 0.5) / 10, abs=1 / 128)
    assert np.all(offsets > 0) and np.all(np.diff(offsets) > 0)
    # 1.2 GHz lies at x = 700, so the first state runs at x = 700.05
    assert offsets[0] * 1.2e9 == pytest.approx(0.05e6, rel=1e-3)
    assert offsets[-1] * 1.2e9 == pytest.approx(0.95e6, rel=1e-3)
    fractions = (codes % 1.0)
    assert np.ptp(np.sort(fractions)) > 0.85


def test_lock_states_that_leave_the_band_fail():
    with pytest.raises(BenchError):
        noise_bench.lock_states(straight_table(), 43, 31 * 128 + 100, count=10)


def test_lock_fraction_of_the_mean_code():
    run = {"fine128": np.array([16 * 128 + 40, 16 * 128 + 56] * 50)}
    assert noise_bench.lock_fraction(run, slice(0, 100)) == pytest.approx(48 / 128)


def test_reference_noise_that_the_model_ignores_fails():
    cycles = 21000
    deviations = noise_bench.reference_deviations(cycles * 10.0, seed=2)
    carried = locked(cycles, ref_error=deviations[:cycles] * 1e9)
    _, window = noise_bench.record_jitter(carried)
    noise_bench.check_reference(carried, window, deviations)
    ignored = locked(cycles)
    with pytest.raises(BenchError):
        noise_bench.check_reference(ignored, window, deviations)
