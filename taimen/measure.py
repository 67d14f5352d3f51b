"""Loop figures from transient waveforms: TDC error, codes, lock error, edge counts, spur, duty and power."""

import numpy as np

from taimen.waveform import WaveformError, crossings

TDC_LOCK_COUNT = 8


def _finite(name, array, least=1):
    array = np.asarray(array, dtype=float)
    if array.size < least:
        raise WaveformError(f"{name}: {array.size} values, need {least} at least")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name}: holds a value that is not finite")
    return array


def sample(time, value, at):
    """Values of a waveform at the given times, by linear interpolation."""
    time = _finite("time", time, 2)
    value = _finite("value", value, 2)
    at = _finite("sample times", at)
    if at.min() < time[0] or at.max() > time[-1]:
        raise WaveformError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def ones_count(time, bits, sample_times, vdd):
    """How many of the bit waveforms are above half the supply at each sample time."""
    if len(bits) == 0:
        raise WaveformError("no bits given")
    ones = np.zeros(len(np.atleast_1d(sample_times)), dtype=int)
    for bit in bits:
        ones += sample(time, bit, sample_times) > 0.5 * vdd
    return ones


def tdc_errors(time, bits, sample_times, vdd):
    """TDC error e = ones(q) - 8 at each sample time.

    bits lists the q waveforms from q[0] to q[15]; a bit reads high above
    half the supply.
    """
    if len(bits) != 16:
        raise WaveformError(f"expected 16 TDC bits, got {len(bits)}")
    return ones_count(time, bits, sample_times, vdd) - TDC_LOCK_COUNT


def tdc_words(time, bits, sample_times, vdd):
    """The TDC word at each sample time, one row of 16 bits from q[0] to q[15]."""
    if len(bits) != 16:
        raise WaveformError(f"expected 16 TDC bits, got {len(bits)}")
    return np.stack([sample(time, bit, sample_times) > 0.5 * vdd for bit in bits], axis=1).astype(int)


def tdc_decode(words):
    """Error e and saturation of each TDC word, as the logic decodes them.

    A word with q[0] low and q[15] high is the falling reference edge, late
    saturation, +8. Any other word reads by its ones count less 8, saturated
    at 0 and 16 ones.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 16 or words.shape[0] == 0:
        raise WaveformError(f"expected rows of 16 TDC bits, got shape {words.shape}")
    if not np.all((words == 0) | (words == 1)):
        raise WaveformError("a TDC bit is neither 0 nor 1")
    ones = words.sum(axis=1)
    falling = (words[:, 0] == 0) & (words[:, 15] == 1)
    errors = np.where(falling, 8, ones - TDC_LOCK_COUNT)
    saturated = falling | (ones == 0) | (ones == 16)
    return errors.astype(int), saturated


def lock_error(errors, windows):
    """Largest abs(e) over the cycle windows, each a (first, stop) pair."""
    errors = np.asarray(errors)
    worst = None
    for first, stop in windows:
        if first < 0 or stop > errors.size or stop <= first:
            raise WaveformError(
                f"window {first}..{stop} does not fit {errors.size} cycles")
        value = int(np.max(np.abs(errors[first:stop])))
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise WaveformError("no window given")
    return worst


def edges_per_period(fb_edges, clock_edges):
    """Clock rising edges inside each fb period, counted after each fb edge up to the next."""
    fb_edges = _finite("fb edges", fb_edges, 2)
    clock_edges = _finite("clock edges", clock_edges, 2)
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise WaveformError("edge times are not increasing")
    if clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise WaveformError("the clock record does not span the fb edges")
    below = np.searchsorted(clock_edges, fb_edges, side="right")
    return np.diff(below)


def reference_spur(edges, ratio, harmonic=1):
    """Level of the tone at the reference offset in the phase of a clock, in dBc.

    edges are the clock's rising edge times over a whole number of reference
    cycles (ratio edges a cycle). The phase deviation is taken at each edge
    against a straight-line fit, and its component at harmonic/ratio of the
    edge rate gives the peak phase deviation theta; each sideband then lies
    at 20*log10(theta/2) below the carrier.
    """
    edges = _finite("edges", edges, 2 * ratio + 1)
    count = edges.size - 1
    if count % ratio:
        raise WaveformError(
            f"{count} periods is not a whole number of reference cycles at N = {ratio}")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times are not increasing")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    theta = -2.0 * np.pi * (edges - (intercept + slope * index)) / slope
    theta = theta[:-1]
    phasor = np.exp(-2j * np.pi * harmonic * np.arange(count) / ratio)
    amplitude = 2.0 * np.abs(np.sum(theta * phasor)) / count
    if amplitude == 0.0:
        return -np.inf
    return 20.0 * np.log10(amplitude / 2.0)


def duty_cycle(time, value, level):
    """High time as a share of the period, in percent, over whole periods."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise WaveformError(f"{rises.size} rising edges, need two at least")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise WaveformError("rising and falling edges do not alternate")
    high = falls - rises[:-1]
    period = np.diff(rises)
    return 100.0 * np.sum(high) / np.sum(period)


def average_power(time, current, volts, start, stop):
    """Power drawn from a supply over start..stop, in watts.

    current is the ngspice branch current of the supply's voltage source,
    negative while the source delivers power.
    """
    time = _finite("time", time, 2)
    current = _finite("current", current, 2)
    if time.shape != current.shape:
        raise WaveformError("time and current differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start}..{stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid)
    return -volts * charge / (stop - start)


def window_frequencies(edges, boundaries, even=False):
    """Mean frequency of a clock inside each window between successive boundaries.

    Each window takes the whole periods between its first and last edge, or
    with even the largest even count of them, so that alternate periods that
    differ cancel.
    """
    edges = _finite("clock edges", edges, 2)
    boundaries = _finite("window boundaries", boundaries, 2)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(boundaries) <= 0):
        raise WaveformError("edge times are not increasing")
    result = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < 3:
            raise WaveformError(f"{inside.size} clock edges between {start:.4e} and {stop:.4e} s")
        periods = inside.size - 1
        if even:
            periods -= periods % 2
        result.append(periods / (inside[periods] - inside[0]))
    return np.array(result)


def step_time_constant(edges, step_time, settle, group=12):
    """Time constant of the first-order lag that loses the same phase as a clock after a step.

    A line through 2*group edges before step_time gives the old clock, and
    group edges from settle after it give the new frequency and how far the
    clock lags one that stepped at once (D). Whole groups are taken, so that
    a pattern that repeats every group periods cancels. A first-order lag tau
    gives D = tau*(new - old)/new.
    """
    edges = _finite("clock edges", edges, 3)
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times are not increasing")
    index = np.arange(edges.size)
    before = index[edges <= step_time][-2 * group:]
    after = index[edges >= step_time + settle][:group + 1]
    if before.size < 2 * group or after.size < group + 1:
        raise WaveformError("too few periods around the step")
    old_period, intercept = np.polyfit(before, edges[before], 1)
    new_period = (edges[after[-1]] - edges[after[0]]) / group
    after = after[:group]
    residual = edges[before] - (intercept + old_period * before)
    if abs(new_period - old_period) * 2 * group < 10 * max(float(np.std(residual)), 1e-16):
        raise WaveformError("the step is lost in the scatter of the periods")
    at_step = (step_time - intercept) / old_period
    lag = float(np.mean(edges[after] - new_period * after)) - step_time + at_step * new_period
    return lag / (1.0 - new_period / old_period)


def tdc_transitions(phases, errors):
    """Bounds of each TDC threshold from sampled phases and the errors read at them.

    For each pair of adjacent errors that both occur, the largest phase read
    at the lower error and the least at the upper bracket the threshold
    between them. Returns the upper errors of the pairs and both bounds.
    """
    phases = _finite("phases", phases, 2)
    errors = np.asarray(errors)
    if errors.shape != phases.shape or not np.all(errors == np.round(errors)):
        raise WaveformError("errors must be whole numbers, one for each phase")
    levels = np.unique(errors)
    pairs = levels[1:][np.diff(levels) == 1]
    low = np.array([phases[errors == level - 1].max() for level in pairs])
    high = np.array([phases[errors == level].min() for level in pairs])
    return pairs.astype(int), low, high


def quantiser_step(phases, errors, overlap=0.1):
    """TDC step from sampled phases and their errors: the slope of the midpoints of the
    bracketed thresholds against their error, from two thresholds at least.

    Samples of the same threshold may straddle it by up to overlap of a
    step, since a transistor TDC's threshold moves a little with what else
    switches. A phase read at a lower error further above one read at a
    higher error is refused.
    """
    return quantiser_figures(phases, errors, overlap)[0]


def quantiser_figures(phases, errors, overlap=0.1, previous=None):
    """The step of quantiser_step, and the least hysteresis that the samples show.

    previous, the error read the cycle before each sample, takes each
    threshold apart for the samples that come to it from below (previous
    error at most the lower) and from above (at least the upper), since a
    sampling element that keeps a trace of its last decision moves its
    threshold towards that decision. Each class must then keep the order of
    quantiser_step by itself, and the step is the slope common to both
    classes, each with its own offset. A sample with no previous error (nan)
    joins neither. The hysteresis shown is the most by which a sample that
    came from below still reads the lower error at a later phase than one
    that came from above already reads the upper, over every threshold
    (negative when none does; None with no previous errors, or with no
    threshold reached from both sides).
    """
    phases = _finite("phases", phases, 2)
    errors = np.asarray(errors)
    if errors.shape != phases.shape or not np.all(errors == np.round(errors)):
        raise WaveformError("errors must be whole numbers, one for each phase")
    levels = np.unique(errors)
    if previous is None:
        classes = {"all": lambda lower, upper: np.ones(phases.size, dtype=bool)}
    else:
        previous = np.asarray(previous, dtype=float)
        if previous.shape != phases.shape:
            raise WaveformError(f"{previous.size} previous errors for {phases.size} phases")
        classes = {"below": lambda lower, upper: previous <= lower,
                   "above": lambda lower, upper: previous >= upper}

    # bracketed thresholds of each class: (class index, upper error, midpoint)
    rows, reaches = [], []
    for index, member in enumerate(classes.values()):
        for lower, upper in zip(levels[:-1], levels[1:]):
            inside = member(lower, upper)
            low, high = phases[inside & (errors == lower)], phases[inside & (errors == upper)]
            if low.size and high.size:
                reaches.append((lower, upper, low.max() - high.min()))
                if upper - lower == 1:
                    rows.append((index, upper, 0.5 * (low.max() + high.min())))
    counts = [sum(1 for row in rows if row[0] == index) for index in range(len(classes))]
    if max(counts, default=0) < 2:
        raise WaveformError(f"{max(counts, default=0)} TDC thresholds bracketed in one class, need two at least")
    # one slope, an offset for each class that brackets a threshold
    used = sorted({row[0] for row in rows})
    matrix = np.array([[row[1]] + [1.0 if row[0] == index else 0.0 for index in used] for row in rows])
    step = float(np.linalg.lstsq(matrix, np.array([row[2] for row in rows]), rcond=None)[0][0])
    for lower, upper, reach in reaches:
        if step <= 0 or reach > overlap * step:
            raise WaveformError(f"phases read at error {lower:g} reach {reach:.3g} s past those read "
                                f"at {upper:g}, against a step of {step:.3g} s")
    if previous is None:
        return step, None
    # a sample from below still at the lower error past one from above already
    # at the upper shows at least that much hysteresis at that threshold
    below, above = classes["below"], classes["above"]
    shown = []
    for lower, upper in zip(levels[:-1], levels[1:]):
        late = phases[below(lower, upper) & (errors == lower)]
        early = phases[above(lower, upper) & (errors == upper)]
        if late.size and early.size:
            shown.append(late.max() - early.min())
    return step, (float(max(shown)) if shown else None)


def linear_gain(codes, values, least_spread):
    """Slope of values against codes by least squares, once the codes span least_spread."""
    codes = _finite("codes", codes, 3)
    values = _finite("values", values, 3)
    if codes.shape != values.shape:
        raise WaveformError(f"{codes.size} codes and {values.size} values")
    if codes.max() - codes.min() < least_spread:
        raise WaveformError(f"the codes span {codes.max() - codes.min():.4f}, "
                            f"need {least_spread:g} for a gain")
    return float(np.polyfit(codes, values, 1)[0])


def agreement_pct(transistor, model):
    """RMS of model minus transistor, as a percentage of the transistor response's peak."""
    transistor = _finite("transistor response", transistor, 2)
    model = _finite("model response", model, 2)
    if transistor.shape != model.shape:
        raise WaveformError(f"responses of {transistor.size} and {model.size} cycles")
    peak = float(np.max(np.abs(transistor)))
    if peak == 0.0:
        raise WaveformError("the transistor response is flat")
    return 100.0 * float(np.sqrt(np.mean((model - transistor) ** 2))) / peak
