"""Transfer figures of the flash TDC from a transient that steps fb against ref."""

import argparse
import os
import sys

import numpy as np

from taimen.waveform import WaveformError, crossings, read_wrdata

BITS = 16
NAMES = ["ref", "fb"] + [f"q{index}" for index in range(BITS)]
DEFAULT_FILE = "tdc_sweep.txt"
GUARD = 20e-12  # read q this far ahead of the next fb edge
OUTLIER = 20e-12  # off the straight line of a uniform step
SCATTER = 3e-12  # rms scatter allowed about that line
EXTRA = 2  # samples allowed off that line
SLIP = 3e-12  # a scheduled sample off its schedule


class SweepError(WaveformError):
    pass


def sample(time, waves, level, scheduled=None, skew=None):
    """Offset, ones count, resolve time and thermometer flag for each fb edge.

    With scheduled, the offsets that the deck's sources set for each sample,
    the offsets are those plus the drivers' fixed skew, given or read from
    all samples.
    """
    ref_edges = crossings(time, waves["ref"], level, "rise")
    fb_edges = crossings(time, waves["fb"], level, "rise")
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise SweepError("ref and fb need two rising edges at least")

    q_edges = []
    for bit in range(BITS):
        value = waves[f"q{bit}"]
        q_edges.append(np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")])))

    # One sample for each fb edge
    offsets, ones, resolve, clean = [], [], [], []
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        when = end - GUARD
        nearest = ref_edges[np.argmin(np.abs(ref_edges - start))]
        bits = np.array([np.interp(when, time, waves[f"q{bit}"]) >= level for bit in range(BITS)])
        settle = 0.0
        for edges in q_edges:
            inside = edges[(edges > start) & (edges < when)]
            if inside.size:
                settle = max(settle, inside[-1] - start)
        count = int(bits.sum())
        offsets.append(start - nearest)
        ones.append(count)
        resolve.append(settle)
        clean.append(bool(np.all(bits[:count]) and not np.any(bits[count:])))
    if scheduled is not None:
        offsets = follow_schedule(np.array(offsets), scheduled, skew)
    elif len(offsets) < 2:
        raise SweepError("fewer than two fb periods to read")
    else:
        offsets = straighten(np.array(offsets))
    return offsets, np.array(ones), np.array(resolve), np.array(clean)


def follow_schedule(offsets, scheduled, skew=None):
    """Scheduled offsets plus the skew of the ref and fb drivers, by default the median over the samples."""
    scheduled = np.asarray(scheduled, dtype=float)
    if scheduled.shape != offsets.shape:
        raise SweepError(f"{offsets.size} fb samples read against {scheduled.size} scheduled")
    if skew is None:
        skew = np.median(offsets - scheduled)
    deviation = offsets - scheduled - skew
    if np.max(np.abs(deviation)) > SLIP:
        raise SweepError("fb does not follow its schedule against ref")
    return scheduled + skew


def straighten(offsets):
    """Offsets taken from a straight line through those that step uniformly.

    The bench steps fb by a fixed amount each period, so the line removes the
    error of interpolating sparse time points. Samples far off the line (an
    extra pulse) keep their own offset.
    """
    index = np.arange(offsets.size)
    slope = np.median(np.diff(offsets))
    intercept = np.median(offsets - slope * index)
    keep = np.abs(offsets - intercept - slope * index) < OUTLIER
    if np.count_nonzero(~keep) > EXTRA or np.count_nonzero(keep) < 3:
        raise SweepError("fb does not step uniformly against ref")
    slope, intercept = np.polyfit(index[keep], offsets[keep], 1)
    line = intercept + slope * index
    if np.std(offsets[keep] - line[keep]) > SCATTER:
        raise SweepError("fb does not step uniformly against ref")
    return np.where(keep, line, offsets)


def transitions(offsets, ones):
    """Offset of each transition from below k ones to k or more, k = 1 to 16.

    Returns the transitions and the number of samples that break monotonicity.
    """
    order = np.argsort(offsets)
    offsets, ones = offsets[order], ones[order]
    points, disorder = [], 0
    for count in range(1, BITS + 1):
        above = np.nonzero(ones >= count)[0]
        if above.size == 0:
            raise SweepError(f"the sweep never reached {count} ones")
        first = above[0]
        if first == 0:
            raise SweepError(f"the sweep starts with {count} ones or more")
        points.append(0.5 * (offsets[first - 1] + offsets[first]))
        disorder += int(np.count_nonzero(ones[first:] < count))
    return np.array(points), disorder


def figures(time, waves, level):
    offsets, ones, resolve, clean = sample(time, waves, level)
    points, disorder = transitions(offsets, ones)
    step = (points[-1] - points[0]) / (BITS - 1)
    if step <= 0:
        raise SweepError("transitions do not increase with offset")
    widths = np.diff(points)
    result = {
        "tdc_step_ps": step * 1e12,
        "tdc_mid_ps": 0.5 * (points[7] + points[8]) * 1e12,
        "tdc_dnl_max": float(np.max(np.abs(widths / step - 1))),
        "tdc_resolve_ps": float(np.max(resolve)) * 1e12,
        "tdc_first_ps": points[0] * 1e12,
        "tdc_last_ps": points[-1] * 1e12,
        "tdc_bubbles": int(np.count_nonzero(~clean)),
        "tdc_disorder": disorder,
        "tdc_samples": int(offsets.size),
    }
    for count, point in enumerate(points, start=1):
        result[f"tdc_edge{count:02d}_ps"] = point * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("path", nargs="?", help="wrdata file of ref, fb and q0 to q15")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    path = arguments.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT_FILE)
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise SweepError("no supply given: pass --vdd or set SIGNOFF_VDD")
        time, waves = read_wrdata(path, NAMES)
        result = figures(time, waves, 0.5 * float(vdd))
    except (WaveformError, ValueError) as error:
        print(f"tdc_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
