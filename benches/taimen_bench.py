#!/usr/bin/env python3
"""Taimen loop bench: presets at the corner, then the whole loop on transistors with the logic in d_cosim."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from taimen import measure  # noqa: E402
from taimen.waveform import WaveformError, crossings, read_raw  # noqa: E402

REF_HZ = 100e6
REF_PERIOD = 1.0 / REF_HZ
RATIO = 12
REF_EDGE = 100e-12          # 10-90% edge of the reference source
REF_SOURCE_OHMS = 50.0
PHASE_STEP = 100e-12        # reference early by this much when the loop closes
FREQUENCY_STEP = 1e-3       # relative reference step
STEP_CYCLE = 100
END_CYCLE = 220
LOCK_WINDOWS = [(STEP_CYCLE - 40, STEP_CYCLE), (END_CYCLE - 40, END_CYCLE)]
SPUR_CYCLES = 60
RESET_RELEASE = 2           # reference cycle at which rst_n rises
CLOSE_CYCLE = 34            # reference cycle whose TDC sample is the first one used closed
SHIFT_CYCLE = CLOSE_CYCLE - 3
STEPS_PER_PERIOD = 50
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "logic" / "taimen_cosim.vvp"
CELLS = ["beta_bias", "dco_core", "divider", "edge_counter", "tdc", "retimer",
         "watchdog_divider", "output_buffer"]


class BenchError(RuntimeError):
    pass


def bus(name, high, low=0):
    """Bus bits, most significant first, named without brackets for XSPICE's sake."""
    return [f"{name}_{index}" for index in range(high, low - 1, -1)]


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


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
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.cpu_seconds = 0.0

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
            f".include {ROOT / 'spice' / 'taimen_analog.spice'}",
            ".options method=trap",
        ])

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += seconds
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = result.returncode != 0 or any(
            marker in result.stdout + result.stderr
            for marker in ("Error:", "error:", "FATAL", "Simulation interrupted",
                           "Timestep too small"))
        if failed:
            raise BenchError(f"ngspice run {name} failed, see {self.folder / (name + '.log')}")
        return result.stdout, seconds


# MACRO AROUND THE LOGIC PINS
MACRO_INPUTS = (["bias_pd", "dco_en"] + bus("coarse", 5) + bus("fine_th", 30) + bus("p", 2)
                + ["restart", "cnt_en", "cnt_clr"])
MACRO_OUTPUTS = bus("q", 15) + ["ckr"] + bus("count", 9) + ["wdclk"]


def macro_instance():
    ports = (["vdda", "vssa", "vddd", "vssd", "ref", "clk_out"] + MACRO_INPUTS
             + MACRO_OUTPUTS)
    return "\n".join([
        wrap(["xana"] + ports + ["taimen_analog"]),
        "Cload clk_out 0 200f",
    ])


def supplies(vdd):
    return "\n".join([
        f"vvdda vdda 0 {vdd}",
        "vvssa vssa 0 0",
        f"vvddd vddd 0 {vdd}",
        "vvssd vssd 0 0",
        f"vvdd vdd 0 {vdd}",
    ])


def logic_drivers(digital, vdd):
    """Each logic output reaches the macro through a kit inverter, fed at inverted level."""
    lines = ["* LOGIC OUTPUT CELLS"]
    for net in MACRO_INPUTS:
        name = net
        lines.append(f"ainv_{name} {digital[net]} dn_{name} logic_not")
        lines.append(f"abridge_{name} [dn_{name}] [an_{name}] logic_dac")
        lines.append(f"xdrive_{name} an_{name} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
    lines += [
        ".model logic_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic_dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=60p t_fall=60p)",
    ]
    return "\n".join(lines)


def logic_receivers(nets):
    """Logic inputs load their nets with a kit inverter, the gate a synthesised input would be."""
    lines = ["* LOGIC INPUT CELLS"]
    for net in nets:
        name = net
        lines.append(f"xload_{name} {net} 0 0 vdd vdd nc_{name} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def reference_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises[:-1]):
        fall = rise + 0.5 * (rises[index + 1] - rise)
        for edge, low, high in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            points.append((edge - REF_EDGE / 1.6, low))
            points.append((edge + REF_EDGE / 1.6, high))
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vref ref_source 0 pwl({text})\nrref ref_source ref {REF_SOURCE_OHMS}"


def control_pwl(name, node, level_changes, vdd):
    """A bench control bit: list of (time, level) in order, starting low at 0."""
    points = [(0.0, 0.0)]
    for time, level in level_changes:
        points.append((time - 50e-12, points[-1][1]))
        points.append((time + 50e-12, vdd * level))
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


# PRESETS AT THE CORNER
def dco_sweep(corner, segments, name, segment_time=12e-9, settle=4e-9):
    """DCO frequency at each (band, fine) in one transient, the macro loading it as in the loop."""
    vdd = corner.vdd
    stop = segment_time * len(segments)
    sources = [supplies(vdd), "vref_source ref 0 0", macro_instance()]
    for bit, net in enumerate(bus("coarse", 5)):
        level = [(index * segment_time, (band >> (5 - bit)) & 1)
                 for index, (band, _) in enumerate(segments)]
        sources.append(code_source(net, level, vdd))
    for bit in range(31):
        level = [(index * segment_time, int(fine > bit))
                 for index, (_, fine) in enumerate(segments)]
        sources.append(code_source(f"fine_th_{bit}", level, vdd))
    for net, value in (("bias_pd", 0), ("dco_en", 1), ("p_2", 1), ("p_1", 0), ("p_0", 0),
                       ("restart", 0), ("cnt_en", 0), ("cnt_clr", 1)):
        sources.append(code_source(net, [(0.0, value)], vdd))
    step = 1.0 / (2.2e9 * STEPS_PER_PERIOD)
    deck = "\n".join([
        corner.preamble(f"* DCO presets {name}"),
        *sources,
        logic_receivers(MACRO_OUTPUTS),
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".save v(xana.clk)",
        ".control",
        "run",
        f"write {name}.raw v(xana.clk)",
        ".endc",
        ".end",
    ])
    corner.run(name, deck)
    data = read_raw(corner.folder / f"{name}.raw")
    edges = crossings(data["time"], data["v(xana.clk)"], 0.5 * vdd, "rise")
    frequencies = []
    for index, code in enumerate(segments):
        start = index * segment_time + settle
        inside = edges[(edges > start) & (edges < (index + 1) * segment_time)]
        if inside.size < 4:
            raise BenchError(f"DCO gave {inside.size} edges at band {code[0]} fine {code[1]}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def code_source(net, level_changes, vdd):
    """A code bit from a source through a kit inverter, as the logic drives it."""
    name = net
    inverted = [(time, 1 - level) for time, level in level_changes]
    points = [(0.0, vdd * inverted[0][1])]
    for time, level in inverted[1:]:
        points.append((time, points[-1][1]))
        points.append((time + 80e-12, vdd * level))
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return (f"vcode_{name} an_{name} 0 pwl({text})\n"
            f"xdrive_{name} an_{name} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")


def find_presets(corner, target_hz):
    coarse_bands = list(range(0, 64, 8)) + [63]
    survey = dco_sweep(corner, [(band, 16) for band in coarse_bands], "preset_survey")
    if not np.all(np.diff(survey) > 0):
        raise BenchError(f"DCO survey is not monotonic: {survey}")
    guess = int(round(np.interp(target_hz, survey, coarse_bands)))
    bands = [band for band in range(guess - 2, guess + 3) if 0 <= band <= 63]
    codes = [(band, fine) for band in bands for fine in (0, 8, 16, 24, 31)]
    table = dco_sweep(corner, codes, "preset_bands").reshape(len(bands), 5)
    fines = np.array([0, 8, 16, 24, 31])
    best = None
    for row, band in enumerate(bands):
        if not (table[row, 0] <= target_hz <= table[row, -1]):
            continue
        if not np.all(np.diff(table[row]) > 0):
            raise BenchError(f"band {band} is not monotonic: {table[row]}")
        fine = float(np.interp(target_hz, table[row], fines))
        if best is None or abs(fine - 16) < abs(best[1] - 16):
            slot = min(int(np.searchsorted(fines, fine)), 4)
            slot = max(slot, 1)
            gain = (table[row, slot] - table[row, slot - 1]) / (fines[slot] - fines[slot - 1])
            best = (band, fine, gain)
    if best is None:
        raise BenchError(f"no band near {target_hz / 1e9:.3f} GHz holds it: {table}")
    return best


def tdc_characterise(corner):
    deck = (ROOT / "benches" / "tdc.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.lower().startswith((".lib", ".include"))]
    text = "\n".join([corner.preamble("* TDC characterisation").replace(
        ".options method=trap", ".options method=trap\n.param vdd=" + str(corner.vdd))] + body)
    output, _ = corner.run("tdc", text)
    figures = parse_figures(output)
    for key in ("tdc_step_ps", "tdc_mid_ps"):
        if key not in figures:
            raise BenchError(f"TDC run printed no {key}")
    return figures["tdc_step_ps"] * 1e-12, figures["tdc_mid_ps"] * 1e-12


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or " " in name.strip():
            continue
        try:
            figures[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures


# CLOSED LOOP
def loop_deck(corner, name, presets, rises, hold_release, trace):
    vdd = corner.vdd
    band, fine, khat = presets
    inputs = ["ckr", "rst_n", "hold"] + bus("q", 15) + bus("count", 9)
    digital = {net: "d_" + net for net in inputs + MACRO_INPUTS}
    cosim_in = [digital[net] for net in reversed(inputs_by_index())]
    cosim_out = [digital[net] for net in reversed(outputs_by_index())]
    args = [str(COSIM), f"+ratio={RATIO}", f"+coarse={band}", f"+fine16={int(round(fine * 16))}",
            f"+khat256={int(round(khat * 256))}", f"+trace=./{trace}"]
    stop = rises[-1] + 0.5 * REF_PERIOD
    step = 1.0 / (RATIO * REF_HZ * STEPS_PER_PERIOD)
    saved = (["v(ref)", "v(ckr)", "v(xana.clk)", "v(xana.fb)", "v(clk_out)", "v(restart)",
              "i(vvdda)", "i(vvddd)"] + [f"v({net})" for net in bus("q", 15)])
    lines = [
        corner.preamble(f"* Taimen loop {name}"),
        supplies(vdd),
        reference_pwl(rises, vdd),
        "Cpad ref 0 300f",
        control_pwl("rst_n", "rst_n", [(rises[RESET_RELEASE] + 0.5 * REF_PERIOD, 1)], vdd),
        control_pwl("hold", "hold", [(1e-9, 1)] + ([(hold_release, 0)] if hold_release else []), vdd),
        macro_instance(),
        logic_receivers(["ckr"] + bus("q", 15) + bus("count", 9)),
        "* LOGIC",
        wrap([f"adc_in [{' '.join(inputs)}]", f"[{' '.join(digital[n] for n in inputs)}]",
              "logic_adc"]),
        wrap(["acosim", f"[{' '.join(cosim_in)}]", f"[{' '.join(cosim_out)}]", "logic_cosim"]),
        f".model logic_adc adc_bridge(in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        wrap([".model logic_cosim d_cosim(simulation=\"ivlng\" delay=10p",
              "sim_args=[" + " ".join(f'"{arg}"' for arg in args) + "])"]),
        logic_drivers(digital, vdd),
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".save " + " ".join(saved),
        ".control",
        "run",
        f"write {name}.raw " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def inputs_by_index():
    """Nets of the cosim input vector, bit 0 first."""
    return ["ckr", "rst_n", "hold"] + bus("q", 15)[::-1] + bus("count", 9)[::-1]


def outputs_by_index():
    """Nets of the cosim output vector, bit 0 first."""
    return (bus("fine_th", 30)[::-1] + bus("coarse", 5)[::-1] + bus("p", 2)[::-1]
            + ["restart", "cnt_en", "cnt_clr", "dco_en", "bias_pd"])


def reference_rises(first, count, shift=0.0, step_cycle=None):
    """Rising edge times of the reference, cycle 0 at first."""
    rises = []
    time = first
    for cycle in range(count):
        if cycle == SHIFT_CYCLE:
            time += shift
        rises.append(time)
        period = REF_PERIOD
        if step_cycle is not None and cycle >= step_cycle:
            period = REF_PERIOD / (1.0 + FREQUENCY_STEP)
        time += period
    return np.array(rises)


def edges_of(data, vector, vdd, edge="rise"):
    return crossings(data["time"], data[vector], 0.5 * vdd, edge)


def run_loop(corner, cycles_after_close):
    target = RATIO * REF_HZ
    presets_dco = find_presets(corner, target)
    band, fine, gain_hz = presets_dco
    step, middle = tdc_characterise(corner)
    khat = gain_hz * REF_PERIOD ** 2 / step
    presets = (band, fine, khat)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine:.4f}")
    print(f"kdco_loop_mhz = {gain_hz / 1e6:.4f}")
    print(f"tdc_step_loop_ps = {step * 1e12:.3f}")
    print(f"khat = {khat:.4f}")

    # pre-roll, loop held, to find where fb lands after align
    total = CLOSE_CYCLE + cycles_after_close + 1
    first = 2e-9
    rises = reference_rises(first, CLOSE_CYCLE + 2)
    deck = loop_deck(corner, "preroll", presets, rises, None, "preroll_trace.txt")
    corner.run("preroll", deck)
    data = read_raw(corner.folder / "preroll.raw")
    ref_edges = edges_of(data, "v(ref)", corner.vdd)
    fb_edges = edges_of(data, "v(xana.fb)", corner.vdd)
    restart_ends = edges_of(data, "v(restart)", corner.vdd, "fall")
    if restart_ends.size != 1 or restart_ends[0] > ref_edges[SHIFT_CYCLE - 1]:
        raise BenchError(f"the sequencer's restart did not end before cycle {SHIFT_CYCLE - 1}")
    landing = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[SHIFT_CYCLE - 1] - middle))]
    after = fb_edges[fb_edges > ref_edges[SHIFT_CYCLE - 1] + 0.5 * REF_PERIOD]
    if after.size < 2:
        raise BenchError("fb stopped after align")
    period_fb = after[1] - after[0]
    print(f"align_offset_ps = {(landing - ref_edges[SHIFT_CYCLE - 1] - middle) * 1e12:.1f}")
    # reference pin delay: source edge to the pin crossing
    pin_delay = ref_edges[SHIFT_CYCLE - 1] - rises[SHIFT_CYCLE - 1]
    next_fb = after[0]
    while next_fb < rises[SHIFT_CYCLE] - 0.5 * REF_PERIOD:
        next_fb += period_fb
    wanted = next_fb - middle - PHASE_STEP - pin_delay
    shift = wanted - rises[SHIFT_CYCLE]
    if abs(shift) > 0.5 * REF_PERIOD:
        shift -= np.round(shift / period_fb) * period_fb
    rises = reference_rises(first, total, shift, CLOSE_CYCLE + STEP_CYCLE)
    hold_release = rises[CLOSE_CYCLE - 1] + 0.5 * REF_PERIOD
    deck = loop_deck(corner, "loop", presets, rises, hold_release, "loop_trace.txt")
    _, seconds = corner.run("loop", deck)
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_s_per_cycle = {seconds / (total + 1):.2f}")
    return analyse(corner, read_raw(corner.folder / "loop.raw"), cycles_after_close)


def analyse(corner, data, cycles_after_close):
    vdd = corner.vdd
    ref_edges = edges_of(data, "v(ref)", vdd)
    ckr_edges = edges_of(data, "v(ckr)", vdd)
    samples = []
    for cycle in range(cycles_after_close):
        reference = ref_edges[CLOSE_CYCLE + cycle]
        later = ckr_edges[ckr_edges > reference]
        if later.size == 0 or later[0] - reference > 0.5 * REF_PERIOD:
            raise BenchError(f"no ckr edge after reference cycle {cycle}")
        samples.append(later[0])
    bits = [data[f"v(q_{index})"] for index in range(16)]
    errors = measure.tdc_errors(data["time"], bits, np.array(samples), vdd)
    np.savetxt(corner.folder / "tdc_errors.txt", errors, fmt="%d")
    figures = {}
    if cycles_after_close >= END_CYCLE:
        figures["lock_err_steps"] = measure.lock_error(errors, LOCK_WINDOWS)
        start = ref_edges[CLOSE_CYCLE + END_CYCLE - SPUR_CYCLES]
        stop = ref_edges[CLOSE_CYCLE + END_CYCLE]
        clk = edges_of(data, "v(xana.clk)", vdd)
        clk = clk[clk >= start][:SPUR_CYCLES * RATIO + 1]
        figures["spur_dbc"] = measure.reference_spur(clk, RATIO)
        window = (data["time"] >= start) & (data["time"] <= stop)
        figures["duty_pct"] = measure.duty_cycle(data["time"][window],
                                                 data["v(clk_out)"][window], 0.5 * vdd)
        power = (measure.average_power(data["time"], data["i(vvdda)"], vdd, start, stop)
                 + measure.average_power(data["time"], data["i(vvddd)"], vdd, start, stop))
        figures["power_analog_mw"] = power * 1e3
    else:
        figures["short_err_max"] = int(np.max(np.abs(errors)))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--cycles", type=int, default=END_CYCLE,
                        help="reference cycles after the loop closes")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--header", help="model header outside signoff")
    parser.add_argument("--netlist", help="cell netlist outside signoff")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        corner = Corner(args)
        figures = run_loop(corner, args.cycles)
    except (BenchError, WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {corner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
