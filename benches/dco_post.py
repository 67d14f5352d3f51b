"""DCO bench: the figures taken from the three runs of benches/dco.sp."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from taimen.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = 64
FINE_TOP = 31
PERIODS = 3                      # counted in a band window
SUB_PERIODS = 12                 # counted in a sub-LSB window
MIN_STEPS = 50                   # time steps a period in every window
TARGET_GHZ = 1.2
SUB_BAND = 1
SUB_FINE = 15
SUB_CODES = [(SUB_BAND, SUB_FINE, sub) for sub in (0, 4, 2, 1, 7)] + [(SUB_BAND, SUB_FINE + 1, 0)]
# the end bands of each carry class: b whose step to b+1 clears the same number of low ones
CLASS_BANDS = (0, 1, 3, 7, 15, 31, 47, 55, 59, 61, 62)
RUN_FILES = ("dco_a.txt", "dco_m.txt", "dco_b.txt")
COARSE = [f"coarse{bit}" for bit in range(5, -1, -1)]
COLUMNS = ["clk", "supply", "mark"] + COARSE + ["fine0", "fine15", "fine16", "sub2", "sub1", "sub0"]


class BenchError(RuntimeError):
    pass


def periods_of(code):
    return SUB_PERIODS if code[1] in (SUB_FINE, SUB_FINE + 1) else PERIODS


# WINDOWS
def windows(time, mark):
    """(start, end) of each count window from the marker, the last ending with the run."""
    rises = crossings(time, mark, 0.5, "rise")
    falls = crossings(time, mark, 0.5, "fall")
    if rises.size == 0:
        raise BenchError("the marker shows no count window")
    ends = []
    for index, start in enumerate(rises):
        later = falls[falls > start]
        if index < rises.size - 1:
            if later.size == 0 or later[0] > rises[index + 1]:
                raise BenchError(f"window {index} does not end before the next begins")
            ends.append(later[0])
        elif later.size:
            raise BenchError("the last window ends before the run")
        else:
            ends.append(time[-1])
    return np.column_stack([rises, ends])


def read_code(time, lines, vdd, start, end):
    """(band, fine, sub) on the code lines, which must hold still from start to end."""
    codes = []
    for moment in (start, end):
        index = min(np.searchsorted(time, moment), time.size - 1)
        high = {name: lines[name][index] > vdd / 2 for name in lines}
        band = sum(high[name] << bit for bit, name in enumerate(reversed(COARSE)))
        groups = (high["fine0"], high["fine15"], high["fine16"])
        fines = {(False, False, False): 0, (True, False, False): 15, (True, True, False): 16,
                 (True, True, True): FINE_TOP}
        if groups not in fines:
            raise BenchError(f"the fine lines read {groups} at {moment * 1e9:.2f} ns, not a code of the bench")
        sub = 4 * high["sub2"] + 2 * high["sub1"] + high["sub0"]
        codes.append((int(band), fines[groups], int(sub)))
    if codes[0] != codes[1]:
        raise BenchError(f"the code moves from {codes[0]} to {codes[1]} inside a window")
    return codes[0]


def window_frequency(time, edges, start, end, code):
    """Mean frequency over the whole periods of one window, its drift and its steps a period."""
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < periods_of(code) + 1:
        raise BenchError(f"band {code[0]} fine {code[1]} sub {code[2]}: {inside.size} rising edges in its "
                         "window, so the oscillator stopped or the window is short")
    periods = np.diff(inside)
    if end - inside[-1] > 2.5 * periods.mean():
        raise BenchError(f"band {code[0]} fine {code[1]}: the clock stops before the window ends")
    grid = time[(time >= inside[0]) & (time <= inside[-1])]
    longest = np.max(np.diff(grid)) if grid.size > 1 else np.inf
    steps = periods.min() / longest
    drift = abs(periods[-1] - periods[0]) / periods.mean()
    return 1.0 / periods.mean(), drift, steps


def read_run(path, vdd):
    """Every window of one run: code, frequency, drift, steps a period, and the samples."""
    time, data = read_wrdata(path, COLUMNS)
    lines = {name: data[name] for name in COLUMNS[3:]}
    edges = crossings(time, data["clk"], vdd / 2, "rise")
    result = []
    for start, end in windows(time, data["mark"]):
        # the next code's edge starts with the marker's fall, so the code is read up to the last clock edge
        last = edges[(edges >= start) & (edges <= end)]
        code = read_code(time, lines, vdd, start, last[-1] if last.size else end)
        frequency, drift, steps = window_frequency(time, edges, start, end, code)
        result.append({"code": code, "hz": frequency, "drift": drift, "steps": steps, "span": (start, end),
                       "edges": last, "time": time, "data": data})
    return result


# FIGURES
def band_table(measured):
    """{band: (f at fine 0, f at fine 31)} for every band measured at both ends, in Hz."""
    table = {}
    for (band, fine, sub), frequency in measured.items():
        if sub == 0 and fine in (0, FINE_TOP):
            table.setdefault(band, [None, None])[0 if fine == 0 else 1] = frequency
    return {band: tuple(pair) for band, pair in table.items() if None not in pair}


def overlaps(table, measured):
    """{b: (f(b,31) - f(b+1,0)) / (f(b,31) - f(b,0))} wherever all three were measured.

    A band whose fine range is not positive scores -1.
    """
    result = {}
    for band, (low, high) in table.items():
        upper = measured.get((band + 1, 0, 0))
        if upper is None:
            continue
        span = high - low
        result[band] = (high - upper) / span if span > 0 else -1.0
    missing = [band for band in CLASS_BANDS if band not in result]
    if missing:
        raise BenchError(f"the carry classes' end bands {missing} lack f(b,0), f(b,31) or f(b+1,0)")
    return result


def worst_overlap(shares):
    """(band, overlap) of the least overlap; the lower band on a tie."""
    band = min(shares, key=lambda key: (shares[key], key))
    return band, shares[band]


def kdco(table, target=TARGET_GHZ * 1e9):
    """(band, Hz per fine code) of the band whose range holds target nearest its middle, or None.

    The band next to it on the side of the target must have been measured,
    since it could hold the target nearer its own middle.
    """
    best = None
    for band, (low, high) in table.items():
        if high <= low or not low <= target <= high:
            continue
        place = (target - low) / (high - low)
        distance = abs(place - 0.5)
        if best is None or (distance, band) < best[:2]:
            best = (distance, band, place, (high - low) / FINE_TOP)
    if best is None:
        return None
    _, band, place, gain = best
    neighbour = band + 1 if place > 0.5 else band - 1
    if 0 <= neighbour < BANDS and neighbour not in table:
        raise BenchError(f"band {neighbour}, next to band {band} that holds {target / 1e9:g} GHz, "
                         "was not measured")
    return band, gain


def sub_steps(measured):
    """Each sub-LSB bit's step, and the step from sub code 7 to the next unit, as shares of one unit's step."""
    try:
        base = measured[(SUB_BAND, SUB_FINE, 0)]
        unit = measured[(SUB_BAND, SUB_FINE + 1, 0)] - base
        shares = {f"sub_step_{bit}": (measured[(SUB_BAND, SUB_FINE, 1 << bit)] - base) / unit for bit in range(3)}
        shares["sub_carry"] = (measured[(SUB_BAND, SUB_FINE + 1, 0)] - measured[(SUB_BAND, SUB_FINE, 7)]) / unit
    except KeyError as error:
        raise BenchError(f"the sub-LSB windows lack code {error}") from error
    if unit <= 0:
        raise BenchError("one fine unit does not raise the frequency")
    return shares


def nearest_window(windows_run, target=TARGET_GHZ * 1e9):
    return min(windows_run, key=lambda window: abs(window["hz"] - target))


def supply_power(window, vdd):
    """Bias and core supply power over the window's whole periods, in watts.

    The ring's charging current swings far more than its mean, so a span
    that ends part way through a period reads up to 2% off.
    """
    first, last = window["edges"][0], window["edges"][-1]
    time = window["time"]
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples for the supply current")
    current = np.trapezoid(window["data"]["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return -current * vdd


def duty(window, vdd):
    """Share of whole periods that clk spends above vdd/2 in the window, in percent."""
    start, end = window["span"]
    time, clk = window["time"], window["data"]["clk"]
    rises = crossings(time, clk, vdd / 2, "rise")
    falls = crossings(time, clk, vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises <= end)]
    if rises.size < 2:
        raise BenchError("too few edges for the duty")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise BenchError("clk does not fall exactly once in a period")
        high += inside[0] - first
    return 100 * high / (rises[-1] - rises[0])


def measure(folder, vdd):
    """The bench's figures and the band table from the run files in folder."""
    every = []
    for name in RUN_FILES:
        every += read_run(Path(folder) / name, vdd)
    measured = {}
    for window in every:
        if window["code"] in measured:
            raise BenchError(f"code {window['code']} is measured twice")
        measured[window["code"]] = window["hz"]
    worst = min(every, key=lambda window: window["steps"])
    if worst["steps"] < MIN_STEPS:
        band, fine, sub = worst["code"]
        raise BenchError(f"band {band} fine {fine} sub {sub} ran at {worst['steps']:.1f} time steps a period, "
                         f"under {MIN_STEPS}")
    for code in [(0, 0, 0), (BANDS - 1, FINE_TOP, 0)] + SUB_CODES:
        if code not in measured:
            raise BenchError(f"code {code} was not measured")
    table = band_table(measured)
    band, share = worst_overlap(overlaps(table, measured))
    figures = {
        "f_low_ghz": measured[(0, 0, 0)] / 1e9,
        "f_high_ghz": measured[(BANDS - 1, FINE_TOP, 0)] / 1e9,
        "overlap_min": float(share),
        "overlap_band": band,
    }
    found = kdco(table)
    if found is not None:
        figures["kdco_band"] = found[0]
        figures["kdco_mhz"] = found[1] / 1e6
    figures.update(sub_steps(measured))
    near = nearest_window(every)
    figures["power_at_ghz"] = near["hz"] / 1e9
    figures["dco_power_mw"] = supply_power(near, vdd) * 1e3
    figures["duty_pct"] = duty(near, vdd)
    figures["window_drift_pct"] = max(window["drift"] for window in every) * 100
    figures["steps_min"] = worst["steps"]
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true", help="also print every measured band")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dco_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        figures, table = measure(folder, vdd)
    except (BenchError, WaveformError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    if args.table:
        for band, (low, high) in sorted(table.items()):
            print(f"band {band:2d}: {low / 1e9:.5f} to {high / 1e9:.5f} GHz")
    if "kdco_mhz" not in figures:
        print("dco_post: no band holds 1.2 GHz, so kdco is not given")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
