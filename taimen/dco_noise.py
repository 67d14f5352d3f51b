"""DCO frequency noise by source, from the ring's impulse sensitivity and .noise at its bias points.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from taimen.spice_run import Corner, RunError, derived_cell, instances, ports_of, subckt_block
from taimen.spice_run import workers as run_workers
from taimen.spice_run import wrap_lines as wrap
from taimen.waveform import WaveformError, crossings, read_raw

BOLTZMANN = 1.380649e-23

# KICKS
# Each phase gets a kick of +q and one of -q, four periods apart; their mean
# cancels the ring's even-order response, which at 0.5 fC moved the ISF's mean
# by a fifth.
KICK_NODES = ("n1", "n2", "n3", "vring")
KICK_CHARGE = {"n1": 0.25e-15, "n2": 0.25e-15, "n3": 0.25e-15, "vring": 1e-15}
KICK_PHASES = 24
KICK_SPACING = 4                # whole periods between kicks
KICK_WIDTH = 10e-12             # base of the triangle
SETTLE = 30e-9                  # ring, vring and the clock restorer from the operating point
STEPS_PER_PERIOD = 100
SHIFT_EDGES = 2                 # edges averaged for the shift left by each kick

# BIAS POINTS
PHASES = 32
RING_DEVICES = {"xmp1": "n1", "xmn1": "n1", "xmp2": "n2", "xmn2": "n2", "xmp3": "n3", "xmn3": "n3"}
NOISE_START = 1e3
NOISE_STOP = 1e10
NOISE_PER_DECADE = 10

# SOURCES
# Device paths of the bias chain's .noise, first match wins. The ring devices
# come from the cyclostationary analysis instead, and their DC noise is dropped.
GROUPS = [
    ("ring_dc", r"^xdco\.xm(p|n|tp|tn)[123]\b"),
    ("header", r"^xdco\.xm(h|bp)\b"),
    ("bank", r"^xdco\.(xm(base|bc|c\d|cc\d|con\d|f\[|fc\[|fon\[|s\d|sc\[|son\[)|xrbank)"),
    ("filter", r"^xdco\.xrfilt"),
    ("mirror", r"^xdco\.(xm(ref|copy|nb|by[np])|xrd\d|xrcas)"),
    ("bias", r"^xbias\."),
    ("other", r"."),
]
SOURCES = ("ring_thermal", "ring_flicker", "header", "bank", "mirror", "filter", "bias", "other")
TABLE_START = 1e3
TABLE_STOP = 1e8
TABLE_PER_DECADE = 10

# JITTER
JITTER_BAND = (10e3, 50e6)
LOOP_HZ = 2e6

CLOCK_LOAD = ["Cw_clk clk 0 10f", "Cdivider clk 0 3.2f", "Cedge_counter clk 0 7.4f",
              "Cretimer clk 0 3f", "Coutput_buffer clk 0 6f"]


class NoiseError(RuntimeError):
    pass


# IMPULSE SENSITIVITY
def kick_schedule(first, period, phases=KICK_PHASES, spacing=KICK_SPACING):
    """Kick centres and signs: a +q and a -q kick at each of phases steps through the cycle."""
    index = np.arange(2 * phases)
    times = first + index * spacing * period + (index // 2) * period / phases
    signs = np.where(index % 2 == 0, 1.0, -1.0)
    return times, signs


def pair_average(phases, sensitivity):
    """Mean of each +q, -q pair, at the first kick's phase."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size % 2 or phases.size != sensitivity.size:
        raise NoiseError("kicks must come in pairs")
    return phases[0::2], 0.5 * (sensitivity[0::2] + sensitivity[1::2])


def isf_from_edges(reference, kicked, kicks, charges, settle_edges=SHIFT_EDGES):
    """Phase (0 to 1 after a rising edge) and sensitivity in rad/C of each kick.

    reference and kicked are the rising-edge times of the run without and with
    the kicks. The shift that kick j leaves is read on the last settle_edges
    edges before kick j + 1, less the shift before kick j. A positive charge
    that makes later edges early is a positive sensitivity.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kicks.shape)
    if reference.size < 8 or kicked.size < 8 or kicks.size < 4:
        raise NoiseError(f"too few edges or kicks ({reference.size}, {kicked.size}, {kicks.size})")
    if np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise NoiseError("a kick charge is zero or not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edge or kick times are not rising")
    before = reference[reference < kicks[0]]
    if before.size < 4:
        raise NoiseError("fewer than four edges before the first kick")
    period = float(np.mean(np.diff(before[-4:])))

    # match each reference edge to the kicked edge nearest its running shift
    shifts = np.empty(reference.size)
    shift = 0.0
    for index, edge in enumerate(reference):
        nearest = kicked[np.argmin(np.abs(kicked - (edge + shift)))]
        shift = nearest - edge
        if abs(shift - (shifts[index - 1] if index else 0.0)) > 0.25 * period:
            raise NoiseError(f"an edge moved by {shift / period:.2f} periods, so the kick is too large "
                             "or the kicked run lost an edge")
        shifts[index] = shift
    bounds = list(kicks) + [reference[-1] + 1e-15]
    settled = [shifts[(reference < bounds[0])][-settle_edges:].mean()]
    spread = 0.0
    for index in range(kicks.size):
        inside = (reference > kicks[index]) & (reference < bounds[index + 1])
        if np.count_nonzero(inside) < settle_edges + 1:
            raise NoiseError(f"kick {index} leaves fewer than {settle_edges + 1} edges before the next")
        last = shifts[inside][-settle_edges:]
        settled.append(last.mean())
        spread = max(spread, float(np.ptp(last)))
    steps = np.diff(settled)
    phases = []
    for time in kicks:
        earlier = reference[reference <= time]
        if earlier.size == 0:
            raise NoiseError("a kick comes before the first edge")
        phases.append(((time - earlier[-1]) / period) % 1.0)
    sensitivity = -2.0 * np.pi * steps / (period * charges)
    return np.array(phases), sensitivity, period, spread


def on_grid(phases, values, points=PHASES):
    """Periodic linear interpolation of samples taken at phases (0 to 1) onto points equal steps."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 4:
        raise NoiseError("need four sampled phases at least, each with a value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("a phase or value is not finite")
    order = np.argsort(phases)
    x = phases[order]
    y = values[order]
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


# PHASE NOISE
def cyclo_frequency_noise(sensitivity, thermal, flicker):
    """One-sided frequency noise in Hz^2/Hz of a cyclostationary current into one node.

    sensitivity holds the ISF in rad/C at PHASES equal steps, thermal the
    device's white current noise in A^2/Hz at each phase, and flicker its
    1/f part in A^2/Hz at each phase (rows) and offset (columns). White noise
    folds in with the mean of (h^2 S) over the cycle; the 1/f part reaches
    the offset through the mean of h times its noise modulation.
    """
    h = np.asarray(sensitivity, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if thermal.shape != h.shape or flicker.shape[0] != h.size:
        raise NoiseError("sensitivity, thermal and flicker must share the phase grid")
    if np.any(thermal < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    white = np.mean(h ** 2 * thermal)
    upconverted = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white + upconverted) / (4 * np.pi ** 2)


def stationary_frequency_noise(sensitivity, density, density_at_carrier):
    """One-sided frequency noise in Hz^2/Hz of a stationary current into one node.

    density is the current's A^2/Hz at each offset. Near DC the ISF's mean
    carries it; its other harmonics fold in the density near the carrier.
    """
    h = np.asarray(sensitivity, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or density_at_carrier < 0:
        raise NoiseError("a noise density is negative")
    mean = np.mean(h)
    return (mean ** 2 * density + (np.mean(h ** 2) - mean ** 2) * density_at_carrier) / (4 * np.pi ** 2)


def phase_noise_dbc(offsets, frequency_noise):
    """L(f) in dBc/Hz from one-sided frequency noise, small-angle."""
    offsets = np.asarray(offsets, dtype=float)
    frequency_noise = np.asarray(frequency_noise, dtype=float)
    if np.any(offsets <= 0) or np.any(frequency_noise <= 0):
        raise NoiseError("offsets and densities must be positive for dBc/Hz")
    return 10 * np.log10(frequency_noise / (2 * offsets ** 2))


def jitter_rms(offsets, frequency_noise, carrier, band=JITTER_BAND, loop_hz=LOOP_HZ, points=2000):
    """RMS jitter in s over band after a first-order high-pass at loop_hz, the ideal loop's."""
    offsets = np.asarray(offsets, dtype=float)
    frequency_noise = np.asarray(frequency_noise, dtype=float)
    if offsets.size < 2 or offsets.shape != frequency_noise.shape:
        raise NoiseError("need a density at two offsets at least")
    if np.any(np.diff(offsets) <= 0) or np.any(offsets <= 0) or np.any(frequency_noise <= 0):
        raise NoiseError("offsets must rise and densities be positive")
    if band[0] < offsets[0] * (1 - 1e-9) or band[1] > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"the table spans {offsets[0]:g} to {offsets[-1]:g} Hz, short of the band {band}")
    grid = np.geomspace(band[0], band[1], points)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(frequency_noise)))
    phase = density / (grid ** 2 + loop_hz ** 2)
    variance = np.trapezoid(phase, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


# NOISE VECTORS
def device_spectra(vectors):
    """{device path: (total, flicker)} from the vectors of an ngspice noise1 plot (sqrnoise)."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if name.endswith(("1overf", ".id", "_thermal")) or re.search(r"[._](id|ig[dsb]|r[dsgb]|rb\w+|rg|thermal)$", name):
            continue
        if not any(other.startswith(name + ".") or other.startswith(name + "_") for other in names):
            continue
        path = re.sub(r"^onoise[._][a-z]\.", "", name)
        path = re.sub(r"\.m?sky130_fd_pr__\w+$", "", path)
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf"))
        if flicker is None:
            flicker = np.zeros_like(vectors[name])
        totals[path] = (np.asarray(vectors[name]), np.asarray(flicker))
    if not totals:
        raise NoiseError("the noise plot holds no device contributions")
    return totals


def group_of(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


# DECKS
@dataclass
class Codes:
    band: int
    fine: int
    sub: int = 0

    def __post_init__(self):
        if not (0 <= self.band <= 63 and 0 <= self.fine <= 31 and 0 <= self.sub <= 7):
            raise NoiseError(f"codes out of range: band {self.band}, fine {self.fine}, sub {self.sub}")

    def level(self, port):
        match = re.fullmatch(r"(coarse|fine_th|fine_sub)\[(\d+)\]", port)
        if not match:
            return None
        bit = int(match.group(2))
        if match.group(1) == "coarse":
            return self.band >> bit & 1
        if match.group(1) == "fine_th":
            return int(bit < self.fine)
        return self.sub >> bit & 1

    @property
    def units(self):
        return 16 * self.band + self.fine + self.sub / 8


def probe_cells(corner, extra=KICK_NODES):
    """beta_bias and dco_core as in the netlist, the core with its ring nets brought out."""
    text = corner.cell_text()
    header, _ = subckt_block(text, "dco_core")
    ports = ports_of(header)
    cells = derived_cell(text, "dco_core", "dco_core_probe", extra)
    return ports, cells


def dut(ports, codes, extra, cell="dco_core_probe", bias="beta_bias"):
    """The bias and the core with static codes, each code pin through 1 kOhm."""
    nets = {"vdd": "vdda", "vss": "0", "pd": "pd", "iref": "iref", "en": "en", "clk": "clk"}
    lines = ["Vdda vdda 0 {vdd} ac 1", "Vhigh high 0 {vdd}", "Rpd pd 0 1k", "Ren en high 1k",
             f"Xbias vdda 0 pd iref {bias}", "Cw_iref iref 0 10f"]
    nodes = []
    for port in ports:
        level = codes.level(port)
        if level is None:
            if port not in nets:
                raise NoiseError(f"dco_core has a port {port} that the bench does not know")
            nodes.append(nets[port])
            continue
        net = re.sub(r"\W", "_", port).strip("_")
        nodes.append(net)
        lines.append(f"R{net} {net} {'high' if level else '0'} 1k")
    words = ["Xdco"] + nodes + list(extra) + [cell]
    lines += wrap(words)
    return lines + CLOCK_LOAD


def kick_source(node, times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {2 * charge / KICK_WIDTH:.6e}",
                   f"{time + KICK_WIDTH / 2:.6e} 0"]
    return wrap([f"Ikick_{node} 0 {node} pwl("] + points + [")"])


def transient_deck(corner, ports, cells, codes, stop, period, kicks=None, kicked=None, name="run",
                   steps=STEPS_PER_PERIOD):
    """Bias and core from the operating point; kicks into one node, or none for the reference."""
    step = period / steps
    lines = [f"* dco noise: {name}", f".include {corner.header}", f".include {corner.netlist}", cells]
    lines += dut(ports, codes, KICK_NODES)
    if kicks is not None:
        times, signs = kicks
        for node in KICK_NODES:
            lines += kick_source(node, times, signs * (KICK_CHARGE[node] if node == kicked else 0.0))
    saved = ["v(clk)"] + [f"v({node})" for node in KICK_NODES]
    lines += [
        ".ic v(n1)=0",
        ".options method=trap reltol=1e-4 rshunt=1e12",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".save " + " ".join(saved),
        ".control",
        "run",
        f"write {name}.raw " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_noise_deck(corner, devices, bias_points):
    """Each ring device alone at each bias point of the cycle, its drain current summed to out.

    bias_points[m] maps every net that a ring device touches to its voltage at
    phase m/PHASES. Each device's drain current reaches out through its own
    current-controlled source, so each device's noise in the plot is its own.
    """
    lines = ["* dco noise: ring devices at the cycle's bias points", f".include {corner.header}"]
    chain = "0"
    source = None
    for phase, voltages in enumerate(bias_points):
        for net, volts in sorted(voltages.items()):
            lines.append(f"Vb{phase}_{net} p{phase}_{net} 0 {volts:.6f}" + (" ac 1" if source is None else ""))
            source = source or f"Vb{phase}_{net}"
        for index, (name, (nodes, model, params)) in enumerate(devices):
            drain, gate, body_source, bulk = (f"p{phase}_{net}" for net in nodes[:4])
            lines.append(f"Vs{phase}_{index} {drain} d{phase}_{index} 0")
            lines.append(f"xr{phase}d{index} d{phase}_{index} {gate} {body_source} {bulk} {model} {params}")
            lines.append(f"H{phase}_{index} o{phase}_{index} {chain} Vs{phase}_{index} 1")
            chain = f"o{phase}_{index}"
    lines += [
        ".options sparse",
        ".control",
        "set sqrnoise",
        f"noise v({chain}) {source} dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot noise1",
        "write ring_noise.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def with_resistor_probes(lines):
    """Each kit poly resistor gets a zero current source (with an AC value) across it.

    A 0 V source in series, the first way tried, left the operating point
    singular once the core had a dozen poly resistors.
    """
    out = []
    for line in lines:
        words = line.split()
        out.append(line)
        if words and words[0][0] in "xX" and re.search(r"sky130_fd_pr__res_\w*_po", line):
            name = re.sub(r"\W", "_", words[0].lower())
            out.append(f"Inz_{name} {words[1]} {words[2]} dc 0 ac 1")
    return out


def resistors_of(text, cell, prefix):
    """[(probe source path, instance path, model, parameters)] of the kit poly resistors of a cell."""
    found = []
    for name, (nodes, model, params) in instances(subckt_block(text, cell)[1]).items():
        if re.search(r"res_\w*_po", model):
            probe = "inz_" + re.sub(r"\W", "_", name)
            found.append((f"i.{prefix}.{probe}", f"{prefix}.{name}", model, params))
    return found


def bias_noise_deck(corner, ports, codes, vring):
    """The bias chain at its operating point with vring held, the current into vring as out."""
    text = corner.cell_text()
    bias = derived_cell(text, "beta_bias", "beta_bias_noise", edit=with_resistor_probes)
    core = derived_cell(text, "dco_core", "dco_core_noise", ("vring",), edit=with_resistor_probes)
    resistors = resistors_of(text, "beta_bias", "xbias") + resistors_of(text, "dco_core", "xdco")
    lines = ["* dco noise: bias chain at the operating point", f".include {corner.header}", bias, core]
    lines += dut(ports, codes, ("vring",), cell="dco_core_noise", bias="beta_bias_noise")
    lines += [f"Vhold vring 0 {vring:.6f}", "Hout out 0 Vhold 1"]
    # each resistor's value at the corner, from a copy with 10 mV across it
    for index, (_, _, model, params) in enumerate(resistors):
        lines += [f"Vr{index} r{index} 0 10m", f"Xr{index} r{index} 0 0 {model} {params}"]
    control = [".options sparse", ".control", "set sqrnoise", "op"]
    control += [f"print i(Vr{index})" for index in range(len(resistors))]
    control += [f"noise v(out) Vdda dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                "setplot noise1", "write bias_noise.raw"]
    for index, (probe, _, _, _) in enumerate(resistors):
        # each noise run adds a density plot and an integrated one
        control += [f"noise v(out) {probe} dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                    f"setplot noise{2 * index + 3}", f"write bias_gain{index}.raw"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n", resistors


# RUN
@dataclass
class Result:
    carrier: float
    codes: Codes
    offsets: np.ndarray
    sources: dict
    isf: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.sources.values())


def clock_edges(corner, name):
    data = read_raw(corner.folder / f"{name}.raw")
    return data, crossings(data["time"], data["v(clk)"], 0.5 * corner.vdd, "rise")


def measure_isf(corner, ports, cells, codes, pool):
    """Reference and kicked runs; returns ISFs on the phase grid, the period and bias points."""
    corner.run("noise_period", transient_deck(corner, ports, cells, codes, SETTLE + 15e-9, 1 / 2.5e9,
                                              name="noise_period", steps=40))
    _, edges = clock_edges(corner, "noise_period")
    edges = edges[edges > SETTLE - 5e-9]
    if edges.size < 6:
        raise NoiseError(f"the DCO gave {edges.size} edges after settling at band {codes.band} fine {codes.fine}")
    period = float(np.mean(np.diff(edges)))
    kicks = kick_schedule(SETTLE + 0.3 * period, period)
    times, signs = kicks
    stop = times[-1] + (KICK_SPACING + 1) * period
    names = ["noise_reference"] + [f"noise_kick_{node}" for node in KICK_NODES]
    jobs = [pool.submit(corner.run, name, transient_deck(corner, ports, cells, codes, stop, period, kicks,
                                                         None if index == 0 else KICK_NODES[index - 1], name))
            for index, name in enumerate(names)]
    for job in jobs:
        job.result()
    reference, ref_edges = clock_edges(corner, "noise_reference")
    isf, notes = {}, []
    for node in KICK_NODES:
        _, edges = clock_edges(corner, f"noise_kick_{node}")
        phases, values, _, spread = isf_from_edges(ref_edges, edges, times, signs * KICK_CHARGE[node])
        isf[node] = on_grid(*pair_average(phases, values))
        notes.append(f"ISF {node}: mean {np.mean(isf[node]):.4g} rad/C, rms {np.sqrt(np.mean(isf[node] ** 2)):.4g} "
                     f"rad/C, settled within {spread * 1e15:.1f} fs")

    # bias points over one cycle, after the last edge before the first kick
    start = ref_edges[ref_edges < times[0]][-1]
    times = start + np.arange(PHASES) / PHASES * period
    points = []
    for time in times:
        points.append({node: float(np.interp(time, reference["time"], reference[f"v({node})"]))
                       for node in KICK_NODES})
    window = (reference["time"] >= start) & (reference["time"] <= start + period)
    vring = float(np.trapezoid(reference["v(vring)"][window], reference["time"][window])
                  / (reference["time"][window][-1] - reference["time"][window][0]))
    return isf, period, points, vring, notes


def ring_sources(corner, isf, points, carrier):
    """ring_thermal and ring_flicker in Hz^2/Hz at the noise sweep's frequencies."""
    _, body = subckt_block(corner.cell_text(), "dco_core")
    found = instances(body)
    devices = []
    for name, node in RING_DEVICES.items():
        if name not in found:
            raise NoiseError(f"dco_core has no ring device {name}")
        nodes, model, params = found[name]
        if nodes[0].lower() != node:
            raise NoiseError(f"{name} drains into {nodes[0]}, not {node}")
        devices.append((name, (nodes, model, params)))
    bias_points = []
    for point in points:
        voltages = {}
        for _, (nodes, _, _) in devices:
            for net in nodes[:4]:
                key = net.lower()
                if key in point:
                    voltages[key] = point[key]
                elif key == "vss":
                    voltages[key] = 0.0
                elif key == "vdd":
                    voltages[key] = corner.vdd
                else:
                    raise NoiseError(f"a ring device touches {net}, whose voltage the run does not hold")
        bias_points.append(voltages)
    corner.run("ring_noise", ring_noise_deck(corner, [(n, ([x.lower() for x in d[0]], d[1], d[2]))
                                                      for n, d in devices], bias_points))
    data = read_raw(corner.folder / "ring_noise.raw")
    spectra = device_spectra(data)
    frequency = data["frequency"]
    thermal_total = np.zeros_like(frequency)
    flicker_total = np.zeros_like(frequency)
    for index, (name, _) in enumerate(devices):
        thermal_at_carrier = []
        flicker = []
        for phase in range(PHASES):
            path = f"xr{phase}d{index}"
            if path not in spectra:
                raise NoiseError(f"the ring noise plot lacks {path}")
            total, one_over_f = spectra[path]
            white = np.clip(total - one_over_f, 0, None)
            thermal_at_carrier.append(np.exp(np.interp(np.log(carrier), np.log(frequency), np.log(white + 1e-60))))
            flicker.append(one_over_f)
        h = isf[RING_DEVICES[name]]
        thermal_total += cyclo_frequency_noise(h, np.array(thermal_at_carrier), np.zeros((PHASES, 1)))[0]
        flicker_total += cyclo_frequency_noise(h, np.zeros(PHASES), np.array(flicker))
    return frequency, {"ring_thermal": thermal_total, "ring_flicker": flicker_total}


def resistor_values(log, count):
    values = re.findall(r"i\(vr(\d+)\)\s*=\s*(\S+)", log, re.I)
    found = {int(index): float(value) for index, value in values}
    if sorted(found) != list(range(count)):
        raise NoiseError(f"read {len(found)} of {count} resistor currents from the log")
    return [abs(0.01 / found[index]) for index in range(count)]


def bias_sources(corner, ports, codes, vring, isf_vring, carrier):
    deck, resistors = bias_noise_deck(corner, ports, codes, vring)
    log, _ = corner.run("bias_noise", deck)
    data = read_raw(corner.folder / "bias_noise.raw")
    frequency = data["frequency"]
    spectra = device_spectra(data)
    densities = {}
    for path, (total, _) in spectra.items():
        if any(path.startswith(resistor + ".") for _, resistor, _, _ in resistors):
            continue                    # the heads; the whole resistor is added below
        group = group_of(path)
        densities[group] = densities.get(group, 0) + total
    # The kit's poly resistor bodies are voltage-dependent, so ngspice takes them as
    # noiseless sources; each one's 4kT/R comes through its own transfer to out.
    values = resistor_values(log, len(resistors))
    four_kt = 4 * BOLTZMANN * (corner.temp + 273.15)
    for index, ((_, path, _, _), value) in enumerate(zip(resistors, values)):
        gain = read_raw(corner.folder / f"bias_gain{index}.raw")
        transfer = gain_from(data["onoise_spectrum"], gain["inoise_spectrum"])
        group = group_of(path)
        densities[group] = densities.get(group, 0) + four_kt / value * transfer
    result = {}
    for group, density in densities.items():
        if group == "ring_dc":
            continue
        at_carrier = float(np.exp(np.interp(np.log(carrier), np.log(frequency), np.log(density + 1e-60))))
        result[group] = stationary_frequency_noise(isf_vring, density, at_carrier)
    return frequency, result, dict(zip((path for _, path, _, _ in resistors), values))


def gain_from(output, input_referred):
    output = np.asarray(output)
    input_referred = np.asarray(input_referred)
    if np.any(input_referred <= 0):
        raise NoiseError("a resistor's input-referred noise is not positive")
    return output / input_referred


def estimate(corner, codes, workers=3):
    ports, cells = probe_cells(corner)
    with ThreadPoolExecutor(run_workers(workers)) as pool:
        isf, period, points, vring, notes = measure_isf(corner, ports, cells, codes, pool)
        carrier = 1.0 / period
        ring = pool.submit(ring_sources, corner, isf, points, carrier)
        bias = pool.submit(bias_sources, corner, ports, codes, vring, isf["vring"], carrier)
        frequency, ring_part = ring.result()
        frequency_bias, bias_part, resistors = bias.result()
    if not np.allclose(frequency, frequency_bias):
        raise NoiseError("the two noise sweeps used different frequencies")
    offsets = np.geomspace(TABLE_START, TABLE_STOP,
                           int(round(math.log10(TABLE_STOP / TABLE_START) * TABLE_PER_DECADE)) + 1)
    sources = {}
    for name in SOURCES:
        density = ring_part.get(name, bias_part.get(name))
        if density is None:
            density = np.zeros_like(frequency)
        sources[name] = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density + 1e-60)))
    notes.append(f"vring {vring:.4f} V; resistors " + ", ".join(f"{path} {value / 1e3:.1f} kOhm"
                                                                 for path, value in resistors.items()))
    notes.append(f"gain into vring from its ISF mean: {np.mean(isf['vring']) / (2 * np.pi) / 1e12:.4g} MHz/uA")
    return Result(carrier, codes, offsets, sources, isf, notes)


# TABLE
def write_table(path, result, corner_name=""):
    lines = [
        "# DCO frequency noise by source, an estimate from the ISF and .noise (no periodic noise analysis)",
        f"# corner {corner_name}, band {result.codes.band}, fine {result.codes.fine}, sub {result.codes.sub}",
        f"# carrier_hz {result.carrier:.6e}",
        "# columns: offset in Hz, then each source's one-sided frequency noise in Hz^2/Hz",
        "offset_hz " + " ".join(SOURCES),
    ]
    for index, offset in enumerate(result.offsets):
        lines.append(f"{offset:.6e} " + " ".join(f"{result.sources[name][index]:.6e}" for name in SOURCES))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(carrier in Hz, offsets in Hz, {source: Hz^2/Hz}) from a table that write_table made."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    carrier = None
    header = None
    rows = []
    for line in text.splitlines():
        if line.startswith("# carrier_hz"):
            carrier = float(line.split()[2])
        elif line.startswith("#") or not line.strip():
            continue
        elif header is None:
            header = line.split()
        else:
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError as error:
                raise NoiseError(f"{path}: unreadable row {line!r}") from error
    if carrier is None or header is None or header[0] != "offset_hz" or len(rows) < 2:
        raise NoiseError(f"{path}: no carrier, header or rows")
    data = np.array(rows)
    if data.shape[1] != len(header):
        raise NoiseError(f"{path}: {data.shape[1]} columns against {len(header)} names")
    return carrier, data[:, 0], {name: data[:, index] for index, name in enumerate(header[1:], 1)}


def offset_name(offset):
    return f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"


def summary(result, offsets=(100e3, 1e6, 10e6)):
    """L(f) at a few offsets and the jitter of each source and of their sum."""
    lines = [f"carrier_ghz = {result.carrier / 1e9:.5f}"]
    for name in list(SOURCES) + ["total"]:
        density = result.total if name == "total" else result.sources[name]
        if np.all(density < 1e-40):
            lines.append(f"# {name}: none in this design")
            continue
        safe = np.clip(density, 1e-60, None)
        level = np.interp(np.log(offsets), np.log(result.offsets), phase_noise_dbc(result.offsets, safe))
        jitter = jitter_rms(result.offsets, safe, result.carrier)
        label = "l" if name == "total" else f"l_{name}"
        for offset, value in zip(offsets, level):
            lines.append(f"{label}_{offset_name(offset)}_dbc = {value:.2f}")
        lines.append(f"jitter_{name}_ps = {jitter * 1e12:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--sub", type=int, default=0)
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--corner")
    parser.add_argument("--table", default="dco_noise_table.txt")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args)
        result = estimate(corner, Codes(args.band, args.fine, args.sub))
        write_table(corner.folder / args.table, result, corner.name)
    except (NoiseError, RunError, WaveformError) as error:
        print(f"dco_noise: {error}", file=sys.stderr)
        return 1
    print("estimate from the ISF and .noise at the cycle's bias points, not a periodic noise analysis")
    for note in result.notes:
        print(f"# {note}")
    for line in summary(result):
        print(line)
    print(f"noise_cpu_s = {corner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
