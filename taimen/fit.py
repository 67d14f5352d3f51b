"""Short transistor runs of the leaf cells at one corner, and the model parameters fitted to them."""

import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen import divider, tdc_sweep
from taimen.spice_run import SPICEINIT, workers, wrap
from taimen.waveform import crossings, read_raw, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REF_PERIOD = 10e-9
TABLE_ROWS = 1040                 # x = 16*coarse + fine, 0 to 16*63 + 31
STORED_TEMP = 27.0                # presets are stored at this temperature
CODE_EDGE = 80e-12                # edge of a code source before its kit inverter

# DCO points: band 0 at fine 0, bands at the top fine code, denser where the
# curve bends most, and three bands at fine 0 that lie between them. The run
# takes them in order of x, so each code step is small.
DCO_BANDS = (0, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 21, 24, 27, 30, 34, 38, 42, 46,
             50, 54, 58, 63)
DCO_POINTS = sorted([(0, 0), (1, 0), (33, 0), (49, 0)] + [(band, 31) for band in DCO_BANDS],
                    key=lambda point: 16 * point[0] + point[1])
# The table at 27 C serves the stored presets alone, so it takes every other point
STORED_POINTS = DCO_POINTS[::2] + DCO_POINTS[-1:]
DCO_SETTLE = 2e-9                 # after each code change; the step settles in 1.5 ns at tt
DCO_FIRST = 100e-9                # bias and ring start; 20 ns left band 0 without an edge at ss and -40 C
DCO_RESTART = 20e-9               # a later run's start from its own operating point
DCO_PERIODS = 2                   # counted at the slowest corner's frequency
DCO_WINDOW = 3e-9                 # and this long at least
# The points run in three transients split by band, each on a step of DCO_STEPS a period at
# its fastest point as a short run there reads it. A step of a whole fraction of a period
# locks the ring's edges to the time grid.
DCO_RUN_TOPS = (8, 30, 63)
DCO_STEPS = 52.6
DCO_MIN_STEPS = 50
DCO_MAX_STEP = 20e-12             # never coarser than the single run of 20 ps was
DCO_PROBE = 16e-9                 # holds five rises of band 8 at fine 31 at ss and -40 C
DCO_PROBE_STEP = 16.3e-12

# DAC step at the end of the run-temperature sweep: fine 8 to 24 and back in band 24
DAC_BAND = 24
DAC_CODES = (8, 24, 8)
DAC_HOLD = 10e-9
DAC_MONITOR = "fine_th_8"        # the one line that the step toggles

# TDC walk: 16 ps a sample from TDC_START, below the first transition of every
# corner (62 ps at ff and -40 C), to the sample after the last transition,
# whose word is read before the next fb edge. The last transition lies near
# 626 ps at ss and 125 C.
TDC_PERIOD = 1.8e-9               # the tdc bench's reference period
TDC_WALK = 16e-12
TDC_START = 40e-12
TDC_SAMPLES = 52
TDC_AFTER = 1

# Bisection after the walk: each round samples the middle of every bracket
# still wider than the resolution, so four rounds take the walk's 16 ps to 1 ps
TDC_RESOLUTION = 1e-12
TDC_ROUNDS = 5
# The first fb edge after the operating point read one more bit than the same
# offset later (scratch probe, ss, 125 C), so each probe deck starts with a
# pulse whose word is not used, where the tdc bench puts its first pulse
TDC_LEAD = 870e-12

DIVIDER_RATIO = 12
DIVIDER_RESTART = 6               # clock periods before restart rises
# Periods after restart beyond one N, for two whole N periods after the
# restart's count. The divider gives no fb edge before restart at -40 C.
DIVIDER_AFTER = 22

RETIMER_EDGES = 6

# The rows divider_ratios_fast and counter_fast hold both blocks to 3 GHz
LIMIT_HZ = 3e9


class BenchError(RuntimeError):
    pass


def bus(name, high, low=0):
    """Bus bits, most significant first, named without brackets for XSPICE's sake."""
    return [f"{name}_{index}" for index in range(high, low - 1, -1)]


# CORNER
class Corner:
    """The corner that signoff gives, its run folder and the CPU time of every run in it."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, temp=None, name=None,
                 klu=False):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or folder or "").resolve()
        if not str(folder or os.environ.get("SIGNOFF_DIR") or "") or not self.folder.is_dir():
            raise BenchError("no run folder: set SIGNOFF_DIR or give --folder")
        self.header = os.environ.get("SIGNOFF_HEADER") or header
        self.netlist = os.environ.get("SIGNOFF_NETLIST") or netlist
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header, --netlist) are needed")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        try:
            self.vdd = float(os.environ.get("SIGNOFF_VDD") or vdd)
            self.temp = float(os.environ.get("SIGNOFF_TEMP") or temp)
        except (TypeError, ValueError) as error:
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP (or --vdd, --temp) are needed") from error
        self.name = os.environ.get("SIGNOFF_CORNER") or name or "corner"
        self.process = os.environ.get("SIGNOFF_PROCESS") or self.name
        self.klu = klu
        self.cpu_seconds = 0.0
        self.run_seconds = {}
        self.lock = threading.Lock()
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def preamble(self, title, temp=None):
        lines = [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
            # Without minbreak a code edge of the DCO run stopped at a 2e-23 s step
            ".options method=trap minbreak=1e-15" + (" klu" if self.klu else ""),
        ]
        # the last .temp card wins over the header's
        if temp is not None:
            lines.append(f".temp {temp:g}")
        return "\n".join(lines)

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        # the child's own CPU time, since two runs may overlap
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += seconds
            self.run_seconds[name] = seconds
        text = log.read_text(errors="replace")
        failed = code != 0 or any(
            marker in text
            for marker in ("Error:", "error:", "FATAL", "Timestep too small", "can not be reused"))
        if failed:
            raise BenchError(f"ngspice run {name} failed, see {log}")
        if self.klu and "Using KLU" not in text:
            raise BenchError(f"ngspice run {name} did not use KLU, see {log}")
        return text, seconds


def code_source(net, level_changes, vdd):
    """A logic level from a source through a kit inverter, as the logic drives it."""
    inverted = [(time, 1 - level) for time, level in level_changes]
    points = [(0.0, vdd * inverted[0][1])]
    for time, level in inverted[1:]:
        if vdd * level == points[-1][1]:
            continue
        points.append((time, points[-1][1]))
        points.append((time + CODE_EDGE, vdd * level))
    text = " ".join(f"{time * 1e12:.1f}p {value:g}" for time, value in points)
    return (f"vcode_{net} an_{net} 0 pwl({text})\n"
            f"xdrive_{net} an_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")


def clock_source(net, period, first, vdd, edge=40e-12, drive="sky130_fd_sc_hd__clkbuf_4"):
    width = 0.5 * period - edge
    return (f"vclk_{net} {net}_source 0 pulse(0 {vdd:g} {first:.6e} {edge:g} {edge:g} "
            f"{width:.6e} {period:.6e})\n"
            f"xclk_{net} {net}_source 0 0 vdd vdd {net} {drive}")


# DCO
def slowest_hz(band):
    """Below the slowest corner's frequency in each band, so every window holds enough periods."""
    return 0.15e9 + 1.15e9 * band / 63


def dco_schedule(points, dac=False, first=DCO_FIRST):
    """(band, fine, start, end) of each segment; the DAC step segments follow when dac is set."""
    segments, time = [], first
    for band, fine in points:
        length = DCO_SETTLE + max(DCO_PERIODS / slowest_hz(band), DCO_WINDOW)
        segments.append((band, fine, time, time + length))
        time += length
    if dac:
        for fine in DAC_CODES:
            segments.append((DAC_BAND, fine, time, time + DAC_HOLD))
            time += DAC_HOLD
    return segments


def dco_runs(points, dac=False):
    """The points of each transient, in order, and whether it ends with the DAC step."""
    runs, low = [], -1
    for top in DCO_RUN_TOPS:
        members = [point for point in points if low < point[0] <= top]
        if members:
            runs.append((members, dac and low < DAC_BAND <= top))
        low = top
    if sum(len(members) for members, _ in runs) != len(points):
        raise BenchError(f"DCO points beyond band {DCO_RUN_TOPS[-1]}")
    return runs


def dco_deck(corner, segments, temp, name):
    """Bias and DCO with clk loaded as in the loop, codes stepped in one transient.

    The capacitors on clk are the clock-pin charge of its next stages (divider
    3.2 fF, counter 7.4 fF, each the pin charge over the swing of its netlist at
    1.2 GHz) and estimates for the retimer and output buffer. The real divider
    and counter in their place moved band 0 by 0.05% and cost six times the CPU.
    The step comes from a short run at the fastest code first.
    """
    vdd = corner.vdd
    stop = segments[-1][3]
    lines = [
        corner.preamble(f"* DCO points {name}", temp),
        f"vvdd vdd 0 {vdd:g}",
        "xbias vdd 0 bias_pd iref beta_bias",
        wrap(["xdco vdd 0 bias_pd iref dco_en"] + bus("coarse", 5) + bus("fine_th", 30)
             + bus("fine_sub", 2) + ["clk dco_core"]),
        "Cw_iref iref 0 4f",
        "* LOADS OF CLK",
        "Cw_clk clk 0 15f", "Cdivider clk 0 3.2f", "Ccounter clk 0 7.4f",
        "Cretimer clk 0 3f", "Coutput clk 0 6f",
        # A ring node held low for the operating point starts the ring at once; a 50 uA kick
        # at 1.5 ns left band 8 without a rising edge for 11 ns at ss and -40 C.
        ".ic v(xdco.n1)=0",
    ]
    starts = [segment[2] if index else 0.0 for index, segment in enumerate(segments)]
    fastest = max(segments, key=lambda segment: 16 * segment[0] + segment[1])
    held = []
    for bit, net in enumerate(bus("coarse", 5)):
        levels = [(start, (band >> (5 - bit)) & 1) for start, (band, *_) in zip(starts, segments)]
        lines.append(code_source(net, levels, vdd))
        held.append((net, (fastest[0] >> (5 - bit)) & 1))
    for bit in range(31):
        levels = [(start, int(fine > bit)) for start, (_, fine, *_) in zip(starts, segments)]
        lines.append(code_source(f"fine_th_{bit}", levels, vdd))
        held.append((f"fine_th_{bit}", int(fastest[1] > bit)))
    for net, value in [("bias_pd", 0), ("dco_en", 1)] + [(net, 0) for net in bus("fine_sub", 2)]:
        lines.append(code_source(net, [(0.0, value)], vdd))
    # ngspice sizes its vectors by the stop time over the first value, and steps at the last
    saved = f"v(clk) v({DAC_MONITOR})"
    lines += [
        # A later run's operating point at tt overflowed the filter resistor's expression on
        # its way; 1 TOhm from every node, as in the dco bench, keeps Newton in range.
        ".options rshunt=1e12",
        f".param dco_step={DCO_PROBE_STEP:.4g}",
        f".tran 1n {stop:.6e} 0 {{dco_step}}",
        f".save {saved}",
        ".control",
        "* FASTEST CODE",
    ]
    # the sources drive kit inverters, so each holds the inverse of its code bit
    lines += [f"alter @vcode_{net}[pwl] = [ 0 {vdd * (1 - level):g} ]" for net, level in held]
    lines += [
        # delete all also drops the .save, and a run then keeps every node
        "delete all",
        f"save {saved}",
        f"stop when time > {DCO_PROBE:.4g}",
        "run",
        f"meas tran edge_a when v(clk)={0.5 * vdd:g} rise=3",
        f"meas tran edge_b when v(clk)={0.5 * vdd:g} rise=5",
        f"let step = (edge_b - edge_a) / 2 / {DCO_STEPS:g}",
        f"if step > {DCO_MAX_STEP:.4g}",
        f"  let step = {DCO_MAX_STEP:.4g}",
        "end",
        "* THE POINTS",
        "alterparam dco_step = $&step",
        "reset",
        "delete all",
        f"save {saved}",
        "run",
        f"write {name}.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def window_steps(time, edges, start, end):
    """Time steps a period over the whole periods of a window: its shortest period over its longest step."""
    inside = edges[(edges > start) & (edges < end)]
    grid = time[(time >= inside[0]) & (time <= inside[-1])]
    return np.min(np.diff(inside)) / np.max(np.diff(grid))


def dco_run(corner, points, temp, name, dac=False):
    """Frequencies at the points, and the clk and code waves of the DAC step when dac is set."""
    frequencies, steps = [], None
    for index, (members, with_dac) in enumerate(dco_runs(points, dac)):
        segments = dco_schedule(members, with_dac, DCO_FIRST if index == 0 else DCO_RESTART)
        run_name = f"{name}_{index + 1}"
        corner.run(run_name, dco_deck(corner, segments, temp, run_name))
        data = read_raw(corner.folder / f"{run_name}.raw")
        edges = crossings(data["time"], data["v(clk)"], 0.5 * corner.vdd, "rise")
        for band, fine, start, end in segments[:len(members)]:
            inside = edges[(edges > start + DCO_SETTLE) & (edges < end)]
            # a window of two periods at the slowest corner holds one whole period at least
            if inside.size < 2:
                raise BenchError(f"DCO gave {inside.size} edges at band {band} fine {fine}")
            period = (inside[-1] - inside[0]) / (inside.size - 1)
            if end - inside[-1] > 2.5 * period:
                raise BenchError(f"the DCO stopped in band {band} fine {fine}")
            ratio = window_steps(data["time"], edges, start + DCO_SETTLE, end)
            if ratio < DCO_MIN_STEPS:
                raise BenchError(f"band {band} fine {fine} ran at {ratio:.1f} time steps a period")
            frequencies.append(1.0 / period)
        if with_dac:
            steps = dac_steps(data, edges, segments[len(members):], corner.vdd)
    return np.array(frequencies), steps


def dac_steps(data, edges, dac_segments, vdd):
    """(moment of the code edge, clk edges around it) for each step of the DAC segments."""
    code_edges = np.sort(np.concatenate([
        crossings(data["time"], data[f"v({DAC_MONITOR})"], 0.5 * vdd, "rise"),
        crossings(data["time"], data[f"v({DAC_MONITOR})"], 0.5 * vdd, "fall")]))
    steps = []
    for before, after in zip(dac_segments[:-1], dac_segments[1:]):
        moment = code_edges[(code_edges > after[2]) & (code_edges < after[2] + 1e-9)]
        if moment.size != 1:
            raise BenchError(f"{DAC_MONITOR} did not switch once at the DAC step at {after[2]:.4g} s")
        inside = edges[(edges > before[2] + DCO_SETTLE) & (edges < after[3])]
        ratio = window_steps(data["time"], edges, before[2] + DCO_SETTLE, after[3])
        if ratio < DCO_MIN_STEPS:
            raise BenchError(f"the DAC step ran at {ratio:.1f} time steps a period")
        steps.append((moment[0], inside))
    return steps


def table_x(points):
    return np.array([16.0 * band + fine for band, fine in points])


def pchip_slopes(x, y):
    """Slopes of the monotone piecewise cubic (Fritsch and Carlson) through the points."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for index in range(1, x.size - 1):
        left, right = delta[index - 1], delta[index]
        if left * right <= 0:
            continue
        w1 = 2 * h[index] + h[index - 1]
        w2 = h[index] + 2 * h[index - 1]
        slopes[index] = (w1 + w2) / (w1 / left + w2 / right)
    for end, (first, second, h0, h1) in ((0, (delta[0], delta[1], h[0], h[1])),
                                        (-1, (delta[-1], delta[-2], h[-1], h[-2]))):
        slope = ((2 * h0 + h1) * first - h0 * second) / (h0 + h1)
        if np.sign(slope) != np.sign(first):
            slope = 0.0
        elif np.sign(first) != np.sign(second) and abs(slope) > abs(3 * first):
            slope = 3 * first
        slopes[end] = slope
    return slopes


def pchip(x, y, at):
    x, y, at = (np.asarray(value, dtype=float) for value in (x, y, at))
    slopes = pchip_slopes(x, y)
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    h = x[index + 1] - x[index]
    t = (at - x[index]) / h
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t ** 2 * (3 - 2 * t)
    h11 = t ** 2 * (t - 1)
    return (h00 * y[index] + h10 * h * slopes[index] + h01 * y[index + 1]
            + h11 * h * slopes[index + 1])


def dco_table(points, frequencies):
    """The 1040-row table: the monotone cubic through the points, in log frequency."""
    x = table_x(points)
    order = np.argsort(x)
    x, hertz = x[order], np.asarray(frequencies, dtype=float)[order]
    if x[0] != 0 or x[-1] != TABLE_ROWS - 1 or np.any(np.diff(x) <= 0):
        raise BenchError("the DCO points must span x = 0 to 1039 with no repeat")
    if np.any(np.diff(hertz) <= 0):
        worst = int(np.argmin(np.diff(hertz)))
        raise BenchError(f"the DCO frequency falls from x = {x[worst]:g} to {x[worst + 1]:g} "
                         f"({hertz[worst] / 1e9:.4f} to {hertz[worst + 1] / 1e9:.4f} GHz)")
    table = np.exp(pchip(x, np.log(hertz), np.arange(TABLE_ROWS)))
    if np.any(np.diff(table) <= 0):
        raise BenchError("the fitted DCO table does not rise strictly")
    return table


def write_points(path, points, frequencies, temp):
    lines = [f"# band fine hertz, DCO at {temp:g} C"]
    lines += [f"{band} {fine} {hertz:.1f}" for (band, fine), hertz in zip(points, frequencies)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_table(path, table, temp):
    lines = [f"# DCO frequency against x = 16*coarse + fine, fitted at {temp:g} C",
             f"temp_c {temp:g}"]
    lines += [f"{x} {hertz:.3f}" for x, hertz in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """temp_c and the 1040 frequencies of a table written by write_table."""
    temp, rows = None, []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "temp_c":
            temp = float(words[1])
        else:
            rows.append((int(words[0]), float(words[1])))
    if temp is None or [row[0] for row in rows] != list(range(TABLE_ROWS)):
        raise BenchError(f"{path} is not a DCO table of {TABLE_ROWS} rows with its temperature")
    return temp, np.array([row[1] for row in rows])


# DAC SETTLING
def fit_lag(moment, edges, before_count=4, tail=4):
    """Time constant of the first-order lag that loses the same phase as the step did.

    A lag from f0 to f1 loses (f1 - f0) tau cycles against a step taken at
    once, so tau is the phase that the edges lost by the end of the record
    over (f1 - f0). The period in which the code lands is kicked away from
    both frequencies by the switch gates, and that phase is part of tau.
    """
    edges = np.asarray(edges)
    prior = edges[edges < moment]
    later = edges[edges > moment]
    if prior.size < before_count + 1 or later.size < 2 * tail:
        raise BenchError("too few DCO periods around the DAC step")
    before = before_count / (prior[-1] - prior[-1 - before_count])
    after = tail / (later[-1] - later[-1 - tail])
    if abs(after - before) < 1e-4 * before:
        raise BenchError("the DAC step did not move the frequency")
    at_once = before * (moment - prior[-1]) + after * (later[-1] - moment)
    lost = at_once - later.size
    return float(lost / (after - before)), before, after


# TDC
def tdc_body():
    """The tdc bench's circuit and sources, without its models, supply parameter and control."""
    lines = (ROOT / "benches" / "tdc.sp").read_text().splitlines()
    body = []
    for line in lines[1:lines.index(".control")]:
        if line.lower().startswith((".lib", ".include", ".param vdd", ".csparam")):
            continue
        if line.startswith(".param period="):
            line = (f".param period={TDC_PERIOD * 1e9:g}n step={TDC_WALK * 1e12:g}p "
                    f"start={TDC_START * 1e12:g}p count={TDC_SAMPLES}")
        body.append(line)
    return body


def tdc_deck(corner):
    """The tdc bench's circuit with a coarser walk that stops a few samples after the last transition."""
    names = " ".join(f"v({name})" for name in tdc_sweep.NAMES)
    walk = TDC_PERIOD + TDC_WALK
    control = [
        ".control",
        # the first pulse sets every bit, and the walk's first sample clears them
        f"stop when time > {1e-9 + 2 * TDC_PERIOD:.6e}",
        "run",
        "delete all",
        f"stop when v(q15) > {0.5 * corner.vdd:g}",
        "resume",
        "let last = length(time) - 1",
        f"let end_time = time[last] + {TDC_AFTER} * {walk:.6e}",
        "delete all",
        "stop when time > $&end_time",
        "resume",
        "option numdgt=9",
        f"wrdata {tdc_sweep.DEFAULT_FILE} {names}",
        ".endc",
        ".end",
    ]
    return "\n".join([corner.preamble("* TDC thresholds")] + tdc_body() + control)


def probe_schedule(offsets):
    """Source offsets of every fb edge of a probe deck: the leading pulse, the probes and one more."""
    return [TDC_LEAD] + list(offsets) + [TDC_START]


def probe_deck(corner, offsets, name):
    """The tdc bench's circuit with fb at the given source offsets, one a reference period.

    The first reference period only sets the lines up. A leading pulse comes
    before the probes and one more fb edge after them, so the word of every
    probe is read like the others.
    """
    vdd = corner.vdd
    body = [line for line in tdc_body() if not line.startswith(("Vfb_train", "Vfb_first", ".tran"))]
    points = ["0", "0"]
    schedule = probe_schedule(offsets)
    for index, offset in enumerate(schedule, start=1):
        rise = 1e-9 + index * TDC_PERIOD + offset
        for time, level in ((rise, 0), (rise + 60e-12, vdd), (rise + 460e-12, vdd),
                            (rise + 520e-12, 0)):
            points += [f"{time:.6e}", f"{level:g}"]
    stop = 1e-9 + len(schedule) * TDC_PERIOD + schedule[-1] + 600e-12
    names = " ".join(f"v({name})" for name in tdc_sweep.NAMES)
    lines = [corner.preamble(f"* TDC probe {name}")] + body + [
        wrap(["Vfb_probe", "fb_source", "0", "pwl(" + points[0]] + points[1:-1] + [points[-1] + ")"]),
        f".tran 10p {stop:.6e}",
        ".control",
        "run",
        "option numdgt=9",
        f"wrdata {name}.txt {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def brackets(offsets, ones):
    """The last offset below and the first at or above each transition to k ones, k = 1 to 16."""
    offsets, ones = np.asarray(offsets, dtype=float), np.asarray(ones)
    low, high = np.empty(16), np.empty(16)
    for count in range(1, 17):
        below, above = offsets[ones < count], offsets[ones >= count]
        if below.size == 0 or above.size == 0:
            raise BenchError(f"the TDC samples do not bracket the transition to {count} ones")
        low[count - 1], high[count - 1] = below.max(), above.min()
        if low[count - 1] >= high[count - 1]:
            raise BenchError(f"the TDC reads fewer than {count} ones at "
                             f"{low[count - 1] * 1e12:.1f} ps and {count} or more at "
                             f"{high[count - 1] * 1e12:.1f} ps")
    return low, high


def refine_transitions(offsets, ones, probe, resolution=TDC_RESOLUTION, rounds=TDC_ROUNDS):
    """The 16 transitions, each within a bracket of at most resolution, by bisection.

    probe(targets) samples the TDC at those offsets and returns the offsets
    it reached and their ones counts. Every sample of every round bounds
    every transition, so brackets that overlap are settled together.
    Returns the transitions (the middle of each bracket), the bracket widths
    and the rounds taken.
    """
    offsets, ones = list(offsets), list(ones)
    for taken in range(rounds + 1):
        low, high = brackets(offsets, ones)
        wide = high - low > resolution * (1 + 1e-9)
        if not np.any(wide):
            return 0.5 * (low + high), high - low, taken
        if taken == rounds:
            break
        targets = np.unique(0.5 * (low + high)[wide])
        reached, counts = (np.asarray(values) for values in probe(targets))
        if (reached.shape != targets.shape or counts.shape != targets.shape
                or not np.all(np.isfinite(reached)) or np.any((counts < 0) | (counts > 16))):
            raise BenchError(f"a TDC probe of {targets.size} offsets returned {reached.size} "
                             f"offsets and {counts.size} counts that are not all readable")
        offsets += list(reached)
        ones += list(counts)
    raise BenchError(f"the TDC transitions are not within {resolution * 1e12:g} ps "
                     f"after {rounds} rounds")


def line_thresholds(transitions):
    """The straight line through the 16 transitions, and the largest distance of one from it."""
    index = np.arange(transitions.size)
    slope, intercept = np.polyfit(index, transitions, 1)
    line = intercept + slope * index
    return line, float(np.max(np.abs(transitions - line)))


def tdc_thresholds(corner):
    """The 16 thresholds in seconds, tap 0 first, and the transitions they were fitted to.

    A walk brackets each transition within 16 ps, and bisection narrows each
    bracket to 1 ps. The thresholds are the transitions themselves, so the
    model carries the TDC's own step errors. The third value is the largest
    distance of a transition from the straight line through them.
    """
    corner.run("tdc", tdc_deck(corner))
    level = 0.5 * corner.vdd
    time, waves = read_wrdata(corner.folder / tdc_sweep.DEFAULT_FILE, tdc_sweep.NAMES)
    offsets, ones, _, clean = tdc_sweep.sample(time, waves, level)
    # the walk's own samples, without the pulse that sets every bit
    walk = TDC_START + TDC_WALK * np.arange(offsets.size - 1)
    skew = float(np.median(offsets[1:] - walk))
    rounds = []

    def probe(targets):
        name = f"tdc_probe{len(rounds) + 1}"
        scheduled = np.asarray(targets) - skew
        corner.run(name, probe_deck(corner, scheduled, name))
        time, waves = read_wrdata(corner.folder / f"{name}.txt", tdc_sweep.NAMES)
        # the walk's skew for every probe, so the brackets halve exactly
        reached, counts, _, words = tdc_sweep.sample(time, waves, level,
                                                     probe_schedule(scheduled)[:-1], skew)
        reached, counts, words = reached[1:], counts[1:], words[1:]
        rounds.append(name)
        if not np.all(words):
            raise BenchError(f"{name} read {np.count_nonzero(~words)} words that are not a "
                             "thermometer code")
        return reached, counts

    if not np.all(clean):
        raise BenchError(f"the TDC walk read {np.count_nonzero(~clean)} words that are not a "
                         "thermometer code")
    transitions, _, _ = refine_transitions(offsets, ones, probe)
    _, residual = line_thresholds(transitions)
    return transitions, transitions, residual


def write_thresholds(path, thresholds):
    lines = ["# TDC thresholds in ps, tap 0 first"] + [f"{value * 1e12:.3f}" for value in thresholds]
    Path(path).write_text("\n".join(lines) + "\n")


# DIVIDER
def divider_deck(corner, name):
    """The divider on a 1.2 GHz clock at N = 12 with one restart, fb loaded as in the loop."""
    vdd = corner.vdd
    period = 1.0 / 1.2e9
    rise = DIVIDER_RESTART * period + 0.5 * period
    stop = rise + (DIVIDER_RATIO + DIVIDER_AFTER) * period
    lines = [corner.preamble(f"* divider {name}"), f"vvdd vdd 0 {vdd:g}", f"vdut vdut 0 {vdd:g}",
             clock_source("clk", period, 0.0, vdd)]
    for bit, net in zip((2, 1, 0), ("p_2", "p_1", "p_0")):
        lines.append(code_source(net, [(0.0, ((DIVIDER_RATIO - 8) >> bit) & 1)], vdd))
    # restart rises half a clock period off the clock edges and stays high a ckr period
    lines += [
        code_source("restart", [(0.0, 0), (rise, 1), (rise + 10e-9, 0)], vdd),
        "Cw_clk clk 0 5f", "Cw_restart restart 0 3f",
        "xdut vdut 0 clk p_2 p_1 p_0 restart fb divider",
        "* LOAD: the watchdog divider and the TDC's fb input",
        "xwatchdog vdd 0 fb wdclk watchdog_divider",
        "Cw_fb fb 0 8f",
        f".tran {period / 50:.3e} {stop:.6e} 0 {period / 50:.3e}",
        ".control",
        "run",
        "option numdgt=9",
        f"wrdata {name}.txt v(vdd) v(clk) v(fb) v(p_2) v(p_1) v(p_0) v(restart)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def divider_fit(corner):
    """Restart depth k and the clk-to-fb delay at 1.2 GHz."""
    corner.run("divider", divider_deck(corner, "divider"))
    time, waves = read_wrdata(corner.folder / "divider.txt", divider.COLUMNS)
    periods, depths, delay = divider.measure(time, waves)
    if len(depths) != 1:
        raise BenchError(f"{len(depths)} restarts read, one expected")
    if not periods[DIVIDER_RATIO] or any(count != DIVIDER_RATIO for count in periods[DIVIDER_RATIO]):
        raise BenchError(f"the divider gave periods {periods[DIVIDER_RATIO]} at N = {DIVIDER_RATIO}")
    return depths[0], delay


# RETIMER
def retimer_delay(corner):
    """Delay from the rising clk edge that makes ckr to ckr, at 1.2 GHz, ckr loaded by its clock tree."""
    vdd = corner.vdd
    period = 1.0 / 1.2e9
    ref_period = 4e-9 + period / 12
    stop = 5e-9 + RETIMER_EDGES * ref_period
    lines = [
        corner.preamble("* retimer delay"), f"vvdd vdd 0 {vdd:g}", f"vdut vdut 0 {vdd:g}",
        clock_source("clk", period, 0.0, vdd),
        f"vref ref_source 0 pulse(0 {vdd:g} 5n 100p 100p {0.5 * 4e-9 - 100e-12:.6e} {ref_period:.6e})",
        "xref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "xdut vdut 0 ref clk ckr retimer",
        "* CLOCK TREE",
        "xtree1 ckr 0 0 vdd vdd tree1 sky130_fd_sc_hd__clkbuf_16",
        "xtree2 ckr 0 0 vdd vdd tree2 sky130_fd_sc_hd__clkbuf_16",
        "Cw_ckr ckr 0 5f",
        f".tran 20p {stop:.6e} 0 20p",
        ".control",
        "run",
        "write retimer.raw v(clk) v(ckr) v(ref)",
        ".endc",
        ".end",
    ]
    corner.run("retimer", "\n".join(lines))
    data = read_raw(corner.folder / "retimer.raw")
    clk = crossings(data["time"], data["v(clk)"], 0.5 * vdd, "rise")
    ckr = crossings(data["time"], data["v(ckr)"], 0.5 * vdd, "rise")
    ref = crossings(data["time"], data["v(ref)"], 0.5 * vdd, "rise")
    # the flops power up in any state
    ckr = ckr[ckr > 6e-9]
    if ckr.size < ref.size - 2:
        raise BenchError(f"{ckr.size} ckr edges for {ref.size} reference edges")
    delays = np.array([edge - clk[clk < edge][-1] for edge in ckr])
    if np.ptp(delays) > 0.1 * period or np.max(delays) > period:
        raise BenchError(f"retimer delays spread from {delays.min() * 1e12:.0f} "
                         f"to {delays.max() * 1e12:.0f} ps")
    return float(np.median(delays))


# PRESETS
def presets(table, target_hz, tdc_step):
    """Band, fine code with 7 fractional bits and K-hat a stored preset would hold for target_hz.

    The fine code is kept near the middle of its band, and K-hat is the DCO
    gain there in TDC steps per fine code at N = 1.
    """
    rows = np.arange(TABLE_ROWS)
    if not table[0] < target_hz < table[-1]:
        raise BenchError(f"{target_hz / 1e9:.3f} GHz lies outside the DCO table")
    x = float(np.interp(target_hz, table, rows))
    coarse = int(min(max(round((x - 16) / 16), 0), 63))
    fine = x - 16 * coarse
    if not 0 <= fine <= 31:
        raise BenchError(f"no band holds {target_hz / 1e9:.3f} GHz inside its fine range")
    fine128 = int(round(fine * 128))
    slot = int(min(x, TABLE_ROWS - 2))
    gain = table[slot + 1] - table[slot]
    khat = gain * REF_PERIOD ** 2 / tdc_step
    return coarse, fine128, khat


# ALL BLOCKS
class Fit:
    """Parameters of the model at one corner."""

    def __init__(self, **values):
        self.__dict__.update(values)

    def plusargs(self, folder):
        write_table(folder / "dco_table.txt", self.table, self.temp)
        write_thresholds(folder / "tdc_thresholds.txt", self.thresholds)
        return ["+dco_table=dco_table.txt", f"+temp_c={self.temp:g}",
                f"+dac_tau_ps={self.dac_tau * 1e12:.3f}", "+tdc_thresholds=tdc_thresholds.txt",
                f"+divider_k={self.divider_k}", f"+divider_delay_ps={self.divider_delay * 1e12:.3f}",
                f"+retimer_delay_ps={self.retimer_delay * 1e12:.3f}",
                f"+divider_max_ghz={self.divider_max / 1e9:.4f}",
                f"+counter_max_ghz={self.counter_max / 1e9:.4f}"]

    def tdc_step(self):
        return (self.thresholds[-1] - self.thresholds[0]) / 15

    def tdc_middle(self):
        """fb after the reference edge at the middle of count 8, where e is 0."""
        return 0.5 * (self.thresholds[7] + self.thresholds[8])

    def preset(self, ratio, stored=False):
        table = self.stored_table if stored else self.table
        return presets(table, ratio / REF_PERIOD, self.tdc_step())


def fit_corner(corner, stored=True):
    """Every block run of the corner, two at a time, and the fitted parameters.

    With stored False the DCO is not run at 27 C, and the stored table is the
    run temperature's.
    """
    dac_steps = []

    def run_dco():
        frequencies, steps = dco_run(corner, DCO_POINTS, corner.temp, "dco_points", dac=True)
        dac_steps.extend(steps)
        return frequencies

    def run_stored():
        if not stored or abs(corner.temp - STORED_TEMP) < 0.5:
            return None
        return dco_run(corner, STORED_POINTS, STORED_TEMP, "dco_points_27")[0]

    with ThreadPoolExecutor(workers(2)) as pool:
        jobs = {"dco": pool.submit(run_dco), "tdc": pool.submit(tdc_thresholds, corner),
                "stored": pool.submit(run_stored), "divider": pool.submit(divider_fit, corner),
                "retimer": pool.submit(retimer_delay, corner)}
        results = {name: job.result() for name, job in jobs.items()}

    table = dco_table(DCO_POINTS, results["dco"])
    stored = table if results["stored"] is None else dco_table(STORED_POINTS, results["stored"])
    write_points(corner.folder / "dco_points.txt", DCO_POINTS, results["dco"], corner.temp)
    if results["stored"] is not None:
        write_points(corner.folder / "dco_points_27.txt", STORED_POINTS, results["stored"],
                     STORED_TEMP)
    taus = [fit_lag(moment, edges)[0] for moment, edges in dac_steps]
    thresholds, transitions, residual = results["tdc"]
    k, delay = results["divider"]
    return Fit(table=table, stored_table=stored, temp=corner.temp, points=results["dco"],
               stored_points=results["stored"], thresholds=thresholds, transitions=transitions,
               tdc_residual=residual, dac_tau=max(taus), dac_taus=taus, divider_k=k,
               divider_delay=delay, retimer_delay=results["retimer"], divider_max=LIMIT_HZ,
               counter_max=LIMIT_HZ)
