"""Noise bench: seeded DCO and reference noise through the quantised model after trim, and the integrated jitter."""

import argparse
import importlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen import fit, jitter
from taimen.fit import BenchError
from taimen.spice_run import workers
from taimen.model_bench import (MODEL, TRACK, Model, dac_spread, describe_die, die_args,
                                preset_args, pulled_in, trimmed_state)
from taimen.waveform import WaveformError

RATIO = 12
BAND = (10e3, 50e6)
# One period of the band's lower end, 100 us, with a reference up to 1% fast
RECORD_CYCLES = 10100
RECORD_PERIODS = 1
SETTLE_NS = 2000.0            # after the last saturated reading
PULL_IN_NS = 1500.0
COLD_STOP_NS = 17000.0
NOISE_MARGIN = 1.05           # more periods in a noise file than the run can use

# Lock states: FRACTIONS lock codes evenly spaced over one fine code, each set
# by its own reference frequency, on every draw. Draw d takes the DAC errors
# of die DIES[d], and DCO source k the noise seed SEED + 100 d + k.
FRACTIONS = 10
DIES = (1, 2)
SEED = 20240
REFERENCE_SEED = 99           # added to the draw's base seed

# Reference profile: a 100 MHz crystal oscillator, phase noise in dBc/Hz
REFERENCE_PROFILE = ((1e3, -120.0), (10e3, -140.0), (100e3, -150.0), (1e6, -155.0),
                     (50e6, -155.0))


# NOISE FILES
def dco_deviations(offsets, psd, carrier_hz, run_ns, seed):
    count = int(run_ns * 1e-9 * carrier_hz * NOISE_MARGIN) + 1000
    return jitter.period_noise(offsets, psd, carrier_hz, count, seed)


def reference_deviations(run_ns, seed):
    """Edge time deviations in s of the reference, from its phase-noise profile."""
    offsets = np.array([point[0] for point in REFERENCE_PROFILE])
    phase_psd = 2 * 10 ** (np.array([point[1] for point in REFERENCE_PROFILE]) / 10)
    # phase S_phi(f) in rad2/Hz is frequency noise f^2 S_phi(f)
    frequency_psd = offsets ** 2 * phase_psd
    rate = 1e8
    count = int(run_ns * 1e-9 * rate) + 100
    periods = jitter.period_noise(offsets, frequency_psd, rate, count, seed)
    return np.cumsum(periods)


def psd_table(corner, carrier_hz, folder, given=None, codes=None):
    """The DCO's frequency-noise table at this corner and codes, from taimen.dco_noise unless one is given."""
    path = folder / "dco_noise_psd.txt"
    if given is not None:
        path.write_text(Path(given).read_text())
    else:
        try:
            source = importlib.import_module("taimen.dco_noise")
            runs = importlib.import_module("taimen.spice_run")
        except ImportError as error:
            raise BenchError("taimen.dco_noise, which gives the DCO's noise table, is not there") from error
        coarse, fine128 = codes
        noise_corner = runs.Corner(folder, corner.header, corner.netlist, corner.vdd, corner.temp,
                                   corner.name)
        try:
            result = source.estimate(noise_corner, source.Codes(coarse, fine128 // 128,
                                                                (fine128 % 128) // 16), workers=2)
        except (source.NoiseError, runs.RunError) as error:
            raise BenchError(f"DCO noise estimate: {error}") from error
        source.write_table(path, result, corner.name)
        corner.cpu_seconds += noise_corner.cpu_seconds
        corner.run_seconds["dco_noise"] = noise_corner.cpu_seconds
    carrier, offsets, sources = jitter.read_psd_table(path)
    if abs(carrier / carrier_hz - 1) > 0.02:
        raise BenchError(f"the noise table is for {carrier / 1e9:.4f} GHz, the run is at "
                         f"{carrier_hz / 1e9:.4f} GHz")
    return carrier, offsets, sources


# RUNS
def record_jitter(run_trace, cycles=RECORD_CYCLES, periods=RECORD_PERIODS):
    """Integrated jitter in s of the fb edges over the given cycles after the loop settles."""
    start = pulled_in(run_trace)
    if np.any(run_trace["state"][start:] != TRACK) or np.any(run_trace["sat"][start:]):
        raise BenchError("the loop left track or saturated after it pulled in")
    first = int(np.searchsorted(run_trace["ref_ns"], run_trace["ref_ns"][start] + SETTLE_NS))
    window = slice(first, first + cycles)
    if first + cycles > run_trace["ref_ns"].size:
        raise BenchError(f"the run holds {run_trace['ref_ns'].size - first} settled cycles, "
                         f"not {cycles}")
    return jitter.integrated_jitter(run_trace["fb_ns"][window] * 1e-9, *BAND, periods), window


def lock_fraction(run_trace, window):
    """Fractional part of the filter's mean fine code over the record."""
    return float(np.mean(run_trace["fine128"][window]) / 128.0 % 1.0)


def worst_case(values):
    """Key and value of the largest jitter; a case with no figure (nan) wins."""
    if not values:
        raise BenchError("no lock state gave a jitter figure")
    for key, value in values.items():
        if not np.isfinite(value):
            return key, value
    key = max(values, key=values.get)
    return key, values[key]


def lock_states(table, coarse, fine128, count=FRACTIONS):
    """Reference offset and preset fine code of count lock states over one fine code.

    State k runs the reference at the table's frequency (k + 0.5)/count of a
    code above N times 100 MHz, over N, and starts from the trimmed code
    fine128 moved by the same part of a code. The trimmed code locks at
    N times 100 MHz on its own die, whose DAC errors move the table's codes
    by less than a code, so every state has its reference fast and a preset
    within a code of its lock.
    """
    rows = np.arange(fit.TABLE_ROWS)
    start = float(np.interp(RATIO * 1e8, table, rows))
    states = []
    for index in range(count):
        step = (index + 0.5) / count
        code = fine128 + int(round(step * 128))
        if not 0 <= code <= 31 * 128 + 127:
            raise BenchError(f"lock code {code / 128:.3f} leaves band {coarse}")
        target = float(np.interp(start + step, rows, table))
        states.append((target / (RATIO * 1e8) - 1, code))
    return states


def check_reference(run_trace, window, deviations):
    """The model must have moved its reference edges by the noise file."""
    edges = run_trace["ref_ns"][window] * 1e-9
    error, _ = jitter.time_error(edges)
    expected = np.std(deviations[:edges.size] - np.mean(deviations[:edges.size]))
    if not 0.5 * expected < np.std(error) < 2.0 * expected + 1e-15:
        raise BenchError("the model's reference edges do not carry the +ref_noise file "
                         f"({np.std(error) * 1e15:.0f} fs rms against {expected * 1e15:.0f} fs)")


def run_bench(corner, model_path=MODEL, psd_path=None, log=print):
    corner_fit = fit.fit_corner(corner, stored=False)
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    model = Model(folder, corner_fit.plusargs(folder), model_path)
    carrier_hz = RATIO * 1e8
    spread = dac_spread(corner.process, corner.temp)
    dies = {die: die_args(folder, die, spread) for die in DIES}
    for die in DIES:
        log(describe_die(die, spread))

    # trimmed state of each die from a cold start, noiseless
    coarse, fine128, khat = corner_fit.preset(RATIO)
    trimmed = {}
    with ThreadPoolExecutor(workers(2)) as pool:
        jobs = {die: pool.submit(model.run, f"noise_cold_d{die}", COLD_STOP_NS,
                                 **preset_args(RATIO, coarse, fine128, khat, valid=0), **dies[die])
                for die in DIES}
        for die, job in jobs.items():
            trimmed[die] = trimmed_state(job.result()[0])
            band, code, gain = trimmed[die]
            log(f"die {die} trimmed at N = {RATIO}: band {band}, fine {code / 128:.4f}, "
                f"K-hat {gain:.3f}")
    carrier, offsets, sources = psd_table(corner, carrier_hz, folder, psd_path,
                                          trimmed[DIES[0]][:2])
    log("block runs, CPU s: " + ", ".join(f"{name} {seconds:.0f}"
                                          for name, seconds in corner.run_seconds.items()))

    # noise files of each draw, one a source with its own seed, and their sums
    run_ns = PULL_IN_NS + SETTLE_NS + (RECORD_CYCLES + 200) * 10.0
    names = list(sources)
    draws = {}
    for draw, die in enumerate(DIES):
        base = SEED + 100 * draw
        periods = {name: dco_deviations(offsets, sources[name], carrier, run_ns, base + index)
                   for index, name in enumerate(names)}
        reference = reference_deviations(run_ns, base + REFERENCE_SEED)
        draws[die] = (periods, reference)
        jitter.write_noise(folder / f"d{die}.dco_noise", sum(periods.values()))
        jitter.write_noise(folder / f"d{die}.ref_noise", reference)

    # every lock state with every source, on each draw
    states = {die: lock_states(corner_fit.table, *trimmed[die][:2]) for die in DIES}
    results, fractions = {}, {}
    with ThreadPoolExecutor(workers(2)) as pool:
        jobs = {}
        for die in DIES:
            band, _, gain = trimmed[die]
            for index, (offset, code) in enumerate(states[die]):
                jobs[(die, index)] = pool.submit(
                    model.run, f"noise_d{die}_f{index}", run_ns,
                    **preset_args(RATIO, band, code, gain, mode=2), freq_step=f"{offset:.9e}",
                    freq_step_ns=0, dco_noise=f"d{die}.dco_noise", ref_noise=f"d{die}.ref_noise",
                    **dies[die])
        for key, job in jobs.items():
            run_trace, _ = job.result()
            value, window = record_jitter(run_trace)
            check_reference(run_trace, window, draws[key[0]][1])
            results[key] = value
            fractions[key] = lock_fraction(run_trace, window)
    for die in DIES:
        log(f"die {die}, jitter (ps) at lock fraction: " + ", ".join(
            f"{fractions[(die, index)]:.3f} {results[(die, index)] * 1e12:.2f}"
            for index in range(FRACTIONS)))
    (worst_die, worst_index), worst = worst_case(results)
    values = np.array(list(results.values()))

    # breakdown at the worst state: each source alone, the reference alone, none
    band, _, gain = trimmed[worst_die]
    offset, code = states[worst_die][worst_index]
    periods, reference = draws[worst_die]
    cases = {f"dco_{name}": (periods[name], None) for name in names}
    cases["reference"] = (None, reference)
    cases["none"] = (None, None)
    breakdown = {}
    with ThreadPoolExecutor(workers(2)) as pool:
        jobs = {}
        for case, (dco, ref) in cases.items():
            extra = dict(dies[worst_die])
            if dco is not None:
                jitter.write_noise(folder / f"worst_{case}.dco_noise", dco)
                extra["dco_noise"] = f"worst_{case}.dco_noise"
            if ref is not None:
                extra["ref_noise"] = f"d{worst_die}.ref_noise"
            jobs[case] = pool.submit(model.run, f"noise_worst_{case}", run_ns,
                                     **preset_args(RATIO, band, code, gain, mode=2),
                                     freq_step=f"{offset:.9e}", freq_step_ns=0, **extra)
        for case, job in jobs.items():
            run_trace, _ = job.result()
            value, window = record_jitter(run_trace)
            if cases[case][1] is not None:
                check_reference(run_trace, window, cases[case][1])
            breakdown[case] = value

    figures = {"jitter_ps": worst * 1e12}
    for name in names:
        figures[f"jitter_dco_{name}_ps"] = breakdown[f"dco_{name}"] * 1e12
    figures["jitter_reference_ps"] = breakdown["reference"] * 1e12
    figures["quantisation_floor_ps"] = breakdown["none"] * 1e12
    figures["worst_lock_fraction"] = round(fractions[(worst_die, worst_index)], 4)
    figures["worst_die"] = worst_die
    figures["jitter_least_ps"] = float(np.min(values)) * 1e12
    figures["jitter_median_ps"] = float(np.median(values)) * 1e12
    figures["lock_states"] = len(results)
    figures["block_cpu_s"] = round(corner.cpu_seconds, 1)
    figures["model_cpu_s"] = round(model.cpu_seconds, 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--header", help="model header outside signoff")
    parser.add_argument("--netlist", help="cell netlist outside signoff")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--corner")
    parser.add_argument("--model", default=str(MODEL), help="model image")
    parser.add_argument("--psd", help="DCO noise table to use in place of taimen.dco_noise")
    args = parser.parse_args(argv)
    try:
        corner = fit.Corner(args.folder, args.header, args.netlist, args.vdd, args.temp, args.corner)
        figures = run_bench(corner, Path(args.model), args.psd)
    except (BenchError, WaveformError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print("from the behavioural model with seeded noise and the DAC's mismatch, an estimate: "
          f"jitter_ps is the worst of {FRACTIONS} lock fractions on each of {len(DIES)} draws, "
          "jitter_least_ps and jitter_median_ps their spread, and the breakdown by source "
          "(each source alone) is taken at the worst; quantisation_floor_ps is the noiseless "
          "run's TDC and code quantisation there, which is deterministic and not random jitter")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {corner.cpu_seconds + figures['model_cpu_s']:.1f}")
    return 0
