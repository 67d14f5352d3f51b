"""DCO period noise from frequency-noise tables, and integrated jitter from edge times."""

from pathlib import Path

import numpy as np

from taimen.waveform import WaveformError


class NoiseError(WaveformError):
    pass


# NOISE TABLE
def read_psd_table(path):
    """Carrier and per-source one-sided frequency-noise PSD against offset.

    The file holds '#' comments, the carrier as 'carrier_hz F' (as a comment
    too), the units as 'units Hz2/Hz' or a comment naming Hz^2/Hz, a line
    'offset_hz NAME ...' naming the sources, and then one line of numbers an
    offset, offsets rising.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    carrier, units, names, rows = None, None, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.lstrip("#").split()
        if not words:
            continue
        if words[0] == "carrier_hz" and len(words) == 2:
            carrier = _number(words[1], path, number)
        elif line.startswith("#"):
            if "Hz^2/Hz" in line and units is None:
                units = "Hz2/Hz"
        elif words[0] == "units" and len(words) == 2:
            units = words[1]
        elif words[0] == "offset_hz":
            names = words[1:]
        else:
            if names is None:
                raise NoiseError(f"{path}:{number}: numbers before the 'offset_hz' line")
            if len(words) != len(names) + 1:
                raise NoiseError(f"{path}:{number}: {len(words)} fields, expected {len(names) + 1}")
            rows.append([_number(word, path, number) for word in words])
    if carrier is None or carrier <= 0:
        raise NoiseError(f"{path}: no 'carrier_hz' line")
    if units != "Hz2/Hz":
        raise NoiseError(f"{path}: units must be Hz2/Hz (frequency noise), not {units}")
    if not names or len(set(names)) != len(names):
        raise NoiseError(f"{path}: the sources must be named once each")
    table = np.array(rows)
    if table.shape[0] < 2:
        raise NoiseError(f"{path}: two offsets at least are needed")
    offsets = table[:, 0]
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise NoiseError(f"{path}: offsets must be positive and rising")
    if np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: a PSD is negative")
    return carrier, offsets, {name: table[:, index + 1] for index, name in enumerate(names)}


def _number(word, path, number):
    try:
        value = float(word)
    except ValueError as error:
        raise NoiseError(f"{path}:{number}: {error}") from error
    if not np.isfinite(value):
        raise NoiseError(f"{path}:{number}: {word} is not finite")
    return value


def psd_at(offsets, psd, frequencies):
    """The table's PSD at frequencies, straight in log-log and along the end slopes beyond."""
    offsets = np.asarray(offsets, dtype=float)
    psd = np.asarray(psd, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.all(psd == 0):
        return np.zeros_like(frequencies)
    if np.any(psd <= 0):
        raise NoiseError("a PSD column mixes zero and non-zero values")
    log_f, log_s = np.log(offsets), np.log(psd)
    at = np.log(frequencies)
    result = np.interp(at, log_f, log_s)
    low = at < log_f[0]
    high = at > log_f[-1]
    first = (log_s[1] - log_s[0]) / (log_f[1] - log_f[0])
    last = (log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2])
    result[low] = log_s[0] + first * (at[low] - log_f[0])
    result[high] = log_s[-1] + last * (at[high] - log_f[-1])
    return np.exp(result)


# PERIOD NOISE
def period_noise(offsets, psd, carrier_hz, count, seed):
    """count successive period deviations in seconds for a frequency-noise PSD in Hz2/Hz.

    The fractional frequency y = df/f0 is drawn once a period with the PSD
    given, shaped in the frequency domain from seeded white noise, and the
    period k then deviates by -y[k]/f0.
    """
    if count < 16:
        raise NoiseError("too few periods")
    rate = carrier_hz
    size = 1 << int(np.ceil(np.log2(count)))
    frequencies = np.fft.rfftfreq(size, 1.0 / rate)
    shape = np.zeros(frequencies.size)
    shape[1:] = psd_at(offsets, psd, frequencies[1:]) / carrier_hz ** 2
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(frequencies.size)
                + 1j * generator.standard_normal(frequencies.size))
    # One-sided PSD S gives bins of variance S*rate*size/4 in each part, so the
    # samples carry the integral of S up to half the rate
    spectrum *= np.sqrt(shape * rate * size / 4)
    spectrum[0] = 0
    spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    fractional = np.fft.irfft(spectrum, size)[:count]
    return -fractional / carrier_hz


def write_noise(path, deviations):
    """One period deviation a line, in fs."""
    np.savetxt(path, np.asarray(deviations) * 1e15, fmt="%.4f")


# INTEGRATED JITTER
def time_error(edges):
    """Edge times less the straight line through them, in the edges' unit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise NoiseError(f"{edges.size} edges, too few for a jitter figure")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("edge times are not finite and rising")
    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index), slope


def integrated_jitter(edges, low_hz, high_hz, periods=2):
    """RMS time error of evenly spaced edges (in s) between low_hz and high_hz.

    The time error's one-sided PSD comes from a Hann-windowed periodogram of
    the whole record and is summed over the bins inside the band. The record
    must hold the given number of periods of low_hz, and high_hz can be at
    most half the edge rate.
    """
    error, spacing = time_error(edges)
    rate = 1.0 / spacing
    if high_hz > 0.5 * rate * (1 + 1e-6):
        raise NoiseError(f"{high_hz:g} Hz lies above half the edge rate, {0.5 * rate:g} Hz")
    count = error.size
    if count * spacing * low_hz < periods * (1 - 1e-3):
        raise NoiseError(f"a record of {count * spacing * 1e6:.1f} us is too short for "
                         f"{low_hz:g} Hz; {periods} periods of it are needed")
    window = np.hanning(count)
    spectrum = np.fft.rfft(error * window)
    psd = 2.0 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    psd[0] *= 0.5
    if count % 2 == 0:
        psd[-1] *= 0.5
    frequencies = np.fft.rfftfreq(count, spacing)
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    return float(np.sqrt(np.sum(psd[inside]) * rate / count))
