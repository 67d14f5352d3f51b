"""DCO bench: code schedule, deck text and the figures taken from the run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from taimen.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = 64
FINE_TOP = 31
START_NS = 20.0                  # ring start and buffer bias
SETTLE_NS = 3.0
PERIODS = 4                      # counted at the slowest corner, more elsewhere
EDGE_PS = 80.0
SOURCE_OHMS = 1000.0
STEP_PS = 7.5                    # 50 steps a cycle at 2.6 GHz
TARGET_GHZ = 1.2
COLUMNS = ["clk", "supply", "coarse5", "fine0"]
DATA_FILE = "dco_wave.txt"


class BenchError(RuntimeError):
    pass


def slowest_ghz(band):
    """A frequency below the slowest corner's, so every window holds PERIODS cycles."""
    return 0.25 + 1.05 * band / (BANDS - 1)


def schedule():
    """(band, fine, start, end) in seconds, fine 0 and fine 31 in each band."""
    segments = []
    time = START_NS
    for band in range(BANDS):
        for fine in (0, FINE_TOP):
            length = SETTLE_NS + PERIODS / slowest_ghz(band)
            segments.append((band, fine, time * 1e-9, (time + length) * 1e-9))
            time += length
    return segments


# DECK

def _pwl(levels, segments, vdd_name="vdd"):
    """PWL points for a code line that takes levels[i] (0 or 1) in segment i."""
    def level(bit):
        return f"{{{vdd_name}}}" if bit else "0"

    points = [f"0 {level(levels[0])}"]
    for index in range(1, len(segments)):
        if levels[index] == levels[index - 1]:
            continue
        start = segments[index][2]
        points.append(f"{start * 1e9:.4f}n {level(levels[index - 1])}")
        points.append(f"{start * 1e9 + EDGE_PS * 1e-3:.4f}n {level(levels[index])}")
    lines = []
    for offset in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[offset:offset + 4]))
    return lines


def deck():
    segments = schedule()
    stop = segments[-1][3]
    out = [
        "* dco: bias and core, every band at fine 0 and 31 in one transient",
        "* Written by python3 benches/dco_post.py --deck. Edit the script, not this deck.",
        "",
        "* SUPPLIES",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "",
        "* DEVICES UNDER TEST",
        "Xbias vdda 0 pd iref beta_bias",
        "Xdco vdda 0 iref en " + " ".join(f"coarse{bit}" for bit in range(5, -1, -1)) + " "
        + " ".join(f"fine{index}" for index in range(FINE_TOP - 1, -1, -1)) + " sub2 sub1 sub0 clk dco_core",
        "Cw_iref iref 0 10f",
        "",
        "* CLOCK LOAD",
        "* Capacitors stand in for the fanout. Each is the clock-pin charge over the swing of",
        "* that cell's netlist at 1.2 GHz (divider 3.2 fF, edge counter 7.4 fF); the retimer and",
        "* the output buffer are estimates. With the real divider and counter in place the",
        "* frequency moved by 0.05% and the run took six times as long.",
        "Cw_clk clk 0 10f",
        "Cdivider clk 0 3.2f",
        "Cedge_counter clk 0 7.4f",
        "Cretimer clk 0 3f",
        "Coutput_buffer clk 0 6f",
        "",
        "* CODES",
        f"* Each line is a PWL with {EDGE_PS:g} ps edges behind {SOURCE_OHMS:g} Ohm.",
    ]
    for bit in range(6):
        levels = [band >> bit & 1 for band, _, _, _ in segments]
        out += [f"Vcoarse{bit} coarse{bit}_src 0 pwl("] + _pwl(levels, segments) + ["+ )",
                f"Rcoarse{bit} coarse{bit}_src coarse{bit} {SOURCE_OHMS:g}"]
    fine_levels = [int(fine == FINE_TOP) for _, fine, _, _ in segments]
    out += ["Vfine fine_src 0 pwl("] + _pwl(fine_levels, segments) + ["+ )"]
    for index in range(FINE_TOP):
        out.append(f"Rfine{index} fine_src fine{index} {SOURCE_OHMS:g}")
    out.append("Vsub sub_src 0 0")
    for index in range(3):
        out.append(f"Rsub{index} sub_src sub{index} {SOURCE_OHMS:g}")
    out += [
        "",
        "* Start the ring from a known state rather than its metastable point.",
        ".ic v(xdco.n1)=0",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS:g}p {stop * 1e9:.3f}n 0 {STEP_PS:g}p",
        "wrdata " + DATA_FILE + " v(clk) i(Vdda) v(coarse5) v(fine0)",
        ".endc",
    ]
    return "\n".join(out) + "\n"


# MEASUREMENT

def segment_frequencies(time, clk, vdd, segments):
    """Mean frequency in each segment after its settling time, from rising crossings at vdd/2."""
    edges = crossings(time, clk, vdd / 2, "rise")
    result = []
    for band, fine, start, end in segments:
        window = edges[(edges >= start + SETTLE_NS * 1e-9) & (edges < end)]
        if window.size < 4:
            raise BenchError(f"band {band} fine {fine}: {window.size} rising edges in its window, "
                             "so the oscillator stopped or the run is short")
        period = (window[-1] - window[0]) / (window.size - 1)
        if end - window[-1] > 2.5 * period:
            raise BenchError(f"band {band} fine {fine}: the clock stops {(end - window[-1]) * 1e9:.2f} ns before the window ends")
        result.append(1.0 / period)
    return np.array(result)


def check_codes(time, coarse5, fine0, vdd, segments):
    """The code monitors must show the schedule's levels in the middle of every segment."""
    for band, fine, start, end in segments:
        middle = np.searchsorted(time, (start + end) / 2)
        if middle >= time.size:
            raise BenchError(f"the run ends before band {band} fine {fine}")
        for name, value, expected in (("coarse[5]", coarse5[middle], band >> 5 & 1), ("fine_th[0]", fine0[middle], fine > 0)):
            if (value > vdd / 2) != bool(expected):
                raise BenchError(f"{name} reads {value:.2f} V in band {band} fine {fine}, against the schedule")


def band_table(frequencies, segments):
    """{band: (f at fine 0, f at fine 31)} in Hz."""
    table = {}
    for (band, fine, _, _), frequency in zip(segments, frequencies):
        table.setdefault(band, [None, None])[0 if fine == 0 else 1] = frequency
    missing = [band for band in range(BANDS) if None in table.get(band, [None])]
    if missing:
        raise BenchError(f"bands {missing} lack a fine-0 or fine-31 point")
    return {band: tuple(pair) for band, pair in table.items()}


def overlaps(table):
    """(f(b,31) - f(b+1,0)) / (f(b,31) - f(b,0)) for each b; a band whose fine range is not positive scores -1."""
    result = []
    for band in range(BANDS - 1):
        low, high = table[band]
        span = high - low
        result.append((high - table[band + 1][0]) / span if span > 0 else -1.0)
    return np.array(result)


def kdco(table, target=TARGET_GHZ * 1e9):
    """(band, Hz per fine code) of the band whose range holds target nearest its middle, or None."""
    best = None
    for band, (low, high) in table.items():
        if high <= low or not low <= target <= high:
            continue
        distance = abs((target - low) / (high - low) - 0.5)
        if best is None or distance < best[0]:
            best = (distance, band, (high - low) / FINE_TOP)
    return None if best is None else best[1:]


def supply_power(time, supply, vdd, segments, frequencies, target=TARGET_GHZ * 1e9):
    """(frequency, watts) of the bias and core in the segment nearest target, averaged over its window."""
    index = int(np.argmin(np.abs(frequencies - target)))
    _, _, start, end = segments[index]
    inside = (time >= start + SETTLE_NS * 1e-9) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples for the supply current")
    current = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return frequencies[index], -current * vdd


def measure(path, vdd):
    segments = schedule()
    time, data = read_wrdata(path, COLUMNS)
    check_codes(time, data["coarse5"], data["fine0"], vdd, segments)
    frequencies = segment_frequencies(time, data["clk"], vdd, segments)
    table = band_table(frequencies, segments)
    shares = overlaps(table)
    figures = {
        "f_low_ghz": table[0][0] / 1e9,
        "f_high_ghz": table[BANDS - 1][1] / 1e9,
        "overlap_min": float(shares.min()),
        "overlap_band": int(np.argmin(shares)),
    }
    found = kdco(table)
    if found is not None:
        figures["kdco_band"] = found[0]
        figures["kdco_mhz"] = found[1] / 1e6
    power_frequency, watts = supply_power(time, data["supply"], vdd, segments, frequencies)
    figures["power_at_ghz"] = power_frequency / 1e9
    figures["dco_power_mw"] = watts * 1e3
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", action="store_true", help="print the bench deck and stop")
    parser.add_argument("--table", action="store_true", help="also print every band's frequencies")
    args = parser.parse_args(argv)
    if args.deck:
        sys.stdout.write(deck())
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dco_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        figures, table = measure(folder / DATA_FILE, vdd)
    except (BenchError, WaveformError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    if args.table:
        for band, (low, high) in sorted(table.items()):
            print(f"band {band:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    if "kdco_mhz" not in figures:
        print("dco_post: no band holds 1.2 GHz, so kdco is not given")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
