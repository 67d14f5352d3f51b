"""DCO start-up bench: bias and core from a 1 us supply ramp, and an en step with the bias up."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from taimen.spice_run import Corner, RunError, ports_of, subckt_block, workers
from taimen.waveform import WaveformError, crossings, read_raw

RAMP = 1e-6
TOLERANCE = 1e-3               # share of the final frequency
SPAN = 8                       # periods in each judged window
STEP = 20e-12                  # the survey's step, and the most that any judged code gets
STEPS_PER_PERIOD = 50
GRID_SHIFT = 0.382             # a period holds a whole number of steps plus this
LEAST_STEP = 2e-12             # the floor of the quarter-step check
TARGET_HZ = 1.2e9
SURVEY_BANDS = (0, 8, 16, 24, 32, 48, 63)
SURVEY_FINE = 16
SURVEY_SEGMENT = 16e-9
SURVEY_SETTLE = 4e-9
REFERENCE_START = 30e-9        # the reference counts from here
REFERENCE_STOP = 90e-9         # 11 periods of band 0 at ss and -40 C
EN_AT = 5e-9
EN_RUN = 40e-9                 # after en rises
EN_PERIODS = 24                # and never fewer periods than this
AFTER_OPEN = 60e-9             # ramp run after the start-up bypass opens
RAMP_STOP = 3.5e-6             # a bypass that has not opened by then fails the run
HANDOVER = 0.8e-6              # the ramp's first part ends here, 0.2 us before any judged window
PD_RISE = 30e-9                # the clock runs from the operating point before this
PD_HIGH = 2e-6
PD_LEAD = 50e-9                # the cycle's first part ends this long before pd falls
PD_STOP = 3e-6                 # after pd falls; a bypass still closed then fails the run
COARSE_STEP = 0.5e-9           # step limit of the first part
EDGE = 80e-12
SOURCE_OHMS = 1000.0
BYPASS_NET = "xdco.byp"        # the start-up bypass gate, high while the filter is shorted
CLOCK_LOAD = ["Cw_clk clk 0 10f", "Cdivider clk 0 3.2f", "Cedge_counter clk 0 7.4f",
              "Cretimer clk 0 3f", "Coutput_buffer clk 0 6f"]


class StartError(RuntimeError):
    pass


# MEASUREMENT
def settle_time(edges, final, after, tolerance=TOLERANCE, span=SPAN):
    """Time after `after` from which the frequency stays within tolerance of final.

    The frequency at rising edge k is the mean over the span periods that end
    there, because the time step leaves each single period some 0.05% of
    numerical jitter. Windows that end after `after` are judged, and the figure
    is the end of the last one outside the band. A clock outside the band in
    its last window, or with fewer than eight windows after `after`, fails.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.isfinite(final) or final <= 0:
        raise StartError(f"final frequency {final} is not usable")
    if edges.size < span + 1 or np.any(np.diff(edges) <= 0):
        raise StartError("need rising edge times that increase, a span of them at least")
    frequency = span / (edges[span:] - edges[:-span])
    ends = edges[span:]
    later = ends > after
    if np.count_nonzero(later) < 8:
        raise StartError(f"{np.count_nonzero(later)} windows end after {after * 1e9:.1f} ns, eight at least are needed")
    outside = np.abs(frequency / final - 1) > tolerance
    if outside[-1]:
        raise StartError(f"the last window is {(frequency[-1] / final - 1) * 100:+.3f}% from final, "
                         "so the clock never settles in the run")
    bad = np.nonzero(outside & later)[0]
    return 0.0 if bad.size == 0 else ends[bad[-1]] - after


def mean_frequency(edges, start, stop, least=8):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise StartError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def code_step(final_hz, least=STEPS_PER_PERIOD, most=STEP):
    """Step limit for a clock at final_hz: at least `least` steps a period, at most `most`.

    A period holds a whole number of steps plus GRID_SHIFT, so the edges walk
    across the time grid instead of locking to it.
    """
    if not np.isfinite(final_hz) or final_hz <= 0:
        raise StartError(f"no step for a clock at {final_hz} Hz")
    period = 1.0 / final_hz
    return period / (max(least, int(np.ceil(period / most))) + GRID_SHIFT)


def checked_step(step, quarter=False):
    """The step itself, or for the step check a quarter of it and LEAST_STEP at least."""
    return max(step / 4, LEAST_STEP) if quarter else step


def band_for(frequencies, bands=SURVEY_BANDS, target=TARGET_HZ):
    """The band whose fine-16 frequency lies nearest target, by interpolation of the survey."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != len(bands) or np.any(np.diff(frequencies) <= 0):
        raise StartError(f"the survey is not monotonic: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise StartError(f"{target / 1e9:.3f} GHz lies outside the survey, {frequencies[0] / 1e9:.3f} to "
                         f"{frequencies[-1] / 1e9:.3f} GHz")
    return int(round(np.interp(target, frequencies, bands)))


# DECKS
# 1 TOhm from every node lets the operating point converge at ss and -40 C,
# where Newton steps on the 10 MOhm filter's inner nodes overflowed the kit's
# resistor expression; it moves the gate line by about 10 uV.


def code_levels(band, fine, sub=0):
    levels = {}
    for bit in range(6):
        levels[f"coarse[{bit}]"] = band >> bit & 1
    for index in range(31):
        levels[f"fine_th[{index}]"] = int(index < fine)
    for bit in range(3):
        levels[f"fine_sub[{bit}]"] = sub >> bit & 1
    return levels


def net_of(port):
    return re.sub(r"\W", "_", port).strip("_")


def dut(corner, supply, en, codes_lines, pd="0"):
    ports = ports_of(subckt_block(corner.cell_text(), "dco_core")[0])
    nets = {"vdd": "vdda", "vss": "0", "pd": "pd", "iref": "iref", "en": "en", "clk": "clk"}
    nodes = []
    for port in ports:
        if port in nets:
            nodes.append(nets[port])
        elif re.fullmatch(r"(coarse|fine_th|fine_sub)\[\d+\]", port):
            nodes.append(net_of(port))
        else:
            raise StartError(f"dco_core has a port {port} that the bench does not know")
    return [
        f".include {corner.header}", f".include {corner.netlist}",
        f"Vdda vdda 0 {supply}", f"Rpd pd {pd} 1k", f"Ren en {en} 1k",
        "Xbias vdda 0 pd iref beta_bias", "Cw_iref iref 0 10f",
        "Xdco " + " ".join(nodes) + " dco_core",
    ] + CLOCK_LOAD + codes_lines


def static_codes(band, fine, high="vdda"):
    return [f"R{net_of(port)} {net_of(port)} {high if level else '0'} {SOURCE_OHMS:g}"
            for port, level in code_levels(band, fine).items()]


def stepped_codes(codes, vdd, first, segment):
    """PWL code lines that take codes[i] from first + (i - 1) * segment, with EDGE edges."""
    lines = []
    for port in code_levels(0, 0):
        levels = [code_levels(*code)[port] for code in codes]
        points = [f"0 {vdd * levels[0]:g}"]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                time = first + (index - 1) * segment
                points += [f"{time:.6e} {vdd * levels[index - 1]:g}", f"{time + EDGE:.6e} {vdd * levels[index]:g}"]
        net = net_of(port)
        lines += [f"V{net} {net}_src 0 pwl(" + " ".join(points) + ")", f"R{net} {net}_src {net} {SOURCE_OHMS:g}"]
    return lines


def survey_deck(corner):
    codes = [(band, SURVEY_FINE) for band in SURVEY_BANDS]
    stop = REFERENCE_START + (len(codes) - 1) * SURVEY_SEGMENT
    lines = ["* dco start: survey at fine 16"] + dut(corner, corner.vdd, "vdda",
                                                     stepped_codes(codes, corner.vdd, REFERENCE_START, SURVEY_SEGMENT))
    return "\n".join(lines + tail(stop, "survey")) + "\n"


def reference_deck(corner, band, fine, name, step=STEP):
    lines = [f"* dco start: band {band} fine {fine} from its operating point"] + dut(
        corner, corner.vdd, "vdda", static_codes(band, fine))
    return "\n".join(lines + tail(REFERENCE_STOP, name, step=step)) + "\n"


def en_deck(corner, band, fine, name, final_hz=None, step=STEP):
    run = EN_RUN if final_hz is None else max(EN_RUN, EN_PERIODS / final_hz)
    source = f"Ven en_src 0 pwl(0 0 {EN_AT:.6e} 0 {EN_AT + EDGE:.6e} {corner.vdd:g})"
    lines = [f"* dco start: en rises at {EN_AT * 1e9:g} ns, band {band} fine {fine}", source] + dut(
        corner, corner.vdd, "en_src", static_codes(band, fine))
    return "\n".join(lines + tail(EN_AT + run, name, kick=False, step=step)) + "\n"


def ramp_supply(corner, start=0.0):
    """The supply ramp from 0 to vdd over RAMP, as seen from time start on."""
    return f"pwl(0 {corner.vdd * start / RAMP:.6g} {RAMP - start:.6e} {corner.vdd:g})"


def ramp_start_deck(corner, band, fine, name):
    """Supply ramp up to HANDOVER at a coarse step limit, keeping every node at the end.

    The bias and the gate line move on tens of nanoseconds here and the clock is
    not yet judged, so the step is left to the truncation error.
    """
    lines = [f"* dco start: 1 us supply ramp up to {HANDOVER * 1e6:g} us, band {band} fine {fine}"] + dut(
        corner, ramp_supply(corner), "vdda", static_codes(band, fine))
    lines += [
        ".options method=trap klu rshunt=1e12",
        f".tran {COARSE_STEP:.3e} {HANDOVER:.6e} {HANDOVER - 4 * COARSE_STEP:.6e} {COARSE_STEP:.3e}",
        ".control",
        "run",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def initial_conditions(data):
    """.ic cards that hold every node at its value in the last point of a run."""
    cards = []
    for vector, values in data.items():
        match = re.fullmatch(r"v\((.+)\)", vector)
        if not match:
            continue
        value = float(values[-1])
        if not np.isfinite(value):
            raise StartError(f"{vector} is not finite at the end of the ramp's first part")
        cards.append(f".ic v({match.group(1)})={value:.9g}")
    if len(cards) < 10:
        raise StartError(f"the ramp's first part kept {len(cards)} node voltages")
    return cards


def ramp_deck(corner, band, fine, name, state, step=STEP):
    """From HANDOVER on, with state (the .ic cards of the first part); the run ends AFTER_OPEN past the bypass.

    The deck's time starts at HANDOVER.
    """
    lines = [f"* dco start: 1 us supply ramp from {HANDOVER * 1e6:g} us, band {band} fine {fine}"] + dut(
        corner, ramp_supply(corner, HANDOVER), "vdda", static_codes(band, fine)) + state
    lines += [
        ".options method=trap klu rshunt=1e12",
        f".tran {step:.4e} {RAMP_STOP - HANDOVER:.6e} 0 {step:.4e} uic",
        f".save v(clk) v({BYPASS_NET}) v(vdda)",
        ".control",
        f"stop when time > {RAMP - HANDOVER:.6e}",
        "run",
        "delete all",
        f"stop when v({BYPASS_NET}) < {0.5 * corner.vdd:g}",
        "resume",
        f"let tend = time[length(time) - 1] + {AFTER_OPEN:.6e}",
        "delete all",
        "stop when time > $&tend",
        "resume",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pd_source(corner, start=0.0):
    """pd high for PD_HIGH from PD_RISE, with EDGE edges, as seen from time start on."""
    fall = PD_RISE + PD_HIGH - start
    points = [(0.0, 0.0), (PD_RISE - start, 0.0), (PD_RISE + EDGE - start, corner.vdd),
              (fall, corner.vdd), (fall + EDGE, 0.0)]
    kept = [(time, level) for time, level in points if time > 0]
    level_at_start = corner.vdd if start >= PD_RISE + EDGE else 0.0
    return "Vpd pd_src 0 pwl(0 " + f"{level_at_start:g} " + " ".join(
        f"{time:.6e} {level:g}" for time, level in kept) + ")"


def pd_start_deck(corner, band, fine, name):
    """The clock from the operating point, then pd high, up to PD_LEAD before pd falls.

    Nothing is judged in this part, so the step is left to the truncation error.
    """
    stop = PD_RISE + PD_HIGH - PD_LEAD
    lines = [f"* dco start: pd high from {PD_RISE * 1e9:g} ns for {PD_HIGH * 1e6:g} us, band {band} fine {fine}",
             pd_source(corner)] + dut(corner, corner.vdd, "vdda", static_codes(band, fine), pd="pd_src")
    lines += [
        ".ic v(xdco.n1)=0",
        ".options method=trap klu rshunt=1e12",
        f".tran {COARSE_STEP:.3e} {stop:.6e} {stop - 4 * COARSE_STEP:.6e} {COARSE_STEP:.3e}",
        ".control",
        "run",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pd_deck(corner, band, fine, name, state, step=STEP):
    """From PD_LEAD before pd falls, with state; the run ends AFTER_OPEN past the bypass's new opening.

    The deck's time starts PD_LEAD before pd falls.
    """
    start = PD_RISE + PD_HIGH - PD_LEAD
    lines = [f"* dco start: pd falls at {PD_LEAD * 1e9:g} ns, band {band} fine {fine}",
             pd_source(corner, start)] + dut(
        corner, corner.vdd, "vdda", static_codes(band, fine), pd="pd_src") + state
    lines += [
        ".options method=trap klu rshunt=1e12",
        f".tran {step:.4e} {PD_LEAD + PD_STOP:.6e} 0 {step:.4e} uic",
        f".save v(clk) v({BYPASS_NET}) v(pd)",
        ".control",
        f"stop when time > {PD_LEAD + EDGE:.6e}",
        "run",
        "delete all",
        f"stop when v({BYPASS_NET}) < {0.5 * corner.vdd:g}",
        "resume",
        f"let tend = time[length(time) - 1] + {AFTER_OPEN:.6e}",
        "delete all",
        "stop when time > $&tend",
        "resume",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tail(stop, name, kick=True, step=STEP):
    # a noiseless ring can sit at its balance point, so the reference runs start it from n1 low
    return ([".ic v(xdco.n1)=0"] if kick else []) + [
        ".options method=trap klu rshunt=1e12",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".save v(clk)",
        ".control",
        "run",
        f"write {name}.raw v(clk)",
        ".endc",
        ".end",
    ]


# RUN
def edges_of(corner, name):
    data = read_raw(corner.folder / f"{name}.raw")
    return data, crossings(data["time"], data["v(clk)"], 0.5 * corner.vdd, "rise")


def survey(corner):
    corner.run("survey", survey_deck(corner))
    _, edges = edges_of(corner, "survey")
    frequencies = []
    for index in range(len(SURVEY_BANDS)):
        start = (REFERENCE_START + (index - 1) * SURVEY_SEGMENT + SURVEY_SETTLE) if index else 10e-9
        frequencies.append(mean_frequency(edges, start, REFERENCE_START + index * SURVEY_SEGMENT, least=4))
    return band_for(frequencies), frequencies


def opening(data, after, band):
    """First fall of the bypass gate after `after`, with the run long enough past it."""
    opens = crossings(data["time"], data[f"v({BYPASS_NET})"], 0.5 * data["vdd"], "fall")
    opens = opens[opens > after]
    if opens.size == 0:
        raise StartError(f"band {band}: the start-up bypass never opened after {after * 1e6:.3f} us")
    if data["time"][-1] < opens[0] + 0.9 * AFTER_OPEN:
        raise StartError(f"band {band}: the run ended {(data['time'][-1] - opens[0]) * 1e9:.0f} ns "
                         "after the bypass opened")
    return opens[0]


def shifted(corner, name, offset):
    data, edges = edges_of(corner, name)
    data["time"] = data["time"] + offset
    data["vdd"] = corner.vdd
    return data, edges + offset


def code_case(corner, band, fine, ramp, estimate_hz, quarter=False):
    """Final, en-step and (when asked) ramp and power-down figures of one code.

    A first reference at a step from the survey's estimate gives the period, and
    every judged run of the code then takes its own step from that period.
    """
    tag = f"b{band}f{fine}"
    first = checked_step(code_step(estimate_hz), quarter)
    corner.run(f"period_{tag}", reference_deck(corner, band, fine, f"period_{tag}", first))
    _, edges = edges_of(corner, f"period_{tag}")
    step = checked_step(code_step(mean_frequency(edges, REFERENCE_START, REFERENCE_STOP)), quarter)
    corner.run(f"reference_{tag}", reference_deck(corner, band, fine, f"reference_{tag}", step))
    _, edges = edges_of(corner, f"reference_{tag}")
    final = mean_frequency(edges, REFERENCE_START, REFERENCE_STOP)
    corner.run(f"en_{tag}", en_deck(corner, band, fine, f"en_{tag}", final, step))
    _, edges = edges_of(corner, f"en_{tag}")
    result = {"band": band, "fine": fine, "final_hz": final, "step_s": step,
              "en_s": settle_time(edges, final, EN_AT + EDGE / 2)}
    windows = {"en": (edges, EN_AT + EDGE / 2)}
    if ramp:
        corner.run(f"ramp_start_{tag}", ramp_start_deck(corner, band, fine, f"ramp_start_{tag}"))
        state = initial_conditions(read_raw(corner.folder / f"ramp_start_{tag}.raw"))
        corner.run(f"ramp_{tag}", ramp_deck(corner, band, fine, f"ramp_{tag}", state, step))
        data, edges = shifted(corner, f"ramp_{tag}", HANDOVER)
        result["bypass_open_s"] = opening(data, RAMP, band)
        result["ramp_s"] = settle_time(edges, final, RAMP)
        windows["ramp"] = (edges, RAMP)

        corner.run(f"pd_start_{tag}", pd_start_deck(corner, band, fine, f"pd_start_{tag}"))
        state = initial_conditions(read_raw(corner.folder / f"pd_start_{tag}.raw"))
        corner.run(f"pd_{tag}", pd_deck(corner, band, fine, f"pd_{tag}", state, step))
        fall = PD_RISE + PD_HIGH
        data, edges = shifted(corner, f"pd_{tag}", fall - PD_LEAD)
        result["pd_open_s"] = opening(data, fall, band) - fall
        result["pd_s"] = settle_time(edges, final, fall + EDGE / 2)
        windows["pd"] = (edges, fall + EDGE / 2)
    write_windows(corner.folder / f"windows_{tag}.txt", windows)
    return result


def write_windows(path, windows):
    """Each judged window's end and frequency, for comparing two runs of the bench."""
    lines = ["# run end_s frequency_hz"]
    for run_name, (edges, after) in windows.items():
        frequency = SPAN / (edges[SPAN:] - edges[:-SPAN])
        ends = edges[SPAN:]
        lines += [f"{run_name} {end:.12e} {hertz:.9e}" for end, hertz in zip(ends, frequency) if end > after]
    path.write_text("\n".join(lines) + "\n")


def estimates(frequencies, codes):
    """A frequency at least as high as each code's, from the survey at fine 16."""
    by_band = dict(zip(SURVEY_BANDS, frequencies))
    result = []
    for band, fine in codes:
        below = max(b for b in SURVEY_BANDS if b <= band)
        above = min((b for b in SURVEY_BANDS if b >= band), default=SURVEY_BANDS[-1])
        # fine 31 lies above fine 16 of its band, by less than a tenth
        result.append(1.1 * max(by_band[below], by_band[above]))
    return result


def run(corner, all_ramps=False, workers=3, quarter=False):
    band, frequencies = survey(corner)
    codes = [(0, 0), (band, SURVEY_FINE), (63, 31)]
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(code_case, corner, b, f, all_ramps or (b, f) == (band, SURVEY_FINE), estimate, quarter)
                for (b, f), estimate in zip(codes, estimates(frequencies, codes))]
        return [job.result() for job in jobs]


def figures(results):
    """Worst settling over the codes run, after en's edge, and after the ramp's end or pd's fall."""
    out = {"dco_start_en_ns": max(result["en_s"] for result in results) * 1e9}
    ramps = [result["ramp_s"] for result in results if "ramp_s" in result]
    cycles = [result["pd_s"] for result in results if "pd_s" in result]
    if not ramps or not cycles:
        raise StartError("no ramp or power-down case ran")
    out["dco_start_supply_ramp_us"] = max(ramps) * 1e6
    out["dco_start_power_down_us"] = max(cycles) * 1e6
    out["dco_start_ramp_us"] = max(out["dco_start_supply_ramp_us"], out["dco_start_power_down_us"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--all-ramps", action="store_true",
                        default=bool(os.environ.get("TAIMEN_START_ALL_RAMPS")),
                        help="ramp band 0 and band 63 too, not only the code near 1.2 GHz")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("TAIMEN_START_WORKERS", "3")),
                        help="simulations at once")
    parser.add_argument("--quarter-step", action="store_true",
                        help="run every judged deck at a quarter of its step, 2 ps at least, to check the step")
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args)
        results = run(corner, args.all_ramps, workers(max(1, args.workers)), args.quarter_step)
        out = figures(results)
    except (StartError, RunError, WaveformError) as error:
        print(f"dco_start: {error}", file=sys.stderr)
        return 1
    print("schematic with estimated wire loads; final frequency from a run that starts at the operating point")
    for result in results:
        line = (f"band {result['band']} fine {result['fine']}: final {result['final_hz'] / 1e9:.5f} GHz, "
                f"step {result['step_s'] * 1e12:.3f} ps, en {result['en_s'] * 1e9:.1f} ns")
        if "ramp_s" in result:
            line += (f", ramp {result['ramp_s'] * 1e6:.3f} us after its end, bypass open "
                     f"{result['bypass_open_s'] * 1e6:.3f} us")
        if "pd_s" in result:
            line += (f", power-down {result['pd_s'] * 1e6:.3f} us after pd falls, bypass open "
                     f"{result['pd_open_s'] * 1e6:.3f} us after it")
        print(f"# {line}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    print(f"start_cpu_s = {corner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
