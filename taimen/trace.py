"""Figures from the behavioural model's cycle trace and event log."""

import math
from pathlib import Path

import numpy as np

from taimen.waveform import WaveformError

COLUMNS = ("cycle", "ref_ns", "fb_ns", "e", "sat", "state", "locked", "ref_lost", "cal_fail",
           "check_failed", "coarse", "fine128", "khat256")
REAL_COLUMNS = ("ref_ns", "fb_ns")
LOCK_HOLD = 100             # cycles that abs(e) <= LOCK_TOLERANCE must hold
LOCK_TOLERANCE = 1


class TraceError(WaveformError):
    pass


class NoLock(TraceError):
    """The trace never holds abs(e) within the tolerance for the whole hold."""


# READING
def read_trace(path):
    """The trace as a dict of arrays, one entry a cycle. fb_ns is nan where no fb edge came."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TraceError(f"{path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS)}")
        try:
            row = [float(word) if name in REAL_COLUMNS else int(word)
                   for name, word in zip(COLUMNS, words)]
        except ValueError as error:
            raise TraceError(f"{path}:{number}: {error}") from error
        rows.append(row)
    if not rows:
        raise TraceError(f"{path}: no cycles")
    columns = {name: np.array([row[index] for row in rows])
               for index, name in enumerate(COLUMNS)}
    if not np.array_equal(columns["cycle"], np.arange(len(rows))):
        raise TraceError(f"{path}: cycles do not count up from 0")
    if not np.all(np.isfinite(columns["ref_ns"])) or np.any(np.diff(columns["ref_ns"]) <= 0):
        raise TraceError(f"{path}: reference edge times are not finite and rising")
    if np.any(np.abs(columns["e"]) > 8):
        raise TraceError(f"{path}: an error outside -8 to 8")
    return columns


def read_events(path):
    """Event log lines as (time_ns, {name: value}) in time order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TraceError(f"{path}: {error}") from error
    events = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) % 2 != 1 or len(words) < 3:
            raise TraceError(f"{path}:{number}: not 'time name value ...'")
        try:
            moment = float(words[0])
            values = {name: int(value) for name, value in zip(words[1::2], words[2::2])}
        except ValueError as error:
            raise TraceError(f"{path}:{number}: {error}") from error
        if events and moment < events[-1][0]:
            raise TraceError(f"{path}:{number}: time runs backwards")
        events.append((moment, values))
    return events


# LOCK
def lock_cycle(errors, first=0, hold=LOCK_HOLD, tolerance=LOCK_TOLERANCE, valid=None):
    """First cycle at or after first from which abs(e) <= tolerance holds for hold cycles.

    Cycles marked invalid (no fb edge) break a run of good cycles.
    """
    errors = np.asarray(errors)
    good = np.abs(errors) <= tolerance
    if valid is not None:
        good &= np.asarray(valid, dtype=bool)
    run = 0
    for index in range(first, errors.size):
        run = run + 1 if good[index] else 0
        if run == hold:
            return index - hold + 1
    raise NoLock(f"abs(e) <= {tolerance} never holds for {hold} cycles "
                 f"in cycles {first} to {errors.size - 1}")


def lock_time_ns(trace, start_ns, after_ns=None, hold=LOCK_HOLD):
    """Time from start_ns to the reference edge of the cycle that begins lock.

    Only cycles whose reference edge comes after after_ns (default start_ns)
    are searched.
    """
    after_ns = start_ns if after_ns is None else after_ns
    first = int(np.searchsorted(trace["ref_ns"], after_ns, side="right"))
    cycle = lock_cycle(trace["e"], first, hold, valid=np.isfinite(trace["fb_ns"]))
    return float(trace["ref_ns"][cycle] - start_ns)


def largest_error(trace, first, count):
    """Largest abs(e) over count cycles from first; every one of them must be in the trace."""
    errors = trace["e"]
    if first < 0 or first + count > errors.size:
        raise TraceError(f"cycles {first} to {first + count - 1} are not all in the trace "
                         f"of {errors.size} cycles")
    if not np.all(np.isfinite(trace["fb_ns"][first:first + count])):
        raise TraceError(f"a cycle from {first} to {first + count - 1} has no fb edge")
    return int(np.max(np.abs(errors[first:first + count])))


# SATURATION
def first_cycle_in(trace, states):
    hits = np.nonzero(np.isin(trace["state"], list(states)))[0]
    if hits.size == 0:
        raise TraceError(f"the sequencer never reached states {sorted(states)}")
    return int(hits[0])


def saturated_cycles(trace, first, count=200):
    """Saturated TDC readings in count cycles from first; every one must be in the trace."""
    if first < 0 or first + count > trace["sat"].size:
        raise TraceError(f"cycles {first} to {first + count - 1} are not all in the trace "
                         f"of {trace['sat'].size} cycles")
    return int(np.count_nonzero(trace["sat"][first:first + count]))


# REFERENCE LOSS
def flag_delay_ns(trace, events, stop_ns):
    """Time from the last reference edge before stop_ns to ref_lost rising after it."""
    before = trace["ref_ns"][trace["ref_ns"] < stop_ns]
    if before.size == 0:
        raise TraceError(f"no reference edge before the stop at {stop_ns} ns")
    last = float(before[-1])
    for moment, values in events:
        if moment < last or "ref_lost" not in values:
            continue
        if values["ref_lost"] == 1:
            return moment - last
    raise TraceError("ref_lost never rose after the reference stopped")


def flag_clear_ns(events, after_ns):
    """Time at which ref_lost is low again after after_ns."""
    raised = False
    for moment, values in events:
        if moment < after_ns or "ref_lost" not in values:
            continue
        raised = raised or values["ref_lost"] == 1
        if raised and values["ref_lost"] == 0:
            return moment
    raise TraceError("ref_lost did not fall after the reference returned")


# PHASE MODULATION RESPONSE
def phase_transfer(trace, frequency_hz, first_ns, periods=None):
    """Complex gain from reference edge phase to fb edge phase at frequency_hz.

    Over the cycles from first_ns on, cut to a whole number of modulation
    periods, each edge sequence is fitted by least squares with an offset, a
    drift and the sinusoid, so neither the grid nor fb's own drift takes part
    of the sinusoid.
    """
    reference = trace["ref_ns"]
    feedback = trace["fb_ns"]
    cycles = np.nonzero(reference >= first_ns)[0]
    if cycles.size < 8:
        raise TraceError(f"too few cycles after {first_ns} ns for the response")
    span = reference[cycles[-1]] - reference[cycles[0]]
    whole = math.floor(span * 1e-9 * frequency_hz)
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise TraceError(f"the trace holds less than one period of {frequency_hz:g} Hz "
                         f"after {first_ns} ns")
    end = reference[cycles[0]] + whole / frequency_hz * 1e9
    cycles = cycles[reference[cycles] < end - 1e-6]
    times = reference[cycles]
    fb = feedback[cycles]
    if not np.all(np.isfinite(fb)):
        raise TraceError("an fb edge is missing in the response window")
    angle = 2 * np.pi * frequency_hz * times * 1e-9
    index = cycles - cycles[0]
    basis = np.column_stack([np.ones(index.size), index, np.cos(angle), np.sin(angle)])
    (_, _, ref_cos, ref_sin), *_ = np.linalg.lstsq(basis, times, rcond=None)
    (_, _, fb_cos, fb_sin), *_ = np.linalg.lstsq(basis, fb, rcond=None)
    reference_part = complex(ref_cos, -ref_sin)
    if abs(reference_part) == 0:
        raise TraceError(f"no reference modulation at {frequency_hz:g} Hz")
    return complex(fb_cos, -fb_sin) / reference_part


def bandwidth_hz(frequencies, gains_db):
    """The -3 dB frequency of a closed-loop response, interpolated in log frequency.

    The lowest point must lie above -3 dB and some later point below it.
    """
    frequencies, gains_db = _sweep(frequencies, gains_db)
    if gains_db[0] <= -3:
        raise TraceError(f"the response is already {gains_db[0]:.2f} dB at "
                         f"{frequencies[0]:g} Hz, the lowest point")
    below = np.nonzero(gains_db <= -3)[0]
    if below.size == 0:
        raise TraceError(f"the response never falls to -3 dB up to {frequencies[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = (gains_db[lower] + 3) / (gains_db[lower] - gains_db[upper])
    log_f = np.log(frequencies[lower]) + fraction * np.log(frequencies[upper] / frequencies[lower])
    return float(np.exp(log_f))


def peaking_db(frequencies, gains_db):
    """Largest gain of the sweep, refined by a parabola in log frequency about an inner maximum."""
    frequencies, gains_db = _sweep(frequencies, gains_db)
    best = int(np.argmax(gains_db))
    if 0 < best < gains_db.size - 1:
        x = np.log(frequencies[best - 1:best + 2])
        y = gains_db[best - 1:best + 2]
        a, b, c = np.polyfit(x, y, 2)
        if a < 0:
            top = -b / (2 * a)
            if x[0] <= top <= x[2]:
                return float(max(c - b * b / (4 * a), gains_db[best]))
    return float(gains_db[best])


def _sweep(frequencies, gains_db):
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.size < 3 or frequencies.shape != gains_db.shape:
        raise TraceError("a response needs three points or more, one gain each")
    if not np.all(np.isfinite(gains_db)) or not np.all(frequencies > 0):
        raise TraceError("a response point is not finite")
    order = np.argsort(frequencies)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise TraceError("a frequency appears twice in the response")
    return frequencies[order], gains_db[order]
