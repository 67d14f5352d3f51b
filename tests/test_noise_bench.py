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
