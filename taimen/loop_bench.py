"""Loop bench: presets at the corner, the settling run on the fitted model, and the loop on transistors."""

import argparse
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen import measure, tdc_sweep
from taimen.waveform import WaveformError, crossings, read_raw, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

REF_HZ = 100e6
REF_PERIOD = 1.0 / REF_HZ
RATIO = 12
REF_EDGE = 100e-12          # 10-90% edge of the reference source
REF_SOURCE_OHMS = 50.0
PHASE_STEP = 100e-12        # reference early by this much when the loop closes
FREQUENCY_STEP = 1e-3       # relative reference step of the settling run
# The whole loop on transistors costs 50 to 80 CPU-s a reference cycle, so it
# settles in two runs. The settling run closes the logic around the real-number
# models fitted here, takes the frequency step STEP_CYCLE cycles after the close
# and ends END_CYCLE cycles after it; lock is held 30 cycles after the phase step
# and 90 after the frequency step. The transistor run closes with the same phase
# step and runs TRANSISTOR_CYCLES cycles.
STEP_CYCLE = 100
END_CYCLE = 220
LOCK_WINDOWS = [(30, STEP_CYCLE), (STEP_CYCLE + 90, END_CYCLE)]
TRANSISTOR_CYCLES = 10
HELD_CYCLES = 16            # before the close, the code holding the preset
CORRECTION_FROM = 4         # first closed cycle whose code has seen the filter
SETTLING_FIGURES = ("lock_err_steps", "settle_err_close", "settle_step_err_max")
TRANSISTOR_LOCK_WINDOW = (30, 60)  # with --cycles 60 or more
RESET_RELEASE = 0           # reference cycle after which rst_n rises
CLOSE_CYCLE = 34            # reference cycle whose TDC sample is the first one used closed
SHIFT_CYCLE = CLOSE_CYCLE - 3
STEPS_PER_PERIOD = 50
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "logic" / "taimen_cosim.vvp"
MODEL = ROOT / "build" / "model" / "loop_model.vvp"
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
        for path in (self.header, self.netlist, COSIM, MODEL):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        # ivlng hangs at time 0 on a build whose ports no longer match the deck
        sources = list((ROOT / "rtl").glob("*.sv")) + list((ROOT / "model").glob("*.sv"))
        newest = max(path.stat().st_mtime for path in sources)
        for build in (COSIM, MODEL):
            if build.stat().st_mtime < newest:
                raise BenchError(f"{build} is older than its sources: run make first")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()
        # the kit's settings, as signoff runs its own decks, and one thread a run
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}",
            f".include {ROOT / 'spice' / 'taimen_analog.spice'}",
            # No bypass: with it the whole macro's operating point ends in gmin
            # stepping at a false solution (code lines at mid-supply, 0.4 A drawn).
            # 1 GOhm from every node lets the operating point converge at ff and
            # -40 C, where the dynamic and latch nodes float; it draws 2 nA at most
            ".options method=trap rshunt=1e9",
        ])

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        # The CPU time is the child's own, since two runs may overlap
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += seconds
        text = log.read_text(errors="replace")
        failed = process.returncode != 0 or any(
            marker in text
            for marker in ("Error:", "error:", "FATAL", "Timestep too small",
                           "can not be reused"))
        if failed:
            raise BenchError(f"ngspice run {name} failed, see {log}")
        return text, seconds


# MACRO AROUND THE LOGIC PINS
MACRO_INPUTS = (["bias_pd", "dco_en"] + bus("coarse", 5) + bus("fine_th", 30) + bus("p", 2)
                + ["restart", "cnt_en", "cnt_clr"])
RESET_HIGH = ("dco_en", "cnt_clr")   # logic outputs that leave reset high

MACRO_OUTPUTS = bus("q", 15) + ["ckr"] + bus("count", 9) + ["wdclk"]


def macro_instance():
    # the sub-LSB fine cells are held off until the logic drives them
    inputs = MACRO_INPUTS[:MACRO_INPUTS.index("p_2")] + bus("fine_sub", 2) + MACRO_INPUTS[MACRO_INPUTS.index("p_2"):]
    ports = ["vdda", "vssa", "vddd", "vssd", "ref", "clk_out"] + inputs + MACRO_OUTPUTS
    return "\n".join([
        wrap(["xana"] + ports + ["taimen_analog"]),
        "Cload clk_out 0 200f",
    ] + [f"vhold_{net} {net} 0 0" for net in bus("fine_sub", 2)])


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


def logic_drivers(digital, vdd):
    """Each logic output reaches the macro through a kit inverter, fed at inverted level."""
    lines = ["* LOGIC OUTPUT CELLS"]
    for net in MACRO_INPUTS:
        name = net
        bridge = "logic_dac_set" if net in RESET_HIGH else "logic_dac"
        lines.append(f"ainv_{name} {digital[net]} dn_{name} logic_not")
        lines.append(f"abridge_{name} [dn_{name}] [an_{name}] {bridge}")
        lines.append(f"xdrive_{name} an_{name} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
    lines += [
        ".model logic_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        # An unknown output, before the logic starts, reads at the macro as the
        # reset value of dco_en and cnt_clr and as low elsewhere, so the operating
        # point has the bias on and the DCO running. Raising dco_en later kicks
        # the bank line down by 160 mV, which takes hundreds of ns to recover.
        f".model logic_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd:g} "
        "t_rise=60p t_fall=60p)",
        f".model logic_dac_set dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 "
        "t_rise=60p t_fall=60p)",
    ]
    return "\n".join(lines)


def logic_receivers(nets):
    """Logic inputs load their nets with a kit inverter, the gate a synthesised input would be."""
    lines = ["* LOGIC INPUT CELLS"]
    for net in nets:
        name = net
        lines.append(f"xload_{name} {net} 0 0 vdd vdd nc_{name} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


# PRESETS AT THE CORNER
def dco_sweep(corner, segments, name, macro=False, segment_time=12e-9, settle=4e-9,
              settle_first=20e-9):
    """DCO frequency at each (band, fine) in one transient.

    With macro False, clk carries the clock-pin charge of its next stages as
    capacitors, as in the dco bench, which moved band 0 by 0.05% against the
    real cells. With macro True the whole macro runs, its reference held low.
    The first code is held for settle_first while the bias starts.
    """
    vdd = corner.vdd
    stop = settle_first + segment_time * len(segments)
    lines = [corner.preamble(f"* DCO presets {name}"), supplies(vdd)]
    if macro:
        lines += ["vref_low ref 0 0", macro_instance(), logic_receivers(MACRO_OUTPUTS),
                  ring_kick("xana.xdco.n1")]
        statics = (("bias_pd", 0), ("dco_en", 1), ("p_2", 1), ("p_1", 0), ("p_0", 0),
                   ("restart", 0), ("cnt_en", 0), ("cnt_clr", 1))
        clock = "xana.clk"
    else:
        lines += ["xbias vdda vssa bias_pd iref beta_bias",
                  wrap(["xdco vdda vssa iref dco_en"] + bus("coarse", 5) + bus("fine_th", 30)
                       + bus("fine_sub", 2) + ["clk dco_core"]),
                  "\n".join(f"vhold_{net} {net} 0 0" for net in bus("fine_sub", 2)),
                  "* clk's loads in the loop: wire, divider, counter, retimer, output buffer",
                  "Cw_clk clk 0 15f", "Cdivider clk 0 3.2f", "Ccounter clk 0 7.4f",
                  "Cretimer clk 0 3f", "Coutput clk 0 6f", ring_kick("xdco.n1")]
        statics = (("bias_pd", 0), ("dco_en", 1))
        clock = "clk"
    for bit, net in enumerate(bus("coarse", 5)):
        level = [(settle_first * bool(index) + index * segment_time, (band >> (5 - bit)) & 1)
                 for index, (band, _) in enumerate(segments)]
        lines.append(code_source(net, level, vdd))
    for bit in range(31):
        level = [(settle_first * bool(index) + index * segment_time, int(fine > bit))
                 for index, (_, fine) in enumerate(segments)]
        lines.append(code_source(f"fine_th_{bit}", level, vdd))
    for net, value in statics:
        lines.append(code_source(net, [(0.0, value)], vdd))
    step = 1.0 / (2.0e9 * STEPS_PER_PERIOD)
    lines += [
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f".save v({clock})",
        ".control",
        "run",
        f"write {name}.raw v({clock})",
        ".endc",
        ".end",
    ]
    corner.run(name, "\n".join(lines))
    data = read_raw(corner.folder / f"{name}.raw")
    edges = crossings(data["time"], data[f"v({clock})"], 0.5 * vdd, "rise")
    frequencies = []
    for index, code in enumerate(segments):
        start = settle_first + index * segment_time + settle
        inside = edges[(edges > start) & (edges < settle_first + (index + 1) * segment_time)]
        if inside.size < 4:
            raise BenchError(f"DCO gave {inside.size} edges at band {code[0]} fine {code[1]}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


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


def find_presets(corner, target_hz):
    """Band and fine code for target_hz, as stored presets would hold them, and Kdco there."""
    survey_bands = [0, 16, 32, 48, 63]
    survey = dco_sweep(corner, [(band, 16) for band in survey_bands], "preset_survey")
    if not np.all(np.diff(survey) > 0):
        raise BenchError(f"DCO survey is not monotonic: {survey}")
    if not survey[0] < target_hz < survey[-1]:
        raise BenchError(f"{target_hz / 1e9:.3f} GHz lies outside {survey[0] / 1e9:.3f} "
                         f"to {survey[-1] / 1e9:.3f} GHz")
    guess = int(round(np.interp(target_hz, survey, survey_bands)))
    bands = [band for band in range(guess - 1, guess + 2) if 0 <= band <= 63]
    fines = np.array([0, 16, 31])
    codes = [(band, fine) for band in bands for fine in fines]
    table = dco_sweep(corner, codes, "preset_bands").reshape(len(bands), len(fines))
    best = None
    for row, band in enumerate(bands):
        if not np.all(np.diff(table[row]) > 0):
            raise BenchError(f"band {band} is not monotonic: {table[row]}")
        if not table[row, 0] <= target_hz <= table[row, -1]:
            continue
        fine = float(np.interp(target_hz, table[row], fines))
        if best is None or abs(fine - 16) < abs(best[1] - 16):
            slot = 1 if fine <= 16 else 2
            gain = (table[row, slot] - table[row, slot - 1]) / (fines[slot] - fines[slot - 1])
            best = (band, fine, gain)
    if best is None:
        raise BenchError(f"no band near {target_hz / 1e9:.3f} GHz holds it: {table}")

    # a preset 0.1% off leaves the phase error over one step through the bench,
    # so the last points come from the whole macro, one code apart
    band, fine, _ = best
    first = int(min(max(np.floor(fine) - 2, 0), 26))
    fines = np.arange(first, first + 6)
    near = dco_sweep(corner, [(band, code) for code in fines], "preset_macro", macro=True)
    if not np.all(np.diff(near) > 0) or not near[0] <= target_hz <= near[-1]:
        raise BenchError(f"band {band} codes {fines[0]} to {fines[-1]} give {near}, "
                         f"which does not hold {target_hz / 1e9:.3f} GHz")
    fine = float(np.interp(target_hz, near, fines))
    slot = int(min(max(np.searchsorted(near, target_hz), 1), fines.size - 1))
    gain = (near[slot] - near[slot - 1]) / (fines[slot] - fines[slot - 1])
    return band, fine, gain, (fines, near)


def tdc_characterise(corner):
    """TDC step and the fb-to-ref offset at the middle of count 8, from the tdc bench's deck."""
    deck = (ROOT / "benches" / "tdc.sp").read_text().splitlines()
    # the header supplies the models, the cells and vdd
    body = [line for line in deck[1:]
            if not line.lower().startswith((".lib", ".include", ".param vdd"))]
    corner.run("tdc", "\n".join([corner.preamble("* TDC characterisation")] + body))
    time, waves = read_wrdata(corner.folder / tdc_sweep.DEFAULT_FILE, tdc_sweep.NAMES)
    result = tdc_sweep.figures(time, waves, 0.5 * corner.vdd)
    return result["tdc_step_ps"] * 1e-12, result["tdc_mid_ps"] * 1e-12


# CLOSED LOOP
def loop_deck(corner, presets, cycles_after_close, middle):
    """The whole loop in one run.

    The loop is held open through the sequencer's load, settle and align. At
    cycle SHIFT_CYCLE - 1 the run stops, reads where fb now lands and moves
    the reference so that fb trails it by the TDC's middle plus PHASE_STEP.
    The loop closes at CLOSE_CYCLE.
    """
    vdd = corner.vdd
    band, fine, khat = presets
    inputs = ["ckr", "rst_n", "hold"] + bus("q", 15) + bus("count", 9)
    digital = {net: "d_" + net for net in inputs + MACRO_INPUTS}
    cosim_in = [digital[net] for net in reversed(inputs_by_index())]
    cosim_out = [digital[net] for net in reversed(outputs_by_index())]
    args = [str(COSIM), f"+ratio={RATIO}", f"+coarse={band}", f"+fine16={int(round(fine * 16))}",
            f"+khat256={int(round(khat * 256))}", "+trace=./loop_trace.txt"]
    first = 2e-9
    width = 0.5 * REF_PERIOD - REF_EDGE
    stop_shift = first + (SHIFT_CYCLE - 1) * REF_PERIOD + 6e-9
    stop = first + (CLOSE_CYCLE + cycles_after_close + 2.0) * REF_PERIOD
    step = 1.0 / (RATIO * REF_HZ * STEPS_PER_PERIOD)
    saved = (["v(ref)", "v(ckr)", "v(xana.clk)", "v(xana.fb)", "v(clk_out)", "v(restart)", "v(hold)",
              "i(vvdda)", "i(vvddd)"] + [f"v({net})" for net in bus("q", 15) + bus("fine_th", 30)])
    lines = [
        corner.preamble("* Taimen loop"),
        supplies(vdd),
        f"vref ref_source 0 pulse(0 {vdd} {first:.6e} {REF_EDGE:g} {REF_EDGE:g} {width:.6e} "
        f"{REF_PERIOD:.6e})",
        f"rref ref_source ref {REF_SOURCE_OHMS}",
        "Cpad ref 0 300f",
        # the logic's outputs take their reset values on the falling edge
        f"vrst_n rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 "
        f"{first + (RESET_RELEASE + 0.5) * REF_PERIOD:.6e} 0 "
        f"{first + (RESET_RELEASE + 0.5) * REF_PERIOD + 1e-10:.6e} {vdd})",
        f"vhold hold 0 pulse({vdd} 0 1 50p 50p 1 2)",
        macro_instance(),
        ring_kick("xana.xdco.n1"),
        logic_receivers(["ckr"] + bus("q", 15) + bus("count", 9) + ["wdclk"]),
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
        f"stop when time = {stop_shift:.6e}",
        "run",
        "* where fb lands after align, and the reference pin's delay",
        f"meas tran fb_first when v(xana.fb)={0.5 * vdd:g} rise=1 td={stop_shift - 20e-9:.6e}",
        f"meas tran fb_second when v(xana.fb)={0.5 * vdd:g} rise=2 td={stop_shift - 20e-9:.6e}",
        f"meas tran ref_pin when v(ref)={0.5 * vdd:g} rise=1 td={stop_shift - 7e-9:.6e}",
        f"let pin_delay = ref_pin - {stop_shift - 6e-9:.6e}",
        "let fb_period = fb_second - fb_first",
        "let fb_next = fb_second",
        f"while fb_next < {stop_shift + 3e-9 + middle + PHASE_STEP:.6e}",
        "  let fb_next = fb_next + fb_period",
        "end",
        "* fb's own drift until the loop closes is kept",
        f"let shift_td = fb_next - {middle + PHASE_STEP:.6e} - pin_delay"
        f" + {CLOSE_CYCLE - SHIFT_CYCLE} * (fb_period - {REF_PERIOD:.6e})",
        f"let hold_td = shift_td + {(CLOSE_CYCLE - SHIFT_CYCLE - 1) * REF_PERIOD + 0.5 * REF_PERIOD:.6e}",
        "echo shift fb_period $&fb_period pin_delay $&pin_delay shift_td $&shift_td",
        f"alter @vref[pulse] = [ 0 {vdd} $&shift_td {REF_EDGE:g} {REF_EDGE:g} {width:.6e} "
        f"{REF_PERIOD:.6e} ]",
        f"alter @vhold[pulse] = [ {vdd} 0 $&hold_td 50p 50p 1 2 ]",
    ]
    lines += [
        "resume",
        "rusage all",
        "write loop.raw " + " ".join(saved),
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


def edges_of(data, vector, vdd, edge="rise"):
    return crossings(data["time"], data[vector], 0.5 * vdd, edge)


def run_loop(corner, cycles_after_close):
    # the TDC deck runs beside the preset runs, one more core for a few minutes
    with ThreadPoolExecutor(2) as pool:
        tdc = pool.submit(tdc_characterise, corner)
        band, fine, gain_hz, table = find_presets(corner, RATIO * REF_HZ)
        step, middle = tdc.result()
    khat = gain_hz * REF_PERIOD ** 2 / step
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine:.4f}")
    print(f"kdco_loop_mhz = {gain_hz / 1e6:.4f}")
    print(f"tdc_step_loop_ps = {step * 1e12:.3f}")
    print(f"tdc_mid_loop_ps = {middle * 1e12:.3f}")
    print(f"khat = {khat:.4f}")
    presets = (band, fine, khat)
    figures = settling_run(corner, presets, table, step, middle)
    figures.update(transistor_run(corner, presets, cycles_after_close, middle))
    return figures


# SETTLING RUN
def settling_run(corner, presets, table, step, middle):
    """The logic RTL around the real-number models, fitted at this corner, in Icarus.

    The DCO takes the whole-macro points one fine code apart in the preset
    band, and the TDC the step and middle of the TDC deck. The run closes with
    the transistor run's phase step and then takes the frequency step.
    """
    band, fine, khat = presets
    codes, hertz = table
    lines = [f"band {band}"] + [f"{int(code)} {value:.6f}" for code, value in zip(codes, hertz)]
    (corner.folder / "dco_table.txt").write_text("\n".join(lines) + "\n")
    record = corner.folder / "settling.txt"
    command = ["vvp", "-n", str(MODEL), f"+ratio={RATIO}", f"+coarse={band}",
               f"+fine16={int(round(fine * 16))}", f"+khat256={int(round(khat * 256))}",
               "+dco_table=dco_table.txt", f"+tdc_step_ps={step * 1e12:.4f}",
               f"+tdc_mid_ps={middle * 1e12:.4f}", f"+reset_release={RESET_RELEASE}",
               f"+shift_cycle={SHIFT_CYCLE}", f"+close_cycle={CLOSE_CYCLE}",
               f"+step_cycle={STEP_CYCLE}", f"+end_cycle={END_CYCLE}",
               f"+phase_step_ps={PHASE_STEP * 1e12:g}", f"+frequency_step={FREQUENCY_STEP:g}",
               f"+record={record.name}"]
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "settling.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"settling run failed, see {corner.folder / 'settling.log'}")
    rows = [line.split() for line in record.read_text().splitlines()
            if line and not line.startswith("#")]
    cycles = [int(row[0]) for row in rows]
    if cycles != list(range(CLOSE_CYCLE, CLOSE_CYCLE + END_CYCLE + 1)):
        raise BenchError(f"settling record holds cycles {cycles[:1]} to {cycles[-1:]}, "
                         f"not {CLOSE_CYCLE} to {CLOSE_CYCLE + END_CYCLE}")
    if int(rows[0][4]) != 3:
        raise BenchError(f"the sequencer was in state {rows[0][4]}, not track, at the close")
    errors = np.array([int(row[1]) for row in rows]) - measure.TDC_LOCK_COUNT
    np.savetxt(corner.folder / "settling_errors.txt", errors, fmt="%d")
    after = np.abs(errors[STEP_CYCLE:END_CYCLE])
    return {
        "lock_err_steps": measure.lock_error(errors, LOCK_WINDOWS),
        "settle_err_close": int(errors[0]),
        "settle_step_err_max": int(np.max(after)),
    }


# TRANSISTOR RUN
def transistor_run(corner, presets, cycles_after_close, middle):
    deck = loop_deck(corner, presets, cycles_after_close, middle)
    _, seconds = corner.run("loop", deck)
    data = read_raw(corner.folder / "loop.raw")
    ref_edges = edges_of(data, "v(ref)", corner.vdd)
    restart_ends = edges_of(data, "v(restart)", corner.vdd, "fall")
    if restart_ends.size != 1 or restart_ends[0] > ref_edges[SHIFT_CYCLE - 2]:
        raise BenchError(f"the sequencer's restart did not end before cycle {SHIFT_CYCLE - 2}")
    hold_ends = edges_of(data, "v(hold)", corner.vdd, "fall")
    if hold_ends.size != 1 or not ref_edges[CLOSE_CYCLE - 1] < hold_ends[0] < ref_edges[CLOSE_CYCLE]:
        raise BenchError("the loop did not close in the cycle before CLOSE_CYCLE")
    figures = analyse(corner, data, cycles_after_close)
    figures["loop_cpu_s"] = round(seconds, 1)
    figures["loop_s_per_cycle"] = round(seconds / (CLOSE_CYCLE + cycles_after_close), 2)
    return figures


def analyse(corner, data, cycles_after_close):
    vdd = corner.vdd
    ref_edges = edges_of(data, "v(ref)", vdd)
    ckr_edges = edges_of(data, "v(ckr)", vdd)
    fb_edges = edges_of(data, "v(xana.fb)", vdd)
    clk_edges = edges_of(data, "v(xana.clk)", vdd)
    closed = ref_edges[CLOSE_CYCLE:CLOSE_CYCLE + cycles_after_close + 1]
    if closed.size != cycles_after_close + 1:
        raise BenchError(f"{closed.size} reference edges after the close, "
                         f"expected {cycles_after_close + 1}")
    samples = []
    for cycle, reference in enumerate(closed[:-1]):
        later = ckr_edges[ckr_edges > reference]
        if later.size == 0 or later[0] - reference > 0.5 * REF_PERIOD:
            raise BenchError(f"no ckr edge after reference cycle {cycle}")
        samples.append(later[0])
    bits = [data[f"v(q_{index})"] for index in range(16)]
    errors = measure.tdc_errors(data["time"], bits, np.array(samples), vdd)
    np.savetxt(corner.folder / "tdc_errors.txt", errors, fmt="%d")

    # Right count and right sign. The correction is the fine code on the macro's
    # code lines after the pipeline delay less its mean over the cycles before
    # the close, when the code held the preset, signed so that it is positive
    # when it moves fb toward the TDC's middle (the DCO's gain is positive, as
    # the preset runs check). The DCO is still settling from its start at the
    # close, so its frequency or fb's phase would mix that drift in.
    counts = measure.edges_per_period(fb_edges[(fb_edges > closed[0]) & (fb_edges < closed[-1])],
                                      clk_edges)
    if errors[0] == 0:
        raise BenchError("no TDC error at the close, so no correction to judge")
    lines = [data[f"v({net})"] for net in bus("fine_th", 30)]
    held = ref_edges[CLOSE_CYCLE - HELD_CYCLES + 1:CLOSE_CYCLE + 1] - 1e-9
    acting = closed[CORRECTION_FROM + 1:] - 1e-9
    before = measure.ones_count(data["time"], lines, held, vdd).mean()
    after = measure.ones_count(data["time"], lines, acting, vdd).mean()
    figures = {
        "count_errors": int(np.count_nonzero(counts != RATIO)),
        "correction_codes": round(float(np.sign(errors[0]) * (after - before)), 4),
        "tr_err_close": int(errors[0]),
        "tr_err_last": int(errors[-1]),
    }
    if cycles_after_close >= TRANSISTOR_LOCK_WINDOW[1]:
        figures["transistor_lock_err_steps"] = measure.lock_error(errors, [TRANSISTOR_LOCK_WINDOW])

    # output over the closed cycles
    start, stop = closed[0], closed[-1]
    clk = clk_edges[clk_edges >= start][:cycles_after_close * RATIO + 1]
    figures["spur_dbc"] = measure.reference_spur(clk, RATIO)
    window = (data["time"] >= start) & (data["time"] <= stop)
    figures["duty_pct"] = measure.duty_cycle(data["time"][window], data["v(clk_out)"][window],
                                             0.5 * vdd)
    power = (measure.average_power(data["time"], data["i(vvdda)"], vdd, start, stop)
             + measure.average_power(data["time"], data["i(vvddd)"], vdd, start, stop))
    figures["power_analog_mw"] = power * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # make loop-long sets the longer run through the environment, since signoff
    # runs the bench's command line as the configuration gives it
    parser.add_argument("--cycles", type=int,
                        default=int(os.environ.get("TAIMEN_LOOP_CYCLES", TRANSISTOR_CYCLES)),
                        help="reference cycles of the transistor run after the loop closes")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--header", help="model header outside signoff")
    parser.add_argument("--netlist", help="cell netlist outside signoff")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    # CI runs every spec run at once, and this bench's transistor run is the
    # longest of them, so it takes a larger share of a core than the block runs
    try:
        os.nice(-10)
    except OSError as error:
        print(f"loop bench at normal priority: {error}", file=sys.stderr)
    try:
        corner = Corner(args)
        figures = run_loop(corner, args.cycles)
    except (BenchError, WaveformError, tdc_sweep.SweepError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    print("settling run, real-number models fitted at this corner: "
          + ", ".join(name for name in figures if name in SETTLING_FIGURES))
    print("transistor run, every leaf cell on transistors and the logic in d_cosim: "
          + ", ".join(name for name in figures if name not in SETTLING_FIGURES))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {corner.cpu_seconds:.1f}")
    return 0
