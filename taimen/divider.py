"""Ratio and restart figures of the divider bench, from its wrdata files."""

import os
import sys

import numpy as np

from taimen.waveform import WaveformError, crossings, read_wrdata

COLUMNS = ["vdd", "clk", "fb", "p2", "p1", "p0", "restart"]
RATIOS = range(8, 16)


def ratio_at(time, bits, level, moment):
    """N = 8 + p from the p pins at one moment."""
    index = min(np.searchsorted(time, moment), len(time) - 1)
    value = 0
    for weight, bit in zip((4, 2, 1), bits):
        value += weight * int(bit[index] > level)
    return 8 + value


def steady(time, bits, level, start, stop):
    """True when no p pin changes between start and stop."""
    window = (time >= start) & (time <= stop)
    return all(len(np.unique(bit[window] > level)) <= 1 for bit in bits)


def measure(time, waves):
    """Clock edges per fb period for each ratio, and the release depth of each restart."""
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise WaveformError("missing vectors: " + ", ".join(missing))
    level = float(np.mean(waves["vdd"])) / 2
    if not level > 0.3:
        raise WaveformError("supply vector is not a supply (mean %.3g V)" % (2 * level))
    clock = crossings(time, waves["clk"], level, "rise")
    fb = crossings(time, waves["fb"], level, "rise")
    restarts = crossings(time, waves["restart"], level, "rise")
    bits = [waves["p2"], waves["p1"], waves["p0"]]
    if len(clock) < 16 or len(fb) < 3:
        raise WaveformError("too few clk or fb edges (%d, %d)" % (len(clock), len(fb)))

    # RESTARTS
    # An fb edge launched by the first clock edge after restart still belongs to the old count.
    depths, windows = [], []
    for moment in restarts:
        ratio = ratio_at(time, bits, level, moment)
        for edge in fb[fb > moment]:
            count = int(np.sum((clock > moment) & (clock <= edge)))
            if count > 1:
                depths.append(ratio - count)
                windows.append((moment, edge))
                break
        else:
            raise WaveformError("no fb edge after the restart at %.4g s" % moment)

    # FB PERIODS
    periods = {ratio: [] for ratio in RATIOS}
    for index in range(1, len(fb) - 1):
        start, stop = fb[index], fb[index + 1]
        if not steady(time, bits, level, fb[index - 1], stop):
            continue
        if any(stop > moment and start < edge for moment, edge in windows):
            continue
        count = int(np.sum((clock > start) & (clock <= stop)))
        periods[ratio_at(time, bits, level, start)].append(count)

    delays = [edge - clock[clock < edge][-1] for edge in fb if np.any(clock < edge)]
    return periods, depths, float(np.median(delays))


def ratio_errors(periods):
    """Ratios with a wrong fb period, or with no clean period to judge."""
    return sum(1 for ratio in RATIOS
               if not periods.get(ratio) or any(count != ratio for count in periods[ratio]))


def figures(directory):
    time, waves = read_wrdata(os.path.join(directory, "divider_main.txt"), COLUMNS)
    periods, depths, delay = measure(time, waves)
    if not depths:
        raise WaveformError("no restart edge in divider_main.txt")
    result = {
        "ratio_errors": ratio_errors(periods),
        "k_cycles": depths[0],
        "k_spread": max(depths) - min(depths),
        "fb_delay_ps": delay * 1e12,
    }
    time, waves = read_wrdata(os.path.join(directory, "divider_fast.txt"), COLUMNS)
    periods, _, _ = measure(time, waves)
    result["ratio_errors_fast"] = ratio_errors(periods)
    return result


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(directory)
    except WaveformError as error:
        print("divider: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
