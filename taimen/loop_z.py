import argparse
import sys

import numpy as np

REFERENCE_HZ = 100e6
ALPHA = 0.07
BETA = 1.4e-3
HALF_POWER_DB = -10.0 * np.log10(2.0)
CODE_SCALE = 2.0 ** 18  # filter sum, fine codes at 18 fractional bits


class LoopError(ValueError):
    pass


# FILTER RESPONSES

def pi_impulse(kp, ki, length=32):
    """Impulse response of code = I + Kp*e, where I += Ki*e is taken first."""
    if length < 2:
        raise LoopError("impulse response needs two samples at least")
    impulse = np.full(length, float(ki))
    impulse[0] += kp
    return impulse


def impulse_from_codes(codes, amplitude):
    """Impulse response from codes recorded at an error impulse.

    codes[0] is the code before the impulse and codes[1] the code taken with it.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4:
        raise LoopError("need the baseline and three samples at least")
    if not np.all(np.isfinite(codes)):
        raise LoopError("codes hold a value that is not finite")
    if not np.isfinite(amplitude) or amplitude == 0:
        raise LoopError(f"impulse amplitude {amplitude} is not usable")
    return (codes[1:] - codes[0]) / amplitude


def read_response(path):
    """Impulse response and nominal drift G = K_hat/N from the Icarus bench file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: {error}") from error
    if not lines or lines[0][0] != "#":
        raise LoopError(f"{path}: no header line")
    header = lines[0][1:]
    try:
        fields = dict(zip(header[0::2], (int(value) for value in header[1::2])))
        codes = [float(line[0]) for line in lines[1:] if len(line) == 1]
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from error
    if len(codes) != len(lines) - 1:
        raise LoopError(f"{path}: a sample line holds more than one value")
    for key in ("ratio", "khat256", "amplitude"):
        if key not in fields:
            raise LoopError(f"{path}: header has no {key}")
    if fields["ratio"] <= 0 or fields["khat256"] <= 0:
        raise LoopError(f"{path}: ratio and khat256 must be positive")
    impulse = impulse_from_codes(np.array(codes) / CODE_SCALE, fields["amplitude"])
    drift = fields["khat256"] / 256.0 / fields["ratio"]
    return impulse, drift


def _check_impulse(impulse):
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size < 2:
        raise LoopError("impulse response needs two samples at least")
    if not np.all(np.isfinite(impulse)):
        raise LoopError("impulse response holds a value that is not finite")
    # The recorded tail stands for the integrator, so it must have settled
    if not np.isclose(impulse[-1], impulse[-2], rtol=1e-9, atol=1e-12):
        raise LoopError("impulse response has not settled to its integral step")
    return impulse


# SAMPLED LOOP

def open_loop(impulse, drift, delay):
    """Numerator and denominator of the open loop in powers of 1/z.

    impulse[k] is the code k edges after a unit error sample. The plant adds
    drift*code to the phase each cycle, a code landing delay of a cycle after
    its edge.
    """
    impulse = _check_impulse(impulse)
    if not (np.isfinite(delay) and 0.0 <= delay <= 8.0):
        raise LoopError(f"delay {delay} is outside 0 to 8 cycles")
    if not np.isfinite(drift):
        raise LoopError("drift is not finite")
    whole = int(np.floor(delay))
    fraction = delay - whole
    filter_steps = np.diff(np.concatenate(([0.0], impulse)))
    plant = np.zeros(whole + 3)
    plant[whole + 1] = drift * (1.0 - fraction)
    plant[whole + 2] = drift * fraction
    numerator = np.convolve(filter_steps, plant)
    denominator = np.array([1.0, -2.0, 1.0])
    return numerator, denominator


def closed_loop_poles(impulse, drift, delay):
    numerator, denominator = open_loop(impulse, drift, delay)
    characteristic = np.zeros(max(numerator.size, denominator.size))
    characteristic[:numerator.size] += numerator
    characteristic[:denominator.size] += denominator
    return np.roots(characteristic)


def closed_loop(impulse, drift, delay, frequencies):
    numerator, denominator = open_loop(impulse, drift, delay)
    inverse_z = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / REFERENCE_HZ)
    loop = (np.polyval(numerator[::-1], inverse_z)
            / np.polyval(denominator[::-1], inverse_z))
    return loop / (1.0 + loop)


def default_frequencies():
    return np.geomspace(1e4, 0.499 * REFERENCE_HZ, 8000)


# FIGURES

def bandwidth_peaking(frequencies, magnitude):
    """-3 dB bandwidth in Hz and the largest gain in dB of a low-pass response."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 3:
        raise LoopError("frequencies and magnitude must be equal arrays of three samples or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise LoopError("response holds a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise LoopError("magnitude must be positive")
    gain_db = 20.0 * np.log10(magnitude)
    if gain_db[0] < HALF_POWER_DB:
        raise LoopError("response starts below -3 dB")
    below = np.nonzero(gain_db < HALF_POWER_DB)[0]
    if below.size == 0:
        raise LoopError("response never falls to -3 dB")
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    fraction = (HALF_POWER_DB - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    bandwidth = float(np.exp(low + fraction * (high - low)))
    return bandwidth, float(gain_db.max())


def loop_figures(impulse, drift, delay, frequencies=None):
    """Bandwidth in Hz and peaking in dB of the closed loop, which must be stable."""
    poles = closed_loop_poles(impulse, drift, delay)
    if poles.size and np.max(np.abs(poles)) >= 1.0:
        raise LoopError(f"closed loop is unstable (pole radius {np.max(np.abs(poles)):.3f})")
    if frequencies is None:
        frequencies = default_frequencies()
    response = closed_loop(impulse, drift, delay, frequencies)
    return bandwidth_peaking(frequencies, response)


def sweep_delay(impulse, drift, delays):
    """Least and greatest bandwidth and greatest peaking over the delays given."""
    delays = list(delays)
    if not delays:
        raise LoopError("no delay given")
    figures = [loop_figures(impulse, drift, delay) for delay in delays]
    bandwidths = [bandwidth for bandwidth, _ in figures]
    return min(bandwidths), max(bandwidths), max(peak for _, peak in figures)


# QUANTISED TIME-DOMAIN LOOP

def bench_errors(alpha, beta, delay, drift, phase=3.75, step=0.375, fraction=0.37,
                 cycles=220, step_cycle=100):
    """TDC errors of the quantised loop through the loop bench's stimulus.

    The loop starts on its exact code (whole part 19, the given fraction) with
    the reference early by phase steps, and the reference drifts by step TDC
    steps a cycle from step_cycle on (a 0.1% step is 0.375 steps at tt). drift
    is G, TDC steps a cycle per fine code. The filter, its saturation freeze,
    the four-bit sigma-delta and the clamp follow the RTL; a code lands delay
    cycles after its sample.
    """
    if not (np.isfinite(delay) and 0.0 <= delay <= 8.0) or drift <= 0:
        raise LoopError("delay must lie in 0 to 8 cycles and drift be positive")
    kp, ki = alpha / drift, beta / drift
    whole = int(np.floor(delay))
    part = delay - whole
    exact = 19.0 + fraction
    integrator, residue, error_phase = exact, 0.0, phase
    landed = [exact] * (whole + 3)
    errors = []
    for cycle in range(cycles):
        error = int(np.clip(np.floor(error_phase + 0.5), -8, 8))
        errors.append(error)
        if abs(error) < 8:
            integrator += ki * error
        code = np.floor(np.clip(integrator + kp * error, 0.0, 31.0) * 16) / 16
        residue += code - np.floor(code)
        carry = 1 if residue >= 1 else 0
        residue -= carry
        landed.append(np.floor(code) + carry)
        applied = (1 - part) * landed[-1 - whole] + part * landed[-2 - whole]
        error_phase += (step if cycle >= step_cycle else 0.0) - drift * (applied - exact)
    return np.array(errors)


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="z-domain bandwidth and peaking of the Taimen loop")
    parser.add_argument("--response", help="impulse response written by tb_loop_response")
    parser.add_argument("--gains", default="0.8,0.9,1.0,1.1,1.25",
                        help="true DCO gain over K_hat, comma separated")
    parser.add_argument("--delays", default="3.2,3.3,3.45",
                        help="code landing delay in reference cycles after the sample, comma "
                             "separated; for a recorded response, after the edge that takes the code")
    arguments = parser.parse_args(argv)
    try:
        gains = [float(value) for value in arguments.gains.split(",")]
        delays = [float(value) for value in arguments.delays.split(",")]
        if arguments.response:
            impulse, drift = read_response(arguments.response)
        else:
            impulse, drift = pi_impulse(ALPHA, BETA), 1.0
        print("gain delay bandwidth_mhz peaking_db")
        for gain in gains:
            for delay in delays:
                bandwidth, peak = loop_figures(impulse, gain * drift, delay)
                print(f"{gain:.2f} {delay:.2f} {bandwidth / 1e6:.3f} {peak:.2f}")
    except (LoopError, ValueError) as error:
        print(f"loop_z: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
