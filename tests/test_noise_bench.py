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
        noise_bench.record_jitter(locked(15000))


def test_reference_noise_that_the_model_ignores_fails():
    cycles = 21000
    deviations = noise_bench.reference_deviations(cycles * 10.0, seed=2)
    carried = locked(cycles, ref_error=deviations[:cycles] * 1e9)
    _, window = noise_bench.record_jitter(carried)
    noise_bench.check_reference(carried, window, deviations)
    ignored = locked(cycles)
    with pytest.raises(BenchError):
        noise_bench.check_reference(ignored, window, deviations)
