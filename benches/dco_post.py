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
START_NS = 20.0                  # bias, ring and clock restorer from the operating point
SETTLE_NS = 3.0                  # the DAC's settling budget
PERIODS = 3                      # counted in every band window
SUB_PERIODS = 12                 # the sub-LSB steps are a few parts in 10^4
SUB_SETTLE_NS = 10.0
MIN_WINDOW_NS = 4.0              # so that the step's jitter on two edges stays near 0.02%
FIRST_PERIOD_NS = 7.0            # longer than any band 0 period (5.1 ns at ss and -40 C)
EDGE_PS = 80.0
SOURCE_OHMS = 1000.0
STEP_PS = 20.0                   # 50 steps a cycle at 1 GHz; 0.02% low against 5 ps below 1 GHz
TARGET_GHZ = 1.2
SUB_BAND = 1                     # sub-LSB steps where a unit moves the frequency most
SUB_FINE = 15
COLUMNS = ["clk", "supply", "mark", "coarse5", "coarse0", "fine0", "fine15", "sub0"]
VECTORS = ["v(clk)", "i(Vdda)", "v(mark)", "v(coarse5)", "v(coarse0)", "v(fine0)", "v(fine15)", "v(sub0)"]
DATA_FILE = "dco_wave.txt"
# code lines as the deck groups them: name, ports and the bit of the code it follows
LINES = ([(f"coarse{bit}", [f"coarse{bit}"]) for bit in range(6)]
         + [("fine_low", [f"fine{index}" for index in range(15)]), ("fine15", ["fine15"]),
            ("fine_high", [f"fine{index}" for index in range(16, FINE_TOP)])]
         + [(f"sub{bit}", [f"sub{bit}"]) for bit in range(3)])


class BenchError(RuntimeError):
    pass


def schedule():
    """(band, fine, sub) of each count window: band 0, the sub-LSB cells, then the rest of the bands.

    Band 0 comes first and the sub-LSB cells follow it, because the step from
    band 1 at fine 16 down to band 0 halves the current and settles slowest.
    """
    codes = [(0, 0, 0)]
    codes += [(SUB_BAND, SUB_FINE, sub) for sub in (0, 4, 2, 1, 7)] + [(SUB_BAND, SUB_FINE + 1, 0)]
    codes.append((0, FINE_TOP, 0))
    for band in range(1, BANDS):
        codes += [(band, 0, 0), (band, FINE_TOP, 0)]
    return codes


def settle_of(code, previous):
    """The DAC's budget, and longer before the first sub-LSB window, which follows a doubling of the current."""
    return SUB_SETTLE_NS if code[1] != previous[1] and code[1] == SUB_FINE and previous[1] == 0 else SETTLE_NS


def periods_of(code):
    return PERIODS if code[1] in (0, FINE_TOP) else SUB_PERIODS


def line_level(name, code):
    band, fine, sub = code
    if name.startswith("coarse"):
        return band >> int(name[6:]) & 1
    if name == "fine_low":
        return int(fine >= 15)
    if name == "fine15":
        return int(fine >= 16)
    if name == "fine_high":
        return int(fine >= FINE_TOP)
    return sub >> int(name[3:]) & 1


# DECK
def deck():
    codes = schedule()
    if any(fine not in (0, 15, 16, FINE_TOP) for _, fine, _ in codes):
        raise BenchError("the fine lines are grouped for codes 0, 15, 16 and 31 only")
    ports = ([f"coarse{bit}" for bit in range(5, -1, -1)] + [f"fine{index}" for index in range(FINE_TOP - 1, -1, -1)]
             + ["sub2", "sub1", "sub0"])
    out = [
        "* dco: bias and core, every band at fine 0 and 31 and the sub-LSB cells, in one transient",
        "* Written by python3 benches/dco_post.py --deck. Edit the script, not this deck.",
        "",
        "* SUPPLIES",
        "Vdda vdda 0 {vdd}",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "",
        "* DEVICES UNDER TEST",
        "Xbias vdda 0 pd iref beta_bias",
        "Xdco vdda 0 pd iref en " + " ".join(ports) + " clk dco_core",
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
        f"* Each code line is a source of 0 or vdd behind {SOURCE_OHMS:g} Ohm. The control block moves",
        f"* its 0-to-1 setting with {EDGE_PS:g} ps edges when a count window ends.",
    ]
    first = codes[0]
    for name, nets in LINES:
        out.append(f"Vset_{name} set_{name} 0 pwl(0 {line_level(name, first)})")
        out.append(f"E{name} {name}_src 0 set_{name} 0 {{vdd}}")
        for net in nets:
            out.append(f"R{net} {name}_src {net} {SOURCE_OHMS:g}")
    out += [
        "",
        "* WINDOW MARKER",
        "* High while the clock is counted; the post script takes the windows from it.",
        "Vmark mark 0 pwl(0 0)",
        "",
        "* Keep only what the control block and the post script read. Saving every node held",
        "* about 0.5 GB more at the run's end and changed no figure.",
        ".save " + " ".join(VECTORS + ["v(vdda)"]),
        "",
        "* Start the ring from a known state rather than its metastable point.",
        ".ic v(xdco.n1)=0",
        "* 1 TOhm from every node keeps Newton steps on the gate-line filter's inner nodes in range at",
        "* ss and -40 C; it moves the filtered line by about 10 uV.",
        ".options klu rshunt=1e12",
        f".tran {STEP_PS:g}p {stop_bound(codes) * 1e9:.1f}n 0 {STEP_PS:g}p",
        "",
        ".control",
    ] + control(codes) + [".endc", ".end"]
    return "\n".join(out) + "\n"


def stop_bound(codes):
    """A run end that no schedule of slowest-corner windows reaches."""
    return (START_NS + sum(SUB_SETTLE_NS + (periods_of(code) + 2) * FIRST_PERIOD_NS for code in codes)) * 1e-9


def control(codes):
    """Each window is sized from the period that the window before it measured.

    A window lasts two more than its count of the last measured periods after
    the DAC's settling time, and MIN_WINDOW_NS at least, so it holds its count
    of whole periods unless the frequency falls by a fifth or more from one
    code to the next.
    """
    lines = [
        f"let tper = {FIRST_PERIOD_NS:g}n",
        f"let tcount = {START_NS:g}n",
        f"let tend = tcount + {periods_of(codes[0]) + 2} * tper",
        f"alter @vmark[pwl] = [ 0 0 $&tcount 0 {START_NS * 1e-9 + EDGE_PS * 1e-12:.6e} 1 ]",
        "stop when time > $&tend",
        "run",
        "let vhalf = 0.5 * v(vdda)[length(v(vdda)) - 1]",
    ]
    previous = codes[0]
    for index, code in enumerate(codes):
        if index:
            lines.append(f"* band {code[0]} fine {code[1]} sub {code[2]}")
            if code[0] < previous[0]:
                lines.append(f"let tper = {FIRST_PERIOD_NS:g}n")
            # the run stops at the first time point past tend, so the step starts there
            lines += ["let tstep = time[length(time) - 1]", f"let tedge = tstep + {EDGE_PS:g}p",
                      f"let tcount = tstep + {settle_of(code, previous):g}n",
                      f"let tmark = tcount + {EDGE_PS:g}p"]
            for name, _ in LINES:
                old, new = line_level(name, previous), line_level(name, code)
                if old != new:
                    lines.append(f"alter @vset_{name}[pwl] = [ 0 {old} $&tstep {old} $&tedge {new} ]")
            lines += ["alter @vmark[pwl] = [ 0 1 $&tstep 1 $&tedge 0 $&tcount 0 $&tmark 1 ]",
                      f"let tlen = {periods_of(code) + 2} * tper",
                      f"if tlen < {MIN_WINDOW_NS:g}n", f"  let tlen = {MIN_WINDOW_NS:g}n", "end",
                      "let tend = tcount + tlen",
                      "delete all", "stop when time > $&tend", "resume"]
        # a failed meas keeps its old value, so both start at zero and a bad period falls back to the guess
        lines += ["let edge_a = 0", "let edge_b = 0",
                  "meas tran edge_a when v(clk)=$&vhalf rise=1 td=$&tcount",
                  "meas tran edge_b when v(clk)=$&vhalf rise=3 td=$&tcount",
                  "let tper = (edge_b - edge_a) / 2",
                  f"if tper < 0.2n | tper > {FIRST_PERIOD_NS:g}n", f"  let tper = {FIRST_PERIOD_NS:g}n", "end"]
        previous = code
    lines += ["wrdata " + DATA_FILE + " " + " ".join(VECTORS),
              "rusage time"]
    return lines


# MEASUREMENT
def windows(time, mark, count):
    """(start, end) of each count window from the marker, the last ending with the run."""
    rises = crossings(time, mark, 0.5, "rise")
    falls = crossings(time, mark, 0.5, "fall")
    if rises.size != count:
        raise BenchError(f"the marker shows {rises.size} count windows, the schedule {count}")
    ends = []
    for index, start in enumerate(rises):
        later = falls[falls > start]
        if index < count - 1:
            if later.size == 0 or later[0] > rises[index + 1]:
                raise BenchError(f"window {index} does not end before the next begins")
            ends.append(later[0])
        else:
            ends.append(time[-1])
    return np.column_stack([rises, ends])


def window_frequencies(time, clk, vdd, spans, codes):
    """Mean frequency over whole periods in each window, and the largest drift across a window."""
    edges = crossings(time, clk, vdd / 2, "rise")
    result, drift = [], 0.0
    for (start, end), code in zip(spans, codes):
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < periods_of(code) + 1:
            raise BenchError(f"band {code[0]} fine {code[1]} sub {code[2]}: {inside.size} rising edges in its "
                             "window, so the oscillator stopped or the window is short")
        periods = np.diff(inside)
        if end - inside[-1] > 2.5 * periods.mean():
            raise BenchError(f"band {code[0]} fine {code[1]}: the clock stops before the window ends")
        drift = max(drift, abs(periods[-1] - periods[0]) / periods.mean())
        result.append(1.0 / periods.mean())
    return np.array(result), drift


def check_codes(time, monitors, vdd, spans, codes):
    """The code monitors must show the schedule's levels in the middle of every window."""
    expected = {"coarse5": lambda c: c[0] >> 5 & 1, "coarse0": lambda c: c[0] & 1,
                "fine0": lambda c: c[1] > 0, "fine15": lambda c: c[1] > 15, "sub0": lambda c: c[2] & 1}
    for (start, end), code in zip(spans, codes):
        middle = np.searchsorted(time, (start + end) / 2)
        if middle >= time.size:
            raise BenchError(f"the run ends before band {code[0]} fine {code[1]}")
        for name, rule in expected.items():
            if (monitors[name][middle] > vdd / 2) != bool(rule(code)):
                raise BenchError(f"{name} reads {monitors[name][middle]:.2f} V at band {code[0]} fine {code[1]} "
                                 f"sub {code[2]}, against the schedule")


def band_table(frequencies, codes):
    """{band: (f at fine 0, f at fine 31)} in Hz."""
    table = {}
    for (band, fine, sub), frequency in zip(codes, frequencies):
        if sub == 0 and fine in (0, FINE_TOP):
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


def sub_steps(frequencies, codes):
    """Each sub-LSB bit's step, and the step from sub code 7 to the next unit, as shares of one unit's step."""
    points = {code: frequency for code, frequency in zip(codes, frequencies) if code[0] == SUB_BAND
              and code[1] in (SUB_FINE, SUB_FINE + 1)}
    try:
        base = points[(SUB_BAND, SUB_FINE, 0)]
        unit = points[(SUB_BAND, SUB_FINE + 1, 0)] - base
        shares = {f"sub_step_{bit}": (points[(SUB_BAND, SUB_FINE, 1 << bit)] - base) / unit for bit in range(3)}
        shares["sub_carry"] = (points[(SUB_BAND, SUB_FINE + 1, 0)] - points[(SUB_BAND, SUB_FINE, 7)]) / unit
    except KeyError as error:
        raise BenchError(f"the sub-LSB windows lack code {error}") from error
    if unit <= 0:
        raise BenchError("one fine unit does not raise the frequency")
    return shares


def supply_power(time, supply, vdd, spans, frequencies, target=TARGET_GHZ * 1e9):
    """(frequency, watts) of the bias and core in the window nearest target."""
    index = int(np.argmin(np.abs(frequencies - target)))
    start, end = spans[index]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples for the supply current")
    current = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return frequencies[index], -current * vdd


def duty(time, clk, vdd, spans, frequencies, target=TARGET_GHZ * 1e9):
    """Share of whole periods that clk spends above vdd/2 in the window nearest target, in percent."""
    index = int(np.argmin(np.abs(frequencies - target)))
    start, end = spans[index]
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


def measure(path, vdd):
    codes = schedule()
    time, data = read_wrdata(path, COLUMNS)
    spans = windows(time, data["mark"], len(codes))
    check_codes(time, data, vdd, spans, codes)
    frequencies, drift = window_frequencies(time, data["clk"], vdd, spans, codes)
    table = band_table(frequencies, codes)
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
    figures.update(sub_steps(frequencies, codes))
    power_frequency, watts = supply_power(time, data["supply"], vdd, spans, frequencies)
    figures["power_at_ghz"] = power_frequency / 1e9
    figures["dco_power_mw"] = watts * 1e3
    figures["duty_pct"] = duty(time, data["clk"], vdd, spans, frequencies)
    figures["window_drift_pct"] = drift * 100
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
