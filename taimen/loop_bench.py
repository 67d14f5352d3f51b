"""Loop bench: presets at the corner, then the whole macro on transistors, started in lock, twice."""

import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from taimen import fit, measure
from taimen.spice_run import SPICEINIT, workers, wrap
from taimen.waveform import WaveformError, crossings, read_raw

ROOT = Path(__file__).resolve().parents[1]

REF_HZ = 100e6
REF_PERIOD = 1.0 / REF_HZ
RATIO = 12
REF_EDGE = 100e-12          # rise and fall time of the reference source
REF_SOURCE_OHMS = 50.0
FIRST_EDGE = 2e-9           # first reference edge
RESET_FALL = 0.3e-9         # the logic takes its reset values on a falling rst_n
RESET_RELEASE = 0.5         # reference cycles after the first edge
INIT_RELEASE = 0.6e-9       # the bench stops forcing the reset values here

# Step limit of every loop deck. At exactly 1/50 of the locked period the
# DCO's edges locked to the time grid (alternate periods about 0.1% apart at
# ff), and so did 16.0 ps, 625 steps a reference cycle. 50.63 steps a period
# (16.459 ps) and 50.58 after the 0.1% step lie at least 0.32/q from every
# fraction p/q with q up to 12, the periods of one reference cycle. Of five
# steps from 16.25 to 16.58 ps tried on the starting run at ff it left the
# least alternation, about 100 ppm against 420 to 600 ppm.
STEPS_PER_PERIOD = 50.63

# Each run is counted from its first closed sample (cycle 0) and holds
# CLOSED_CYCLES of them. A sample's code reaches the lines CODE_LAG ckr
# edges after it.
CLOSED_CYCLES = 62
CODE_LAG = 3
LOCK_WINDOW = (30, 62)      # lock_err_steps
TAIL_CYCLES = 40            # spur, duty and power, at the end of the phase-step run
AGREE_CYCLES = 60
LOCK_CODE_CYCLES = 20       # the lock code is the mean code on the lines over the last of them
START_CYCLE = 2             # the DCO's frequency here against the starting run's

# Fast reference. While the logic computes its gains the codes are held, and
# nothing before the restart is judged but the held codes. The reference
# runs at FAST_PERIOD from the end of cycle START_CYCLE until the edge that
# raises restart, and at REF_PERIOD again from the next edge on, so the
# logic reaches its restart in the same count of ckr edges in half the time.
FAST_PERIOD = 5e-9
FAST_SWITCH = 0.3e-9        # after the last slow pulse has fallen

# Placing the reference. The logic runs in direct mode (2): it closes on the
# preset three samples after the edge that raised restart. The run stops
# SHIFT_AFTER_RESTART cycles after the restart rose, once fb has divided
# twice from it, takes fb's period from the clock over the last
# PERIOD_WINDOW cycles, and moves the reference so that its first edge after
# the stop is the first closed sample.
SHIFT_AFTER_RESTART = 2
PERIOD_WINDOW = 6
CLOSE_EDGE = 1
DIRECT_MODE = 2
TRACK_STATE = 9
RESTART_BY = 40             # reference cycles; a restart later than this stops the run

PHASE_STEP = 100e-12        # fb trails the reference by this much more than at lock
FREQUENCY_STEP = 1e-3       # relative reference step at the close
ALPHA = 0.07                # Kp = ALPHA * N / K-hat, the filter's proportional gain
LINE_STEP = 0.125           # code resolution on the macro's lines, unit and sub-LSB cells
GAIN_GROUP = 4              # closed fb periods a point of the DCO's gain
LINE_READINGS = 100         # readings of the lines a fb period for its mean code

# The model. The divider's restart depth is 3 at every corner (divider bench),
# and the limits only guard the model, which stays near 1.2 GHz here.
DIVIDER_K = 3
DIVIDER_MAX_GHZ = 3.0
COUNTER_MAX_GHZ = 1.5
MODEL_DRY_NS = 600.0

SNAPSHOT_TIME = 80e-9       # the starting run, long enough for the DCO to settle from its start
DAC_WINDOW = 18e-9          # after the snapshot, one more fine unit
DAC_SETTLED = 6e-9          # the DCO's frequency after the unit is taken from here on
MACRO_REACH = 32            # bank units around the whole-macro points where only they serve

SHUNT_OHMS = 1e12            # from every node to ground

GATE_LINE = "xana.xdco.nbias"
GATE_TOLERANCE = 10e-3      # V, against its value in the whole-macro preset run

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "logic" / "taimen_cosim.vvp"
MODEL = ROOT / "build" / "model" / "taimen_model.vvp"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    name: str
    phase_step: float       # s, fb later than at lock at the first closed sample
    frequency_step: float   # relative, from the first closed sample on


STIMULI = (Stimulus("phase", PHASE_STEP, 0.0), Stimulus("frequency", 0.0, FREQUENCY_STEP))


def time_step():
    """The loop decks' step limit, as the decks print it."""
    return float(f"{1.0 / (RATIO * REF_HZ * STEPS_PER_PERIOD):.4e}")


def bus(name, high, low=0):
    """Bus bits, most significant first, named without brackets for XSPICE's sake."""
    return [f"{name}_{index}" for index in range(high, low - 1, -1)]


# CORNER SET-UP
class Corner:
    def __init__(self, args):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", args.folder or "")).resolve()
        if not str(self.folder) or not self.folder.is_dir():
            raise BenchError("no run folder: set SIGNOFF_DIR or give --folder")
        self.header = os.environ.get("SIGNOFF_HEADER") or args.header
        self.netlist = os.environ.get("SIGNOFF_NETLIST") or args.netlist
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header, --netlist) are needed")
        for path in (self.header, self.netlist, COSIM):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        # ivlng hangs at time 0 on a build whose ports no longer match the deck
        newest = max(path.stat().st_mtime for path in (ROOT / "rtl").glob("*.sv"))
        if COSIM.stat().st_mtime < newest:
            raise BenchError(f"{COSIM} is older than its sources: run make first")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.temp_c = float(os.environ.get("SIGNOFF_TEMP", args.temp))
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.cpu = {}
        self.lock = threading.Lock()
        # the fit's block runs keep the fit's own deck settings, and share the .spiceinit below
        self.blocks = fit.Corner(self.folder, self.header, self.netlist, self.vdd, self.temp_c,
                                 self.name)
        # The kit's settings as signoff runs its own decks, one thread a run,
        # and xtrtol, because any XSPICE device otherwise sets trtol to 1.
        # optran: an operating point that gmin and source stepping miss gets
        # 10 ns of transient search, not ngspice's 10 us, and log_problem
        # refuses the run. At ff the loop deck's 10 us search ran the whole
        # macro for over 50 CPU minutes.
        (self.folder / ".spiceinit").write_text(SPICEINIT + "set xtrtol=7\noptran 1 1 1 1n 10n 0\n")

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
            f".include {ROOT / 'spice' / 'taimen_analog.spice'}",
            # A shunt from every node helps the operating point where dynamic and
            # latch nodes float. It is 1 TOhm, because 1 GOhm pulled the DCO's
            # filtered gate line down by 50 to 70 mV through its filter resistors.
            f".options method=trap rshunt={SHUNT_OHMS:g} klu",
        ])

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        # The CPU time is the child's own, since two runs may overlap
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            # a run that falls back on the transient search is refused below,
            # so it is stopped as soon as its log shows the search
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if "Transient op started" in log.read_text(errors="replace"):
                    process.kill()
                    _, status, usage = os.wait4(process.pid, 0)
                    break
                time.sleep(2)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[name] = seconds
        text = log.read_text(errors="replace")
        problem = log_problem(text, process.returncode)
        if problem:
            raise BenchError(f"ngspice run {name} {problem}, see {log}")
        return text, seconds


# MACRO AROUND THE LOGIC PINS
MACRO_INPUTS = (["bias_pd", "dco_en"] + bus("coarse", 5) + bus("fine_th", 30) + bus("fine_sub", 2)
                + bus("p", 2) + ["restart", "cnt_en", "cnt_clr"])

MACRO_OUTPUTS = bus("q", 15) + ["ckr"] + bus("count", 9) + ["wdclk"]


def log_problem(text, returncode):
    """Why an ngspice run's log voids it, or None."""
    # The end point of a transient search is no DC solution, and every run
    # starts from its operating point
    if "Transient op started" in text:
        return "found no operating point but by ngspice's transient search"
    if returncode != 0 or any(marker in text for marker in ("Error:", "error:", "FATAL", "Timestep too small",
                                                            "can not be reused")):
        return "failed"
    if "KLU" not in text:
        return "did not use KLU"
    return None


def macro_instance():
    ports = ["vdda", "vssa", "vddd", "vssd", "ref", "clk_out"] + MACRO_INPUTS + MACRO_OUTPUTS
    return "\n".join([
        wrap(["xana"] + ports + ["taimen_analog"]),
        "Cload clk_out 0 200f",
    ])


def ring_kick(node):
    """One 50 uA, 50 ps pulse into a ring node at 1.5 ns.

    A noiseless simulation can hold the ring at its DC balance point once the
    operating point has found it, so this stands in for the noise that starts
    a real ring.
    """
    return f"ikick 0 {node} pulse(0 50u 1.5n 20p 20p 50p 1)"


def supplies(vdd):
    return "\n".join([
        f"vvdda vdda 0 {vdd}",
        "vvssa vssa 0 0",
        f"vvddd vddd 0 {vdd}",
        "vvssd vssd 0 0",
        f"vvdd vdd 0 {vdd}",
    ])


def fine128(fine):
    """The preset fine code as the logic takes it, seven fractional bits, at most 31.875."""
    return min(max(int(round(fine * 128)), 0), 31 * 128 + 112)


def reset_levels(presets):
    """Each logic output's value in reset: the DCO on at the preset codes, the counter idle."""
    band, fine, _ = presets
    code = fine128(fine)
    levels = {"bias_pd": 0, "dco_en": 1, "restart": 0, "cnt_en": 0, "cnt_clr": 1}
    for bit, net in enumerate(bus("coarse", 5)):
        levels[net] = (band >> (5 - bit)) & 1
    for index in range(31):
        levels[f"fine_th_{index}"] = int(index < code >> 7)
    for bit, net in enumerate(bus("fine_sub", 2)):
        levels[net] = ((code >> 4) >> (2 - bit)) & 1
    for bit, net in enumerate(bus("p", 2)):
        levels[net] = ((RATIO - 8) >> (2 - bit)) & 1
    return levels


def logic_drivers(digital, levels, vdd):
    """Each logic output reaches the macro through a kit inverter, fed at inverted level.

    d_cosim gives every output as 0 until the logic first runs, after the
    operating point. Until INIT_RELEASE a gate forces each output to its reset
    value, so the operating point has the DCO running at the preset codes.
    """
    lines = ["* LOGIC OUTPUT CELLS"]
    for net in MACRO_INPUTS:
        if levels[net]:
            lines.append(f"agate_{net} [{digital[net]} d_init] dn_{net} logic_nor")
        else:
            lines.append(f"agate_{net} [{digital[net]} d_run] dn_{net} logic_nand")
        lines.append(f"abridge_{net} [dn_{net}] [an_{net}] logic_dac")
        lines.append(f"xdrive_{net} an_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
    lines += [
        f"vinit init 0 pwl(0 {vdd} {INIT_RELEASE:.4e} {vdd} {INIT_RELEASE + 50e-12:.4e} 0)",
        "ainit_bridge [init] [d_init] logic_adc",
        "ainit_not d_init d_run logic_not",
        ".model logic_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model logic_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)",
        ".model logic_nand d_nand(rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} "
        "t_rise=60p t_fall=60p)",
    ]
    return "\n".join(lines)


def logic_receivers(nets):
    """Logic inputs load their nets with a kit inverter, the gate a synthesised input would be."""
    lines = ["* LOGIC INPUT CELLS"]
    for net in nets:
        lines.append(f"xload_{net} {net} 0 0 vdd vdd nc_{net} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


# PRESETS AT THE CORNER
def macro_sweep(corner, band, fines, name="preset_macro", segment_time=12e-9, settle=4e-9,
                settle_first=20e-9):
    """Frequency of the whole macro at each fine code of one band, in one transient, with the
    reference held low and the loop runs' step, and the DCO's gate line at the operating point.

    The first code is held for settle_first while the bias and ring start.
    """
    vdd = corner.vdd
    stop = settle_first + segment_time * len(fines)
    lines = [corner.preamble("* DCO presets on the whole macro"), supplies(vdd), "vref_low ref 0 0",
             macro_instance(), logic_receivers(MACRO_OUTPUTS), ring_kick("xana.xdco.n1")]
    levels = reset_levels((band, 0.0, None))
    for net, level in levels.items():
        if not net.startswith("fine_th_"):
            lines.append(code_source(net, [(0.0, level)], vdd))
    for bit in range(31):
        changes = [(settle_first * bool(index) + index * segment_time, int(fine > bit))
                   for index, fine in enumerate(fines)]
        lines.append(code_source(f"fine_th_{bit}", changes, vdd))
    # the loop runs' step, so that the presets carry their integration error
    step = time_step()
    lines += [
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f".save v(xana.clk) v({GATE_LINE})",
        ".control",
        "run",
        f"write {name}.raw v(xana.clk) v({GATE_LINE})",
        ".endc",
        ".end",
    ]
    corner.run(name, "\n".join(lines))
    data = read_raw(corner.folder / f"{name}.raw")
    edges = crossings(data["time"], data["v(xana.clk)"], 0.5 * vdd, "rise")
    frequencies = []
    for index, fine in enumerate(fines):
        start = settle_first * bool(index) + index * segment_time + settle
        inside = edges[(edges > start) & (edges < settle_first + (index + 1) * segment_time)]
        if inside.size < 4:
            raise BenchError(f"the whole macro gave {inside.size} edges at band {band} fine {fine}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies), float(data[f"v({GATE_LINE})"][0])


def code_source(net, level_changes, vdd):
    """A code bit from a source through a kit inverter, as the logic drives it."""
    inverted = [(time, 1 - level) for time, level in level_changes]
    points = [(0.0, vdd * inverted[0][1])]
    for time, level in inverted[1:]:
        points.append((time, points[-1][1]))
        points.append((time + 80e-12, vdd * level))
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return (f"vcode_{net} an_{net} 0 pwl({text})\n"
            f"xdrive_{net} an_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")


def find_presets(corner, alone, target_hz, tdc_step):
    """Band and fine code for target_hz, as stored presets would hold them, Kdco there, every
    measured frequency by bank units (16 * band + fine) and the gate line at the operating point.

    The fit's DCO-alone points (alone) give the band and a first fine code. A
    preset 0.1% off leaves the phase error over one step through the bench,
    so the last points come from the whole macro, one code apart. The
    DCO-alone points serve the model only more than MACRO_REACH units from
    them, since the two differ by 0.1 to 0.3%.
    """
    band, first128, _ = fit.presets(fit.dco_table(fit.DCO_POINTS, alone), target_hz, tdc_step)
    first = int(min(max(first128 // 128 - 2, 0), 26))
    # a second sweep, moved by the measured gain, when the first misses the target
    for attempt in range(2):
        fines = np.arange(first, first + 6)
        near, gate = macro_sweep(corner, band, fines, f"preset_macro{attempt or ''}")
        if not np.all(np.diff(near) > 0):
            raise BenchError(f"band {band} codes {fines[0]} to {fines[-1]} give {near}, "
                             "which do not rise with the code")
        if near[0] <= target_hz <= near[-1]:
            break
        gain = (near[-1] - near[0]) / (fines[-1] - fines[0])
        moved = int(min(max(round(first + 2.5 + (target_hz - near.mean()) / gain - 2.5), 0), 26))
        if attempt or moved == first:
            raise BenchError(f"band {band} codes {fines[0]} to {fines[-1]} give {near}, "
                             f"which does not hold {target_hz / 1e9:.3f} GHz")
        first = moved
    fine = float(np.interp(target_hz, near, fines))
    slot = int(min(max(np.searchsorted(near, target_hz), 1), fines.size - 1))
    gain = (near[slot] - near[slot - 1]) / (fines[slot] - fines[slot - 1])
    macro = {16 * band + int(code): float(hertz) for code, hertz in zip(fines, near)}
    points = {int(units): float(hertz) for units, hertz in zip(fit.table_x(fit.DCO_POINTS), alone)
              if min(abs(units - other) for other in macro) > MACRO_REACH}
    points.update(macro)
    return band, fine, gain, points, gate


def tdc_figures(blocks):
    """TDC step and the fb-to-ref offset at the middle of count 8 from the fit's TDC run, and the
    model's 16 thresholds."""
    thresholds, transitions, _ = fit.tdc_thresholds(blocks)
    step = (transitions[-1] - transitions[0]) / 15
    return step, 0.5 * (transitions[7] + transitions[8]), thresholds


# STARTING VOLTAGES
def subckt_nodes(text, name):
    """Internal nodes of a subcircuit in a netlist, in the order they first appear."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, nodes = None, []
    for line in lines:
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            if parts[1] == name:
                ports = [part for part in parts[2:] if "=" not in part]
            continue
        if ports is None:
            continue
        if parts[0].lower() == ".ends":
            break
        kind = parts[0][0].lower()
        if kind in "rcl":
            terms = parts[1:3]
        elif kind == "x":
            terms = []
            for token in parts[1:]:
                if "=" in token:
                    break
                terms.append(token)
            # the last word before the parameters names the subcircuit or device
            terms = terms[:-1]
        else:
            continue
        nodes += [node for node in terms if node not in ports and node not in nodes and node != "0"]
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return nodes


def starting_voltages(corner, presets):
    """Node voltages of the running DCO and bias at the loop's starting codes,
    the time constant of the DCO's frequency after a code step, and the DCO's frequency over
    the last 20 ns before the snapshot with its change from the 20 ns before, in ppm.

    From the operating point alone the ring starts at its DC balance and
    runs 0.04 to 0.15% fast for tens of ns. This run holds the whole macro at
    the codes that the logic gives in reset for SNAPSHOT_TIME and takes every
    node of the DCO and bias at the last rising clk edge before it, so the
    loop runs start from a DCO already at its frequency. One more fine unit
    then turns on, and the DCO's response gives the model's DAC lag.
    """
    vdd = corner.vdd
    text = Path(corner.netlist).read_text()
    nodes = ([f"xana.xdco.{node}" for node in subckt_nodes(text, "dco_core")]
             + [f"xana.xbias.{node}" for node in subckt_nodes(text, "beta_bias")]
             + ["xana.clk", "xana.iref"])
    lines = [corner.preamble("* Starting voltages of the DCO"), supplies(vdd), "vref_low ref 0 0",
             macro_instance(), logic_receivers(MACRO_OUTPUTS), ring_kick("xana.xdco.n1")]
    levels = reset_levels(presets)
    unit = f"fine_th_{min(sum(levels[f'fine_th_{index}'] for index in range(31)), 30)}"
    for net, level in levels.items():
        changes = [(0.0, level), (SNAPSHOT_TIME, 1 - level)] if net == unit else [(0.0, level)]
        lines.append(code_source(net, changes, vdd))
    step = time_step()
    lines += [
        # Every node is saved, since the kit's resistors hold nodes of their
        # own that the netlist does not name, and a run started by uic takes
        # 0 V on any node left out.
        f".tran {step:.4e} {SNAPSHOT_TIME + DAC_WINDOW:.4e} 0 {step:.4e}",
        ".control",
        "run",
        "write start.raw",
        ".endc",
        ".end",
    ]
    corner.run("start", "\n".join(lines))
    data = read_raw(corner.folder / "start.raw")
    missing = [node for node in nodes if f"v({node})" not in data]
    if missing:
        raise BenchError(f"the starting run lacks {', '.join(missing[:5])}")
    nodes += [name[2:-1] for name in data if name[2:-1] not in nodes
              and name.startswith(("v(xana.xdco.", "v(xana.xbias."))]
    edges = crossings(data["time"], data["v(xana.clk)"], 0.5 * vdd, "rise")
    windows = np.array([SNAPSHOT_TIME - 4 * REF_PERIOD, SNAPSHOT_TIME - 2 * REF_PERIOD, SNAPSHOT_TIME - 1e-12])
    if edges.size < 2 or edges[-1] < SNAPSHOT_TIME:
        raise BenchError("the DCO does not run in the starting run")
    # An even count of periods, so that alternate periods that differ cancel.
    # At a step limit of exactly 1/50 of the period they differed by about
    # 0.1% at ff, and 11 periods read up to 45 ppm off.
    before, last = measure.window_frequencies(edges, windows, even=True)
    at = edges[edges < SNAPSHOT_TIME][-1]
    values = {node: float(np.interp(at, data["time"], data[f"v({node})"])) for node in nodes}
    switched = crossings(data["time"], data[f"v({unit})"], 0.5 * vdd, "rise" if not levels[unit] else "fall")
    if switched.size != 1:
        raise BenchError(f"{unit} switched {switched.size} times in the starting run")
    # the lag serves the model alone, so a step lost in the scatter leaves the loop runs to go on
    try:
        tau = measure.step_time_constant(edges, switched[0], DAC_SETTLED)
    except WaveformError as error:
        print(f"no DAC lag from the starting run: {error}", file=sys.stderr)
        tau = None
    return values, tau, last, 1e6 * (last / before - 1)


# CLOSED LOOP ON TRANSISTORS
COSIM_INPUTS = ["ckr", "rst_n", "wdclk"] + bus("q", 15) + bus("count", 9)


def inputs_by_index():
    """Nets of the cosim input vector, bit 0 first."""
    return ["ckr", "rst_n", "wdclk"] + bus("q", 15)[::-1] + bus("count", 9)[::-1]


def outputs_by_index():
    """Nets of the cosim output vector, bit 0 first."""
    return (bus("fine_th", 30)[::-1] + bus("fine_sub", 2)[::-1] + bus("coarse", 5)[::-1]
            + bus("p", 2)[::-1] + ["restart", "cnt_en", "cnt_clr", "dco_en", "bias_pd"])


SAVED = (["v(ref)", "v(ckr)", "v(xana.clk)", "v(xana.fb)", "v(clk_out)", "v(restart)",
          "v(dco_en)", f"v({GATE_LINE})", "i(vvdda)", "i(vvddd)"]
         + [f"v({net})" for net in bus("q", 15) + bus("fine_th", 30) + bus("fine_sub", 2)])


def loop_deck(corner, presets, middle, gate_dc, initial, stimulus, seed=False):
    """One run of the whole macro from its starting state to CLOSED_CYCLES after the close, or
    with seed, the same deck's operating point alone, written to seed.raw.

    The run starts from initial, every node's voltage, with uic. The seed
    takes initial (the DCO's and bias' starting voltages) as nodesets.

    The logic runs in direct mode, which loads the presets, restarts the
    divider once the gains are nearly ready and closes on the preset.
    SHIFT_AFTER_RESTART cycles after the restart the run stops, takes fb's
    period and last edge, and moves the reference so that fb trails its
    CLOSE_EDGE-th edge, the first closed sample, by the TDC's middle plus the
    stimulus' phase step, allowing for fb's drift until then. With a
    frequency step the moved reference already runs at the new period, which
    is a step at the close.
    """
    vdd = corner.vdd
    half = 0.5 * vdd
    band, fine, khat = presets
    digital = {net: "d_" + net for net in COSIM_INPUTS + MACRO_INPUTS}
    cosim_in = [digital[net] for net in reversed(inputs_by_index())]
    cosim_out = [digital[net] for net in reversed(outputs_by_index())]
    args = [str(COSIM), f"+ratio={RATIO}", f"+mode={DIRECT_MODE}", "+preset_valid=1",
            f"+preset_coarse={band}", f"+preset_fine128={fine128(fine)}",
            f"+preset_khat256={int(round(khat * 256))}", f"+trace=./{stimulus.name}_trace.txt"]
    width = 0.5 * REF_PERIOD - REF_EDGE
    fast_width = 0.5 * FAST_PERIOD - REF_EDGE
    fast_at = FIRST_EDGE + (START_CYCLE + 1) * REF_PERIOD + width + 2 * REF_EDGE + FAST_SWITCH
    fast_first = fast_at + FAST_SWITCH
    period = REF_PERIOD / (1.0 + stimulus.frequency_step)
    new_width = 0.5 * period - REF_EDGE
    offset = middle + stimulus.phase_step
    last_restart = FIRST_EDGE + RESTART_BY * REF_PERIOD
    # stop at the latest restart, then the close and the closed cycles
    stop = last_restart + (SHIFT_AFTER_RESTART + CLOSE_EDGE + 2 + CLOSED_CYCLES) * REF_PERIOD
    step = time_step()
    release = FIRST_EDGE + RESET_RELEASE * REF_PERIOD
    lines = [
        corner.preamble(f"* Taimen loop, {stimulus.name} step"),
        supplies(vdd),
        f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {REF_EDGE:g} {REF_EDGE:g} {width:.6e} "
        f"{REF_PERIOD:.6e})",
        f"rref ref_source ref {REF_SOURCE_OHMS}",
        "Cpad ref 0 300f",
        f"vrst_n rst_n 0 pwl(0 {vdd} {RESET_FALL - 0.1e-9:.4e} {vdd} {RESET_FALL:.4e} 0 "
        f"{release:.6e} 0 {release + 1e-10:.6e} {vdd})",
        macro_instance(),
        logic_receivers(MACRO_OUTPUTS),
        "* STARTING VOLTAGES",
        "\n".join(f"{'.nodeset' if seed else '.ic'} v({node})={value:.7g}"
                  for node, value in initial.items()),
        "* LOGIC",
        wrap([f"adc_in [{' '.join(COSIM_INPUTS)}]", f"[{' '.join(digital[n] for n in COSIM_INPUTS)}]",
              "logic_adc"]),
        wrap(["acosim", f"[{' '.join(cosim_in)}]", f"[{' '.join(cosim_out)}]", "logic_cosim"]),
        f".model logic_adc adc_bridge(in_low={half:g} in_high={half:g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        wrap([".model logic_cosim d_cosim(simulation=\"ivlng\" delay=10p",
              "sim_args=[" + " ".join(f'"{arg}"' for arg in args) + "])"]),
        logic_drivers(digital, reset_levels(presets), vdd),
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}" + ("" if seed else " uic"),
        "" if seed else ".save " + " ".join(SAVED),
        ".control",
        "* OPERATING POINT",
        "stop when time = 10p",
        "run",
        "let op_dco_en = v(dco_en)[0]",
        f"let op_gate = v({GATE_LINE})[0]",
        f"echo operating point: dco_en $&op_dco_en V, gate line $&op_gate V, "
        f"gate line of the preset run {gate_dc:.5f} V",
        f"if op_dco_en < {0.9 * vdd:.4f}",
        "  echo error: dco_en is not high at the operating point",
        "  quit",
        "end",
        f"if abs(op_gate - {gate_dc:.5f}) > {GATE_TOLERANCE:g}",
        "  echo error: the DCO's gate line is off its value in the preset run",
        "  quit",
        "end",
    ]
    if seed:
        return "\n".join(lines + ["write seed.raw", "quit", ".endc", ".end"])
    lines += [
        "* FAST REFERENCE",
        "delete all",
        f"stop when time = {fast_at:.6e}",
        "resume",
        "delete all",
        f"alter @vref[pulse] = [ 0 {vdd} {fast_first:.6e} {REF_EDGE:g} {REF_EDGE:g} {fast_width:.6e} "
        f"{FAST_PERIOD:.6e} ]",
        "* RESTART",
        f"stop when v(restart) > {half:g}",
        f"stop when time = {last_restart:.6e}",
        "resume",
        "delete all",
        "let now = time[length(time) - 1]",
        f"if now > {last_restart - 1e-9:.6e}",
        f"  echo error: no restart within {RESTART_BY} reference cycles",
        "  quit",
        "end",
        f"if now < {fast_first:.6e}",
        "  echo error: the restart came before the fast reference",
        "  quit",
        "end",
        f"let restart_edge = {fast_first:.6e} + floor((now - {fast_first:.6e}) / {FAST_PERIOD:.6e}) * "
        f"{FAST_PERIOD:.6e}",
        f"if now > restart_edge + {FAST_PERIOD - 2 * FAST_SWITCH:.4e}",
        "  echo error: the restart rose too late after its reference edge",
        "  quit",
        "end",
        "* SLOW REFERENCE AGAIN",
        # the next edge comes a whole cycle after the restart's, as it did
        # before the fast stretch, and the source is altered while it is low
        f"let slow_at = restart_edge + {fast_width + 2 * REF_EDGE + FAST_SWITCH:.4e}",
        "if now < slow_at",
        "  stop when time = $&slow_at",
        "  resume",
        "  delete all",
        "end",
        f"let slow_first = restart_edge + {REF_PERIOD:.6e}",
        f"alter @vref[pulse] = [ 0 {vdd} $&slow_first {REF_EDGE:g} {REF_EDGE:g} {width:.6e} "
        f"{REF_PERIOD:.6e} ]",
        "echo restart: $&restart_edge",
        # the reference is low 6 ns after its edge, so moving it makes no edge
        f"let shift_edge = restart_edge + {SHIFT_AFTER_RESTART * REF_PERIOD:.6e}",
        "let shift_at = shift_edge + 6n",
        "stop when time = $&shift_at",
        "resume",
        "delete all",
        "* FB'S PERIOD AND LAST EDGE, THE REFERENCE PIN'S DELAY",
        f"let window_start = shift_at - {(PERIOD_WINDOW + 0.5) * REF_PERIOD:.6e}",
        f"if window_start < {fast_first:.6e}",
        "  echo error: fb's period window reaches back before the fast reference",
        "  quit",
        "end",
        f"meas tran clk_first when v(xana.clk)={half:g} rise=1 td=$&window_start",
        f"meas tran clk_last when v(xana.clk)={half:g} rise={PERIOD_WINDOW * RATIO + 1} "
        "td=$&window_start",
        f"let fb_period = (clk_last - clk_first) / {PERIOD_WINDOW}",
        # fb's last two edges, both of the count that the restart began
        f"let fb_from = shift_at - {1.95 * REF_PERIOD:.6e}",
        f"meas tran fb_a when v(xana.fb)={half:g} rise=1 td=$&fb_from",
        f"meas tran fb_b when v(xana.fb)={half:g} rise=2 td=$&fb_from",
        f"if abs(fb_b - fb_a - fb_period) > {0.01 * REF_PERIOD:.4e}",
        "  echo error: fb does not yet divide steadily after the restart",
        "  quit",
        "end",
        f"let source_edge = shift_edge + {0.5 * REF_EDGE:.4e}",
        "let pin_from = source_edge - 1n",
        f"meas tran ref_pin when v(ref)={half:g} rise=1 td=$&pin_from",
        "let pin_delay = ref_pin - source_edge",
        "* MOVED REFERENCE",
        "let fb_first = fb_b",
        f"while fb_first - {offset:.6e} < shift_at + 2n",
        "  let fb_first = fb_first + fb_period",
        "end",
        f"let ref_first = fb_first - {offset:.6e} + {CLOSE_EDGE - 1} * (fb_period - {period:.6e})",
        f"let ref_td = ref_first - pin_delay - {0.5 * REF_EDGE:.4e}",
        f"let ref_close = ref_first + {(CLOSE_EDGE - 1) * period:.6e}",
        f"let end_at = ref_first + {(CLOSE_EDGE - 1 + CLOSED_CYCLES) * period + 1e-9:.6e}",
        "echo shift: fb_period $&fb_period pin_delay $&pin_delay ref_td $&ref_td",
        "echo placed: $&ref_close",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_td {REF_EDGE:g} {REF_EDGE:g} {new_width:.6e} "
        f"{period:.6e} ]",
        "stop when time = $&end_at",
        "resume",
        "rusage all",
        f"write {stimulus.name}.raw " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# TRACE OF THE LOGIC
@dataclass
class Trace:
    """The logic's own record: one line a ckr edge from a little after reset.

    time is the edge that took the TDC word, error and saturated its decode,
    and code the fine code on the lines after edge code_edge (time's edge plus
    code_lag), in codes.
    """
    time: np.ndarray
    error: np.ndarray
    saturated: np.ndarray
    code: np.ndarray
    code_lag: int
    state: np.ndarray


COSIM_TRACE_HEADER = ("# cycle time_ns e sat state locked ref_lost cal_fail check_failed coarse "
                      "fine128 khat256")


def read_trace(path):
    """The cosim's trace: a line a ckr edge with the decode of the word taken there and the code after it.

    ckr's first event at the operating point can write a line of unknowns
    before the logic is reset, and lines before the reset are dropped.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no trace: {error}") from error
    if not lines or lines[0].strip() != COSIM_TRACE_HEADER:
        raise BenchError(f"{path} does not begin with {COSIM_TRACE_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        parts = line.split()
        try:
            if len(parts) != 12:
                raise ValueError(f"{len(parts)} fields")
            if float(parts[1]) * 1e-9 < RESET_FALL:
                continue
            rows.append((float(parts[1]) * 1e-9, int(parts[2]), int(parts[3]), int(parts[4]),
                         int(parts[10]) / 128.0))
        except ValueError as error:
            raise BenchError(f"{path}, line {number}: {error}") from error
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: sample times do not increase")
    return Trace(table[:, 0], table[:, 1].astype(int), table[:, 2].astype(bool), table[:, 4], 0,
                 table[:, 3].astype(int))


# ANALYSIS OF ONE RUN
class LoopRun:
    """Samples of one transistor run, one for each ckr edge, with the trace beside them."""

    def __init__(self, name, data, trace, vdd, placed, cpu_s=0.0):
        self.name = name
        self.data = data
        self.vdd = vdd
        self.cpu_s = cpu_s
        half = 0.5 * vdd
        time = data["time"]
        self.cycles = (time[-1] - time[0]) / REF_PERIOD
        self.ref = crossings(time, data["v(ref)"], half, "rise")
        self.ckr = crossings(time, data["v(ckr)"], half, "rise")
        # Started by uic, the retimer's latches begin from the seed's operating
        # point, where the clock stands still, and can give one ckr pulse before
        # any reference edge, while the logic is held in reset
        if self.ref.size and self.ckr.size:
            early = int(np.count_nonzero(self.ckr < self.ref[0]))
            if early > 1:
                raise BenchError(f"{name}: {early} ckr edges before the first reference edge")
            self.ckr = self.ckr[early:]
        self.fb = crossings(time, data["v(xana.fb)"], half, "rise")
        self.clk = crossings(time, data["v(xana.clk)"], half, "rise")
        if min(self.ref.size, self.ckr.size, self.fb.size) < CLOSED_CYCLES + 2:
            raise BenchError(f"{name}: too few reference, ckr or fb edges")
        # the first closed sample is the word taken the edge before the first edge in track
        tracking = np.nonzero(trace.state == TRACK_STATE)[0]
        if tracking.size == 0:
            raise BenchError(f"{name}: the logic never reached track")
        first = np.argmin(np.abs(self.ckr - trace.time[tracking[0]]))
        if abs(self.ckr[first] - trace.time[tracking[0]]) > 0.5e-9 or first == 0:
            raise BenchError(f"{name}: the logic's track does not begin on a ckr edge of the run")
        self.close = int(first) - 1
        if self.close + CLOSED_CYCLES > self.ckr.size:
            raise BenchError(f"{name}: {self.ckr.size - self.close} samples after the close, "
                             f"need {CLOSED_CYCLES}")

        # each sample's reference edge and fb's phase against it
        index = np.searchsorted(self.ref, self.ckr) - 1
        self.sample_ref = self.ref[index]
        if np.any(self.ckr - self.sample_ref > 0.5 * REF_PERIOD):
            raise BenchError(f"{name}: a ckr edge more than half a cycle after its reference edge")
        nearest = np.clip(np.searchsorted(self.fb, self.sample_ref), 1, self.fb.size - 1)
        before, after = self.fb[nearest - 1], self.fb[nearest]
        fb_edge = np.where(np.abs(before - self.sample_ref) < np.abs(after - self.sample_ref),
                           before, after)
        self.phase = fb_edge - self.sample_ref
        if abs(self.sample_ref[self.close] - placed) > 0.2e-9:
            raise BenchError(f"{name}: the first closed sample's reference edge is not the one "
                             f"placed at {placed * 1e9:.3f} ns")

        # the logic's view: TDC word at each ckr edge, the code on the lines after it
        bits = [data[f"v(q_{bit})"] for bit in range(16)]
        words = measure.tdc_words(time, bits, self.ckr, vdd)
        self.error, self.saturated = measure.tdc_decode(words)
        self.lines = np.full(self.ckr.size, np.nan)
        after = np.minimum(2e-9, 0.5 * np.append(np.diff(self.ckr), np.inf))
        settle = self.ckr[CODE_LAG:] + after[CODE_LAG:]
        inside = settle < time[-1]
        self.lines[:-CODE_LAG][inside] = self.line_code(settle[inside])

        # Trace lines, matched to ckr edges. trace_code[n] is the code that
        # sample n set, on the lines after edge n + CODE_LAG.
        self.trace_error = np.full(self.ckr.size, np.nan)
        self.trace_code = np.full(self.ckr.size, np.nan)
        match = np.clip(np.searchsorted(self.ckr, trace.time), 1, self.ckr.size - 1)
        match = np.where(np.abs(self.ckr[match - 1] - trace.time) < np.abs(self.ckr[match] - trace.time),
                         match - 1, match)
        if np.any(np.abs(self.ckr[match] - trace.time) > 0.5e-9) or np.any(np.diff(match) != 1):
            raise BenchError(f"{name}: trace samples do not fall on the run's ckr edges")
        self.trace_error[match] = trace.error
        sample = match + trace.code_lag - CODE_LAG
        inside = (sample >= 0) & (sample < self.ckr.size)
        self.trace_code[sample[inside]] = trace.code[inside]

    def line_code(self, times):
        """Fine code on the macro's lines: the unit cells plus the sub-LSB cells."""
        time = self.data["time"]
        units = measure.ones_count(time, [self.data[f"v({net})"] for net in bus("fine_th", 30)],
                                   times, self.vdd).astype(float)
        for net, weight in zip(bus("fine_sub", 2), (0.5, 0.25, 0.125)):
            units += weight * (measure.sample(time, self.data[f"v({net})"], times) > 0.5 * self.vdd)
        return units

    def closed(self, values, first=0, stop=CLOSED_CYCLES):
        return values[self.close + first:self.close + stop]

    def error_mismatches(self):
        """Samples whose error decoded from the q nodes differs from the logic's own trace."""
        known = ~np.isnan(self.trace_error)
        return int(np.count_nonzero(self.trace_error[known] != self.error[known]))

    def code_mismatches(self):
        """Samples whose code on the lines is not the trace's code, dithered by one line step."""
        known = ~np.isnan(self.trace_code) & ~np.isnan(self.lines)
        low = np.floor(self.trace_code[known] / LINE_STEP + 1e-6) * LINE_STEP
        lines = self.lines[known]
        return int(np.count_nonzero((lines < low - 1e-6) | (lines > low + LINE_STEP + 1e-6)))

    def gain_points(self, lag=0.0, group=GAIN_GROUP):
        """DCO frequency and mean code on the fine lines over groups of closed fb periods.

        The lines are read lag earlier than the fb edges, so a code step
        counts from when the DCO has taken it.
        """
        edges = self.closed(self.sample_ref + self.phase)
        if np.any(np.abs(np.diff(edges) - REF_PERIOD) > 0.05 * REF_PERIOD):
            raise BenchError(f"{self.name}: a closed fb period is more than 5% off the reference's")
        bounds = edges[::group]
        readings = group * LINE_READINGS
        frequencies, codes = [], []
        for start, stop in zip(bounds[:-1], bounds[1:]):
            times = start - lag + (np.arange(readings) + 0.5) * (stop - start) / readings
            frequencies.append(RATIO * group / (stop - start))
            codes.append(float(np.mean(self.line_code(times))))
        return np.array(frequencies), np.array(codes)

    def lock_code(self):
        """Mean code on the lines over the last LOCK_CODE_CYCLES closed cycles."""
        codes = self.closed(self.trace_code, CLOSED_CYCLES - LOCK_CODE_CYCLES - CODE_LAG,
                            CLOSED_CYCLES - CODE_LAG)
        if np.any(np.isnan(codes)):
            raise BenchError(f"{self.name}: the trace misses codes of the last closed cycles")
        return float(np.mean(codes))

    def count_errors(self):
        first, last = self.closed(self.sample_ref)[[0, -1]]
        fb = self.fb[(self.fb > first) & (self.fb < last + REF_PERIOD)]
        counts = measure.edges_per_period(fb, self.clk)
        return int(np.count_nonzero(counts != RATIO))

    def held_code_errors(self, preset):
        """Reference cycles before the close whose code on the lines is not the preset, within one line step.

        The code is read halfway to the next reference edge, when the dither
        has settled; from the operating point to the close the logic must
        hold its preset.
        """
        count = int(np.count_nonzero(self.ref < self.sample_ref[self.close]))
        codes = self.line_code(0.5 * (self.ref[:count] + self.ref[1:count + 1]))
        low = np.floor(preset / LINE_STEP + 1e-6) * LINE_STEP
        return int(np.count_nonzero((codes < low - 1e-6) | (codes > low + LINE_STEP + 1e-6)))

    def start_deviation(self, settled_hz, reset_code):
        """The DCO's frequency in reference cycle START_CYCLE against settled_hz, in ppm.

        settled_hz is the starting run's frequency at the codes that the
        logic gives in reset, and the lines must hold those codes over the
        whole cycle.
        """
        if self.ref.size < START_CYCLE + 2:
            raise BenchError(f"{self.name}: no reference cycle {START_CYCLE}")
        start, stop = self.ref[START_CYCLE:START_CYCLE + 2]
        if abs(stop - start - REF_PERIOD) > 0.01 * REF_PERIOD:
            raise BenchError(f"{self.name}: reference cycle {START_CYCLE} lasts {(stop - start) * 1e9:.3f} ns")
        codes = self.line_code(np.linspace(start, stop, 41))
        if np.any(np.abs(codes - reset_code) > 1e-6):
            raise BenchError(f"{self.name}: the fine lines leave the reset code {reset_code} in "
                             f"reference cycle {START_CYCLE}")
        frequency = measure.window_frequencies(self.clk, np.array([start, stop]), even=True)[0]
        return 1e6 * (frequency / settled_hz - 1)

    def launch_delays(self):
        """Median delays of fb and of ckr after the rising clk edge before them, over the closed cycles."""
        first, last = self.closed(self.sample_ref)[[0, -1]]

        def delay(edges):
            index = np.searchsorted(self.clk, edges) - 1
            if index.size == 0 or index[0] < 0:
                raise BenchError(f"{self.name}: no clk edge before fb or ckr")
            return float(np.median(edges - self.clk[index]))

        return (delay(self.fb[(self.fb > first) & (self.fb < last + REF_PERIOD)]),
                delay(self.closed(self.ckr)))

    def tail(self):
        """The phase-step run's last TAIL_CYCLES closed cycles: start, stop and DCO edges."""
        start = self.sample_ref[self.close + CLOSED_CYCLES - TAIL_CYCLES]
        stop = start + TAIL_CYCLES * REF_PERIOD
        edges = self.clk[self.clk >= start][:TAIL_CYCLES * RATIO + 1]
        if edges.size != TAIL_CYCLES * RATIO + 1 or edges[-1] > self.data["time"][-1]:
            raise BenchError(f"{self.name}: the record ends inside the last {TAIL_CYCLES} cycles")
        return start, stop, edges


# FIGURES OF BOTH RUNS
def loop_figures(phase, frequency, presets, gain_hz, step, settled_hz):
    """Figures of the phase-step and frequency-step runs, judged against the applied steps."""
    _, _, khat = presets
    kp = ALPHA * RATIO / khat
    applied = PHASE_STEP / step
    figures = {}

    # lock after the phase step
    errors = phase.closed(phase.error)
    figures["lock_err_steps"] = measure.lock_error(errors, [LOCK_WINDOW])
    figures["freq_err_max"] = int(np.max(np.abs(frequency.closed(frequency.error))))

    # the logic's view against the nodes
    figures["error_mismatches"] = phase.error_mismatches() + frequency.error_mismatches()
    figures["code_mismatches"] = phase.code_mismatches() + frequency.code_mismatches()

    # Correction. The phase step makes fb late, so the code must rise (the
    # preset runs check that the DCO's frequency rises with the code) by
    # Kp*e at the first closed sample, less the quantisation of e.
    held, first = phase.trace_code[phase.close - 1], phase.trace_code[phase.close]
    if np.isnan(held) or np.isnan(first):
        raise BenchError("the phase-step trace misses the codes around the close")
    figures["close_error_steps"] = int(phase.error[phase.close])
    figures["applied_error_steps"] = round(applied, 3)
    figures["close_error_ratio"] = round(float(phase.error[phase.close]) / applied, 3)
    figures["correction_codes"] = round(float(first - held), 4)
    figures["correction_ratio"] = round(float(first - held) / (kp * applied), 3)

    # A frequency step needs the code to rise by the step over the DCO's gain
    expected = FREQUENCY_STEP * RATIO * REF_HZ / gain_hz
    lock = phase.lock_code()
    figures["freq_close_error_steps"] = int(frequency.error[frequency.close])
    figures["lock_code"] = round(lock, 4)
    figures["freq_code_ratio"] = round((frequency.lock_code() - lock) / expected, 3)

    figures["count_errors"] = phase.count_errors() + frequency.count_errors()
    preset = fine128(presets[1]) / 128.0
    figures["held_code_errors"] = phase.held_code_errors(preset) + frequency.held_code_errors(preset)

    # start of the DCO from the starting voltages
    reset_code = (fine128(presets[1]) >> 4) / 8.0
    deviations = [run.start_deviation(settled_hz, reset_code) for run in (phase, frequency)]
    figures["dco_start_ppm"] = round(float(max(abs(ppm) for ppm in deviations)), 1)

    # output over the phase-step run's last cycles
    start, stop, edges = phase.tail()
    data, vdd = phase.data, phase.vdd
    figures["spur_dbc"] = round(float(measure.reference_spur(edges, RATIO)), 2)
    window = (data["time"] >= start) & (data["time"] <= stop)
    figures["duty_pct"] = round(float(measure.duty_cycle(data["time"][window], data["v(clk_out)"][window],
                                                         0.5 * vdd)), 2)
    power = (measure.average_power(data["time"], data["i(vvdda)"], vdd, start, stop)
             + measure.average_power(data["time"], data["i(vvddd)"], vdd, start, stop))
    figures["power_analog_mw"] = round(float(power) * 1e3, 3)

    for run in (phase, frequency):
        figures[f"loop_{run.name}_cpu_s"] = round(run.cpu_s, 1)
        figures[f"loop_{run.name}_cycles"] = round(run.cycles, 1)
    figures["loop_s_per_cycle"] = round(max(run.cpu_s / run.cycles for run in (phase, frequency)), 2)
    return figures


def phase_response(run, lock_offset):
    """fb's phase against the reference over the AGREE_CYCLES after the step, less its lock value, in ps."""
    return (run.closed(run.phase, 0, AGREE_CYCLES) - lock_offset) * 1e12


def lock_offset(run):
    """fb's mean phase against the reference over the last LOCK_CODE_CYCLES closed cycles."""
    return float(np.mean(run.closed(run.phase, CLOSED_CYCLES - LOCK_CODE_CYCLES)))


# LOOP GAIN FROM THE RUNS
def loop_gain(runs, presets, lag=0.0):
    """The loop's gain from the transistor runs' closed cycles, against the presets' K-hat.

    The DCO's gain is fb's frequency against the mean code on the fine lines,
    over groups of GAIN_GROUP periods of both runs, and the TDC step is the
    slope of the thresholds that the runs' phases and errors bracket, taken
    apart for samples that come from below and from above each threshold;
    the least hysteresis that they show is printed beside it. From
    them come the phase drift in TDC steps a cycle per code (K-hat/N by
    design), its ratio to the presets', and the loop's proportional gain
    Kp times that drift against ALPHA.
    """
    _, _, khat = presets
    points = [run.gain_points(lag) for run in runs]
    gain_hz = measure.linear_gain(np.concatenate([codes for _, codes in points]),
                                  np.concatenate([hertz for hertz, _ in points]), LINE_STEP)
    phases = np.concatenate([run.closed(run.phase) for run in runs])
    errors = np.concatenate([run.closed(run.error) for run in runs])
    # the word read the cycle before each sample, since the TDC's threshold
    # leans towards its last decision (doc/notes/loop.md, The TDC's memory)
    previous = np.concatenate([run.closed(np.append(np.nan, run.error[:-1])) for run in runs])
    inside = ~np.concatenate([run.closed(run.saturated) for run in runs])
    step, hysteresis = measure.quantiser_figures(phases[inside], errors[inside], previous=previous[inside])
    drift = gain_hz * REF_PERIOD ** 2 / (RATIO * step)
    figures = {
        "kdco_run_mhz": round(gain_hz / 1e6, 4),
        "tdc_step_run_ps": round(step * 1e12, 3),
        "drift_run_steps": round(drift, 4),
        "khat_run_ratio": round(RATIO * drift / khat, 4),
        "alpha_run": round(ALPHA * RATIO * drift / khat, 4),
    }
    if hysteresis is None:
        print("tdc_hysteresis_run_ps: not measured, no threshold crossed from both sides in the runs")
    else:
        figures["tdc_hysteresis_run_ps"] = round(hysteresis * 1e12, 2)
    return figures


# AGREEMENT WITH THE MODEL
def dco_table(points, temp_c, lock_units, lock_hz):
    """Lines of the model's DCO table: a temp_c line, then hertz at each of 1040 bank-unit counts.

    points maps a unit count (16 * band + fine) to a measured frequency. Where
    a count was measured on the DCO alone and on the whole macro, give the
    macro's. Counts between points are interpolated linearly and those
    outside them extrapolated from the end segments. The table is then scaled
    so that lock_units (the transistor run's lock code) gives lock_hz, which
    starts the model from the transistor run's own state.
    """
    if len(points) < 2:
        raise BenchError("the DCO table needs two points at least")
    units = np.array(sorted(points), dtype=float)
    hertz = np.array([points[key] for key in sorted(points)], dtype=float)
    if np.any(np.diff(hertz) <= 0) or not np.all(np.isfinite(hertz)):
        raise BenchError("the DCO's frequency does not rise with the code")
    grid = np.arange(64 * 16 + 16, dtype=float)
    table = np.interp(grid, units, hertz)
    low, high = grid < units[0], grid > units[-1]
    table[low] = hertz[0] + (grid[low] - units[0]) * (hertz[1] - hertz[0]) / (units[1] - units[0])
    table[high] = hertz[-1] + (grid[high] - units[-1]) * (hertz[-1] - hertz[-2]) / (units[-1] - units[-2])
    if not units[0] <= lock_units <= units[-1]:
        raise BenchError(f"lock code {lock_units:.3f} units lies outside the measured points")
    table *= lock_hz / np.interp(lock_units, grid, table)
    if np.any(table <= 0):
        raise BenchError("the DCO table extrapolates below zero")
    return [f"temp_c {temp_c:g}"] + [f"{int(x)} {value:.1f}" for x, value in zip(grid, table)]


def read_model_trace(path):
    """The model's trace: one line a ckr edge, cycle ref_ns fb_ns e sat state locked ref_lost
    cal_fail check_failed coarse fine128 khat256."""
    names = ("cycle", "ref_ns", "fb_ns", "e", "sat", "state", "locked", "ref_lost", "cal_fail",
             "check_failed", "coarse", "fine128", "khat256")
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no model trace: {error}") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != len(names):
            raise BenchError(f"{path}, line {number}: {len(parts)} fields, not {len(names)}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError as error:
            raise BenchError(f"{path}, line {number}: {error}") from error
    if not rows:
        raise BenchError(f"{path} holds no samples")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def model_phases(trace, first, count):
    """fb's phase against the reference in the model, in ps, over count lines from line first."""
    cycles = trace["cycle"][first:first + count]
    if cycles.size != count or np.any(np.diff(cycles) != 1):
        raise BenchError(f"the model trace lacks lines {first} to {first + count - 1}")
    phases = (trace["fb_ns"][first:first + count] - trace["ref_ns"][first:first + count]) * 1e3
    if not np.all(np.isfinite(phases)):
        raise BenchError("the model trace misses an fb edge after its close")
    return phases


def model_response(trace, first, lock_offset_ps):
    """The model's phase against the reference over AGREE_CYCLES from line first, less its lock value, in ps."""
    return model_phases(trace, first, AGREE_CYCLES) - lock_offset_ps


@dataclass
class ModelSetting:
    """What the model takes from the corner's block runs and from the transistor runs."""
    points: dict            # bank units to hertz
    thresholds: np.ndarray  # s, tap 0 first
    dac_tau: float          # s
    divider_delay: float    # s
    retimer_delay: float    # s
    temp_c: float
    presets: tuple          # band, fine, K-hat
    lock_units: float       # the transistors' lock code, in bank units


def run_model(folder, setting, name, stop_ns, phase_step_ps=0.0, step_ns=0.0, freq_step=0.0):
    """One run of the behavioural model in direct mode; returns its trace."""
    band, fine, khat = setting.presets
    command = ["vvp", "-n", str(MODEL), "+dco_table=model_dco.txt", f"+temp_c={setting.temp_c:g}",
               f"+dac_tau_ps={setting.dac_tau * 1e12:.1f}", "+tdc_thresholds=model_tdc.txt",
               f"+divider_k={DIVIDER_K}", f"+divider_delay_ps={setting.divider_delay * 1e12:.1f}",
               f"+retimer_delay_ps={setting.retimer_delay * 1e12:.1f}",
               f"+divider_max_ghz={DIVIDER_MAX_GHZ:g}", f"+counter_max_ghz={COUNTER_MAX_GHZ:g}",
               f"+ratio={RATIO}", f"+mode={DIRECT_MODE}", "+preset_valid=1", f"+preset_coarse={band}",
               f"+preset_fine128={fine128(fine)}", f"+preset_khat256={int(round(khat * 256))}",
               f"+stop_ns={stop_ns:.3f}", f"+trace={name}_model.txt"]
    if phase_step_ps:
        command += [f"+phase_step_ps={phase_step_ps:.3f}", f"+phase_step_ns={step_ns:.3f}"]
    if freq_step:
        command += [f"+freq_step={freq_step:g}", f"+freq_step_ns={step_ns:.3f}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed, see {Path(folder) / f'{name}_model.log'}")
    return read_model_trace(Path(folder) / f"{name}_model.txt")


def model_close(trace):
    """Index of the model's first closed sample, the line before its first line in track."""
    tracking = np.nonzero(trace["state"].astype(int) == TRACK_STATE)[0]
    if tracking.size == 0 or tracking[0] == 0:
        raise BenchError("the model never reached track")
    return int(tracking[0]) - 1


def model_responses(folder, setting, starts):
    """The model's phase against the reference over AGREE_CYCLES after each step, in ps.

    starts gives, for each stimulus, fb's phase at the first closed sample
    less its lock value in the transistor run (s). The model's table is
    scaled so that the transistors' lock code gives N times the reference,
    and it starts from the same preset. A run without a step finds where the
    model closes and where fb lands there. Each stimulus then moves the
    reference edges from that sample on so that fb starts as far from its
    lock value as in the transistor run, the lock value first taken as the
    TDC's middle and then as the model's own mean over its last cycles.
    """
    folder = Path(folder)
    (folder / "model_dco.txt").write_text(
        "\n".join(dco_table(setting.points, setting.temp_c, setting.lock_units, RATIO * REF_HZ)) + "\n")
    (folder / "model_tdc.txt").write_text(
        "\n".join(f"{value * 1e12:.3f}" for value in setting.thresholds) + "\n")
    dry = run_model(folder, setting, "dry", MODEL_DRY_NS)
    close = model_close(dry)
    landed = (dry["fb_ns"][close] - dry["ref_ns"][close]) * 1e-9
    close_ns = float(dry["ref_ns"][close])
    stop_ns = close_ns + (CLOSED_CYCLES + 2) * REF_PERIOD * 1e9
    lock = 0.5 * (setting.thresholds[7] + setting.thresholds[8])
    for _ in range(2):
        traces = {}
        for stimulus in STIMULI:
            move = (lock + starts[stimulus.name] - landed) * 1e12
            traces[stimulus.name] = run_model(folder, setting, stimulus.name, stop_ns, move,
                                              close_ns - 1.0, stimulus.frequency_step)
            if model_close(traces[stimulus.name]) != close:
                raise BenchError(f"the model's {stimulus.name} run closed on another sample than "
                                 "its run without a step")
        phases = model_phases(traces["phase"], close, CLOSED_CYCLES)
        lock = float(np.mean(phases[-LOCK_CODE_CYCLES:])) * 1e-12
    return {name: model_response(trace, close, lock * 1e12) for name, trace in traces.items()}


def model_agreement(corner, runs, setting):
    """agree_phase_pct and agree_freq_pct from the model against the transistor runs."""
    if not MODEL.is_file():
        raise BenchError(f"missing {MODEL}")
    offset = lock_offset(runs[0])
    starts = {run.name: float(run.phase[run.close] - offset) for run in runs}
    responses = model_responses(corner.folder, setting, starts)
    figures = {}
    for run, key in zip(runs, ("agree_phase_pct", "agree_freq_pct")):
        transistor = phase_response(run, offset)
        figures[key] = round(measure.agreement_pct(transistor, responses[run.name]), 2)
        figures[f"{run.name}_peak_ps"] = round(float(np.max(np.abs(transistor))), 2)
    return figures


# THE BENCH
def seeded_start(operating_point, starting, gate_dc, vdd):
    """Every node's starting voltage: the loop deck's operating point, and the DCO and bias at
    their starting voltages.

    operating_point maps each node to its voltage. It must hold every
    starting node, dco_en high and the gate line within GATE_TOLERANCE of
    gate_dc, the preset run's.
    """
    missing = [node for node in starting if node not in operating_point]
    if missing or not starting:
        raise BenchError(f"the loop deck's operating point lacks {', '.join(missing[:5]) or 'every starting node'}")
    for node in ("dco_en", GATE_LINE):
        if node not in operating_point:
            raise BenchError(f"the loop deck's operating point lacks {node}")
    if operating_point["dco_en"] < 0.9 * vdd:
        raise BenchError(f"dco_en is {operating_point['dco_en']:.3f} V at the loop deck's operating point")
    gate = operating_point[GATE_LINE]
    if abs(gate - gate_dc) > GATE_TOLERANCE:
        raise BenchError(f"the gate line is {gate:.5f} V at the loop deck's operating point, "
                         f"{gate_dc:.5f} V in the preset run")
    initial = dict(operating_point)
    initial.update(starting)
    return initial


def loop_seed(corner, presets, middle, gate_dc, starting):
    """The loop deck's operating point, node by node, with the DCO and bias then set to their
    starting voltages.

    With the starting voltages as .ic values, gmin and source stepping
    failed at ff. As nodesets they only guide the search, which then finds
    the ring at its DC balance, so the runs start from this operating point
    with the starting voltages in place (uic). A seed that falls back on the
    transient search is tried again with the netlist's named nodes alone as
    nodesets, and then with none.
    """
    # Fewer guides where ngspice falls back on its transient search: at tt
    # the kit resistors' own nodes as nodesets sent it there.
    ladder = [starting, {node: value for node, value in starting.items() if node.count(".") <= 2}, {}]
    for attempt, guides in enumerate(ladder):
        deck = loop_deck(corner, presets, middle, gate_dc, guides, STIMULI[0], seed=True)
        try:
            corner.run(f"seed{attempt or ''}", deck)
            break
        except BenchError as error:
            if "transient search" not in str(error) or attempt == len(ladder) - 1:
                raise
            print(f"seed run {attempt}: {error}; fewer nodesets", file=sys.stderr)
    data = read_raw(corner.folder / "seed.raw")
    # The transistors' body nodes (named with #) take no .ic, so they start at
    # 0 V and settle within picoseconds.
    point = {name[2:-1]: float(values[0]) for name, values in data.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name and len(values)}
    return seeded_start(point, starting, gate_dc, corner.vdd)


def run_loops(corner, presets, middle, gate_dc, starting):
    """Both transistor runs side by side, one ngspice process each, from one seed."""
    initial = loop_seed(corner, presets, middle, gate_dc, starting)

    def one(stimulus):
        deck = loop_deck(corner, presets, middle, gate_dc, initial, stimulus)
        text, seconds = corner.run(stimulus.name, deck)
        placed = None
        for line in text.splitlines():
            if line.startswith(("operating point:", "restart:", "shift:")):
                print(f"{stimulus.name} run, {line}")
            if line.startswith("placed:"):
                placed = float(line.split()[1])
        if placed is None:
            raise BenchError(f"the {stimulus.name} run did not place its reference")
        data = read_raw(corner.folder / f"{stimulus.name}.raw")
        trace = read_trace(corner.folder / f"{stimulus.name}_trace.txt")
        return LoopRun(stimulus.name, data, trace, corner.vdd, placed, seconds)

    with ThreadPoolExecutor(workers(len(STIMULI), "TAIMEN_LOOP_WORKERS")) as pool:
        futures = [pool.submit(one, stimulus) for stimulus in STIMULI]
        return [future.result() for future in futures]


def bench(corner):
    """Figures of the corner, and why the loop's gain or the agreement with the model is
    missing, if either is."""
    # the fit's DCO and TDC runs, side by side
    with ThreadPoolExecutor(workers(2)) as pool:
        dco = pool.submit(fit.dco_run, corner.blocks, fit.DCO_POINTS, corner.temp_c, "dco_points")
        step, middle, thresholds = pool.submit(tdc_figures, corner.blocks).result()
        alone, _ = dco.result()
    band, fine, gain_hz, points, gate_dc = find_presets(corner, alone, RATIO * REF_HZ, step)
    khat = gain_hz * REF_PERIOD ** 2 / step
    presets = (band, fine, khat)
    figures = {
        "preset_band": band,
        "preset_fine": round(fine, 4),
        "kdco_loop_mhz": round(gain_hz / 1e6, 4),
        "tdc_step_loop_ps": round(step * 1e12, 3),
        "tdc_mid_loop_ps": round(middle * 1e12, 3),
        "khat": round(khat, 4),
        "gate_line_v": round(gate_dc, 4),
    }
    starting, dac_tau, settled_hz, drift_ppm = starting_voltages(corner, presets)
    if dac_tau is not None:
        figures["dac_tau_ps"] = round(dac_tau * 1e12, 1)
    figures["start_settled_mhz"] = round(settled_hz / 1e6, 4)
    figures["start_drift_ppm"] = round(drift_ppm, 1)
    figures["presets_cpu_s"] = round(sum(corner.cpu.values()) + corner.blocks.cpu_seconds, 1)
    phase, frequency = run_loops(corner, presets, middle, gate_dc, starting)
    figures.update(loop_figures(phase, frequency, presets, gain_hz, step, settled_hz))
    figures["bench_cpu_s"] = round(sum(corner.cpu.values()) + corner.blocks.cpu_seconds, 1)

    # the loop's gain from the runs, printed beside K-hat
    failures = []
    try:
        gain = loop_gain((phase, frequency), presets, dac_tau or 0.0)
    except (BenchError, WaveformError) as error:
        gain = {}
        failures.append(f"the loop's gain from the runs: {error}")
    at = list(figures).index("khat") + 1
    figures = dict(list(figures.items())[:at] + list(gain.items()) + list(figures.items())[at:])

    divider_delay, retimer_delay = phase.launch_delays()
    figures["divider_delay_ps"] = round(divider_delay * 1e12, 1)
    figures["retimer_delay_ps"] = round(retimer_delay * 1e12, 1)
    if dac_tau is None:
        return figures, failures + ["the model runs for the agreement: the starting run gave no DAC lag"]
    setting = ModelSetting(points, thresholds, dac_tau, divider_delay, retimer_delay, corner.temp_c,
                           presets, 16 * band + phase.lock_code())
    try:
        figures.update(model_agreement(corner, (phase, frequency), setting))
    except (BenchError, WaveformError, subprocess.TimeoutExpired) as error:
        failures.append(f"the model runs for the agreement: {error}")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--header", help="model header outside signoff")
    parser.add_argument("--netlist", help="cell netlist outside signoff")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args)
        figures, failures = bench(corner)
    except (BenchError, fit.BenchError, WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    print("presets and starting voltages: the fit's DCO and TDC runs and the whole macro at this corner")
    print("phase and frequency runs: every leaf cell on transistors, the logic in d_cosim, "
          "from the schematic with estimated wire loads")
    print("kdco_run_mhz to alpha_run: from the closed cycles of the phase and frequency runs")
    print("agree_phase_pct, agree_freq_pct: the behavioural model against the two runs")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0
