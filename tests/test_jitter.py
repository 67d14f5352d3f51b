import numpy as np
import pytest

from taimen import jitter
from taimen.jitter import NoiseError

CARRIER = 1.2e9


def table(path, text):
    path.write_text(text)
    return path


GOOD = """# synthetic frequency noise, two sources
carrier_hz 1.2e9
units Hz2/Hz
offset_hz white flicker
1e3 100 1e6
1e6 100 1e3
1e8 100 10
"""


# TABLE
def test_read_psd_table(tmp_path):
    carrier, offsets, sources = jitter.read_psd_table(table(tmp_path / "n.txt", GOOD))
    assert carrier == CARRIER
    assert list(offsets) == [1e3, 1e6, 1e8]
    assert list(sources) == ["white", "flicker"]
    assert sources["flicker"][1] == 1e3


@pytest.mark.parametrize("text", [
    GOOD.replace("units Hz2/Hz", "units dBc/Hz"),       # phase noise, not frequency noise
    GOOD.replace("carrier_hz 1.2e9\n", ""),
    GOOD.replace("1e6 100 1e3", "1e6 100"),
    GOOD.replace("1e6 100 1e3", "1e6 100 -1e3"),
    GOOD.replace("1e6 100 1e3", "1e2 100 1e3"),          # offsets out of order
    GOOD.replace("1e6 100 1e3", "1e6 100 lots"),
    GOOD.replace("offset_hz white flicker", "offset_hz white white"),
])
def test_read_psd_table_refuses_a_garbled_table(tmp_path, text):
    with pytest.raises(NoiseError):
        jitter.read_psd_table(table(tmp_path / "n.txt", text))


def test_read_psd_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError):
        jitter.read_psd_table(tmp_path / "none.txt")


def test_psd_follows_the_end_slopes():
    values = jitter.psd_at([1e3, 1e6], [1e6, 1e3], [1e2, 1e4, 1e7])
    assert values == pytest.approx([1e7, 1e5, 1e2], rel=1e-9)


# PERIOD NOISE
def test_white_frequency_noise_gives_its_period_jitter():
    # S_f = 1e4 Hz2/Hz is S_y = S_f/f0^2, and a period of T0 then varies by T0*S_y/2
    level = 1e4
    deviations = jitter.period_noise([1e3, 1e9], [level, level], CARRIER, 1 << 18, seed=3)
    expected = np.sqrt(level / CARRIER ** 3 / 2)
    assert np.std(deviations) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(deviations)) < 0.01 * expected


def test_flicker_frequency_noise_falls_ten_times_a_decade():
    deviations = jitter.period_noise([1e3, 1e9], [1e10, 1e4], CARRIER, 1 << 18, seed=4)
    spectrum = np.abs(np.fft.rfft(deviations)) ** 2
    frequencies = np.fft.rfftfreq(deviations.size, 1 / CARRIER)
    low = spectrum[(frequencies > 1e5) & (frequencies < 2e5)].mean()
    high = spectrum[(frequencies > 1e7) & (frequencies < 2e7)].mean()
    assert low / high == pytest.approx(100, rel=0.25)


def test_period_noise_repeats_with_its_seed():
    first = jitter.period_noise([1e3, 1e9], [1e4, 1e4], CARRIER, 5000, seed=7)
    again = jitter.period_noise([1e3, 1e9], [1e4, 1e4], CARRIER, 5000, seed=7)
    other = jitter.period_noise([1e3, 1e9], [1e4, 1e4], CARRIER, 5000, seed=8)
    assert np.array_equal(first, again)
    assert np.max(np.abs(first - other)) > np.std(first)
    assert first.size == 5000


def test_write_noise_in_fs(tmp_path):
    jitter.write_noise(tmp_path / "noise.txt", [1e-15, -2.5e-15])
    assert (tmp_path / "noise.txt").read_text().split() == ["1.0000", "-2.5000"]


# INTEGRATED JITTER
def edges_with(error, spacing=10e-9):
    return np.arange(error.size) * spacing + 3e-9 + error


def test_sinusoidal_time_error_in_band():
    moments = np.arange(40000) * 10e-9
    error = 10e-12 * np.sin(2 * np.pi * 1e6 * moments)
    value = jitter.integrated_jitter(edges_with(error), 10e3, 50e6)
    assert value == pytest.approx(10e-12 / np.sqrt(2), rel=0.01)


def test_time_error_outside_the_band_is_left_out():
    moments = np.arange(40000) * 10e-9
    low = 10e-12 * np.sin(2 * np.pi * 2e3 * moments)
    inside = 4e-12 * np.sin(2 * np.pi * 3e6 * moments)
    value = jitter.integrated_jitter(edges_with(low + inside), 10e3, 50e6)
    assert value == pytest.approx(4e-12 / np.sqrt(2), rel=0.05)


def test_white_time_error_over_the_band():
    generator = np.random.default_rng(5)
    error = 3e-12 * generator.standard_normal(40000)
    # 10 kHz to 50 MHz keeps all but 0.02% of a white error's power
    value = jitter.integrated_jitter(edges_with(error), 10e3, 50e6)
    assert value == pytest.approx(3e-12, rel=0.03)
    half = jitter.integrated_jitter(edges_with(error), 10e3, 25e6)
    assert half == pytest.approx(3e-12 / np.sqrt(2), rel=0.03)


def test_integrated_jitter_refuses_what_it_cannot_judge():
    error = np.zeros(40000)
    with pytest.raises(NoiseError):
        jitter.integrated_jitter(edges_with(error), 10e3, 80e6)       # above half the rate
    with pytest.raises(NoiseError):
        jitter.integrated_jitter(edges_with(error[:19000]), 10e3, 50e6)  # record too short
    broken = edges_with(error)
    broken[100] = np.nan
    with pytest.raises(NoiseError):
        jitter.integrated_jitter(broken, 10e3, 50e6)


def test_read_psd_table_in_the_dco_noise_format(tmp_path):
    text = ("# DCO frequency noise by source, an estimate from the ISF and .noise\n"
            "# corner ss, band 26, fine 13, sub 5\n"
            "# carrier_hz 1.200000e+09\n"
            "# columns: offset in Hz, then each source's one-sided frequency noise in Hz^2/Hz\n"
            "offset_hz ring_thermal ring_flicker header\n"
            "1.000000e+03 5.0e+02 4.0e+08 1.0e-60\n"
            "1.000000e+08 5.0e+02 4.0e+03 1.0e-60\n")
    carrier, offsets, sources = jitter.read_psd_table(table(tmp_path / "n.txt", text))
    assert carrier == 1.2e9 and list(offsets) == [1e3, 1e8]
    assert list(sources) == ["ring_thermal", "ring_flicker", "header"]
    with pytest.raises(NoiseError):
        jitter.read_psd_table(table(tmp_path / "n.txt", text.replace("Hz^2/Hz", "dBc/Hz")))
