"""Model bench: block runs and fit at the corner, then start-up and loop scenarios in the behavioural model."""

import argparse
import math
import os
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen import fit, trace
from taimen.fit import BenchError
from taimen.spice_run import workers
from taimen.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "taimen_model.vvp"
LIMITS = ROOT / "signoff" / "taimen.limits.toml"

RATIOS = (8, 12)
RESET_NS = 20.0
PHASES = 16
COUNT_OFFSETS = (-2, -1, 1, 2)
WORKERS = 2

# sequencer states (doc/notes/model.md)
ACQUIRE, TRACK = 5, 9

# A lock-time run ends as soon as its lock window is complete, and only a run
# that never locks goes on to these stops
PRESET_STOP = 4000.0
FALLBACK_STOP = 17000.0

DIRECT_CYCLES = 200
REFLOSS_RATIO = 12
REFLOSS_AT_NS = 3000.0
REFLOSS_NS = 5000.0
RELOCK_STOP = 17000.0               # after the reference returns

# 2000 locked cycles in all at each ratio: at each of 20 fractional positions,
# the 100 cycles that follow the lock window, on each die of DAC_SEEDS
LOCK_ERR_POSITIONS = 20
LOCK_ERR_CYCLES = 100
LOCK_ERR_STOP = 5000.0

# DAC MISMATCH
# Spread of each fine unit cell's step, and mean and spread of each sub-LSB
# cell's step (1/8, 1/4 and 1/2 of a unit), in units of the mean unit of its
# die, at each process corner and temperature. From `make dac-mismatch`
# (taimen/dac_mismatch.py) on the dco_core of commit 8d796ae with the kit's
# mismatch models: bias and core at band 1, fine 0, each cell turned on alone,
# its step the change of the header diode's current, 60 dies (seeds 1 to 60)
# at each condition. A run takes the condition of its own process corner
# nearest its temperature.
DAC_SPREADS = {
    ("tt", 27.0): (0.04409, (0.1077, 0.2206, 0.4615), (0.002263, 0.005053, 0.01329)),
    ("ss", -40.0): (0.05731, (0.1108, 0.226, 0.4681), (0.002973, 0.006626, 0.01718)),
    ("ss", 125.0): (0.03476, (0.1033, 0.2127, 0.451), (0.001751, 0.003839, 0.01054)),
    ("ff", -40.0): (0.05243, (0.1124, 0.2286, 0.4716), (0.002792, 0.006195, 0.01597)),
}
DAC_SEEDS = (1, 2, 3, 4)

# Each point fits two modulation periods and 2 us at least. The quantised loop
# scatters a one-period fit by up to 0.25 dB about a long run's figure, two
# periods by 0.06 dB at 0.7 MHz and 0.26 dB at 2.2 MHz.
PM_DEPTH_STEPS = 3.0
PM_PULL_IN_NS = 1200.0      # at most; the reference is placed, so the TDC reads inside at once
PM_SETTLE_NS = 500.0
PM_WINDOW_NS = 2000.0
PM_PERIODS = 2
PM_MARGIN_NS = 20.0         # of the run past the window
PM_FREQUENCIES = (0.45e6, 0.7e6, 1.0e6, 1.4e6, 1.8e6, 2.2e6, 2.7e6, 3.4e6)
KHAT_FACTORS = (0.9, 1.1)
KHAT_FREQUENCIES = (0.7e6, 1.0e6, 1.8e6, 2.2e6, 2.7e6)
TRIMMED_CYCLES = 20         # of track at the end of the cold start, for its codes


class ModelError(BenchError):
    pass


# MODEL RUNS
class Model:
    """Runs of taimen_model in the corner's folder with the fitted parameters."""

    def __init__(self, folder, fixed_args, model=MODEL):
        self.folder = Path(folder)
        self.fixed = list(fixed_args)
        self.model = Path(model)
        if not self.model.is_file():
            raise ModelError(f"missing {self.model}: run make first")
        self.cpu_seconds = 0.0
        self.runs = 0
        self.lock = threading.Lock()

    def run(self, name, stop_ns, **scenario):
        trace_path = self.folder / f"{name}.trace"
        events_path = self.folder / f"{name}.events"
        for path in (trace_path, events_path):
            path.unlink(missing_ok=True)
        arguments = (["vvp", "-n", str(self.model)] + self.fixed
                     + [f"+{key}={value}" for key, value in scenario.items()]
                     + [f"+reset_ns={RESET_NS:g}", f"+stop_ns={stop_ns:.3f}",
                        f"+trace={trace_path.name}", f"+events={events_path.name}"])
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            output.write(" ".join(arguments) + "\n")
            output.flush()
            process = subprocess.Popen(arguments, cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu_seconds += usage.ru_utime + usage.ru_stime
            self.runs += 1
        text = log.read_text(errors="replace")
        if code != 0 or "FATAL" in text or "ERROR" in text or "error:" in text.lower():
            raise ModelError(f"model run {name} failed, see {log}")
        return trace.read_trace(trace_path), trace.read_events(events_path)


def preset_args(ratio, coarse, fine128, khat, mode=0, valid=1):
    khat256 = round(khat * 256)
    if not 0 <= coarse <= 63 or not 0 <= fine128 <= 4095 or not 1 <= khat256 <= 65535:
        raise BenchError(f"preset band {coarse}, fine {fine128 / 128:.3f}, K-hat {khat:.3f} "
                         "does not fit the preset registers")
    return {"ratio": ratio, "mode": mode, "preset_valid": valid, "preset_coarse": coarse,
            "preset_fine128": fine128, "preset_khat256": khat256}


def lock_us(model, name, stop, start_ns=RESET_NS, after_ns=None, **scenario):
    """Lock time in us, inf if none.

    The model ends the run when its lock window is complete, or at stop,
    which counts from after_ns when it is given.
    """
    run_trace, events = model.run(name, stop + (after_ns or 0.0), lock_stop_cycles=0,
                                  lock_after_ns=f"{after_ns or 0.0:g}", **scenario)
    try:
        return trace.lock_time_ns(run_trace, start_ns, after_ns) * 1e-3, run_trace, events
    except trace.NoLock:
        return math.inf, run_trace, events


def dac_spread(process, temp):
    """Unit spread, sub-LSB means and sub-LSB spreads measured nearest this corner and temperature."""
    measured = [key for key in DAC_SPREADS if key[0] == process]
    if not measured:
        raise BenchError(f"no DAC mismatch figures for process corner {process}")
    return DAC_SPREADS[min(measured, key=lambda key: abs(key[1] - temp))]


def dac_errors(seed, spread):
    """Errors of the 31 unit cells and the 3 sub-LSB cells of one die, in nominal fine units."""
    unit_sigma, sub_mean, sub_sigma = spread
    generator = np.random.default_rng(seed)
    units = unit_sigma * generator.standard_normal(31)
    nominal = np.array([0.125, 0.25, 0.5])
    subs = np.array(sub_mean) - nominal + np.array(sub_sigma) * generator.standard_normal(3)
    return units, subs


def write_dac_errors(path, units, subs):
    lines = ["# DAC cell errors in nominal fine units"]
    lines += [f"unit {index} {value:.5f}" for index, value in enumerate(units)]
    lines += [f"sub {index} {value:.5f}" for index, value in enumerate(subs)]
    Path(path).write_text("\n".join(lines) + "\n")


def die_args(folder, seed, spread):
    """The plusarg of one die's DAC errors, written into the run folder."""
    name = f"dac_seed{seed}.txt"
    write_dac_errors(Path(folder) / name, *dac_errors(seed, spread))
    return {"dac_errors": name}


def describe_die(seed, spread):
    units, subs = dac_errors(seed, spread)
    return (f"die {seed}: unit errors {np.min(units):+.3f} to {np.max(units):+.3f}, sub errors "
            + " ".join(f"{value:+.4f}" for value in subs)
            + f", {np.count_nonzero(carries(units, subs) < 0)} of 31 carries backwards")


def carries(units, subs):
    """Step from fine c with sub 7 to fine c + 1 with sub 0, c = 0 to 30, in nominal units."""
    return 1.0 + np.asarray(units) - (0.875 + float(np.sum(subs)))


# SCENARIOS
class Scenarios:
    def __init__(self, model, corner_fit, pool):
        self.model = model
        self.fit = corner_fit
        self.pool = pool
        self.presets = {ratio: corner_fit.preset(ratio) for ratio in RATIOS}
        self.stored = {ratio: corner_fit.preset(ratio, stored=True) for ratio in RATIOS}

    def counts_offset(self, ratio, counts):
        """The same-corner preset moved by counts of the check's window."""
        coarse, fine128, khat = self.presets[ratio]
        window = math.ceil(384 / ratio)
        target = ratio * 1e8 * (1 + counts / (ratio * window))
        x = float(np.interp(target, self.fit.table, np.arange(fit.TABLE_ROWS)))
        fine = x - 16 * coarse
        if not 0 <= fine <= 31.99:
            raise BenchError(f"a preset {counts} counts off leaves band {coarse}")
        return coarse, int(round(fine * 128)), khat

    def preset_locks(self):
        jobs = {}
        for ratio in RATIOS:
            coarse, fine128, khat = self.presets[ratio]
            for phase in range(PHASES):
                args = preset_args(ratio, coarse, fine128, khat)
                jobs[("phase", ratio, phase)] = self.pool.submit(
                    lock_us, self.model, f"preset_n{ratio}_p{phase}", PRESET_STOP,
                    start_phase16=phase, **args)
            for counts in COUNT_OFFSETS:
                args = preset_args(ratio, *self.counts_offset(ratio, counts))
                jobs[("offset", ratio, counts)] = self.pool.submit(
                    lock_us, self.model, f"preset_n{ratio}_c{counts:+d}", PRESET_STOP, **args)
        return {key: job.result()[0] for key, job in jobs.items()}

    def fallbacks(self, kinds):
        jobs = {}
        for ratio in RATIOS:
            coarse, fine128, khat = self.presets[ratio]
            args = {"cold": preset_args(ratio, coarse, fine128, khat, valid=0),
                    "corrupt": preset_args(ratio, corrupt(coarse), fine128, khat),
                    "stale": preset_args(ratio, *self.stored[ratio])}
            for kind in kinds:
                jobs[(kind, ratio)] = self.pool.submit(lock_us, self.model, f"{kind}_n{ratio}",
                                                       FALLBACK_STOP, **args[kind])
        return {key: job.result() for key, job in jobs.items()}

    def direct(self, ratio, stored=True):
        """Saturated readings after mode 2 closes on the 27 C preset, or on this temperature's.

        The reference is placed after align so that fb lands at mid-TDC as
        the loop closes, as the loop bench places it, so the count comes from
        the preset's frequency error alone.
        """
        coarse, fine128, khat = (self.stored if stored else self.presets)[ratio]
        stop = RESET_NS + (DIRECT_CYCLES + 40) * 10.0
        name = f"direct_n{ratio}" if stored else f"direct_same_n{ratio}"
        run_trace, _ = self.model.run(name, stop, place_ref_ps=f"{self.fit.tdc_middle() * 1e12:.3f}",
                                      **preset_args(ratio, coarse, fine128, khat, mode=2))
        return direct_saturation(run_trace)

    def refloss(self):
        coarse, fine128, khat = self.presets[REFLOSS_RATIO]
        back = REFLOSS_AT_NS + REFLOSS_NS
        args = preset_args(REFLOSS_RATIO, coarse, fine128, khat)
        relock, run_trace, events = lock_us(
            self.model, "refloss", RELOCK_STOP, start_ns=back, after_ns=back,
            ref_stop_ns=REFLOSS_AT_NS, ref_stop_len_ns=REFLOSS_NS, **args)
        # lock before the stop, so the flag comes from a locked loop
        trace.lock_cycle(run_trace["e"][run_trace["ref_ns"] < REFLOSS_AT_NS])
        flag = trace.flag_delay_ns(run_trace, events, REFLOSS_AT_NS) * 1e-3
        return flag, relock

    def lock_error(self, ratio, seed=None):
        """Largest abs(e) over 100 locked cycles at each of 20 fractional fine-code positions.

        The reference frequency moves the lock code to each position, and the
        preset follows it, so each run starts as a same-corner preset. seed
        draws the DAC errors of one die; the positions and presets are the
        nominal DAC's, which moves every position of a die by the same part
        of a code, so the 20 still spread over one code.
        """
        die = {} if seed is None else die_args(self.model.folder, seed, self.fit.dac_spread)
        tag = "" if seed is None else f"_d{seed}"
        coarse, fine128, khat = self.presets[ratio]
        whole = math.floor(16 * coarse + fine128 / 128)
        jobs = []
        for position in range(LOCK_ERR_POSITIONS):
            x = whole + (position + 0.5) / LOCK_ERR_POSITIONS
            target = float(np.interp(x, np.arange(fit.TABLE_ROWS), self.fit.table))
            step = target / (ratio * 1e8) - 1
            args = preset_args(ratio, coarse, int(round((x - 16 * coarse) * 128)), khat)
            jobs.append(self.pool.submit(self.held_error, f"lock_err_n{ratio}{tag}_x{position}",
                                         freq_step=f"{step:.9e}", freq_step_ns=0, **args, **die))
        return [job.result() for job in jobs]

    def held_error(self, name, **scenario):
        """Largest abs(e) over the LOCK_ERR_CYCLES after the lock window, inf with no lock.

        The model ends the run LOCK_ERR_CYCLES after the lock window.
        """
        run_trace, _ = self.model.run(name, LOCK_ERR_STOP, lock_stop_cycles=LOCK_ERR_CYCLES,
                                      **scenario)
        valid = np.isfinite(run_trace["fb_ns"])
        try:
            start = trace.lock_cycle(run_trace["e"], valid=valid) + trace.LOCK_HOLD
            return trace.largest_error(run_trace, start, LOCK_ERR_CYCLES)
        except trace.TraceError:
            return math.inf

    def response(self, ratio, coarse, fine128, khat, frequencies=PM_FREQUENCIES, tag=""):
        """Runs of reference phase modulation at each frequency, mode 2; gains() reads them."""
        depth = PM_DEPTH_STEPS * self.fit.tdc_step() * 1e12
        jobs = []
        for frequency in frequencies:
            window = pm_window_ns(frequency)
            stop = PM_PULL_IN_NS + PM_SETTLE_NS + window
            args = preset_args(ratio, coarse, fine128, khat, mode=2)
            # the model ends the run once the window after the pull-in is complete
            jobs.append(self.pool.submit(self.model.run, f"pm_n{ratio}{tag}_{frequency / 1e3:.0f}k",
                                         stop, pm_amp_ps=f"{depth:.3f}",
                                         pm_freq_hz=f"{frequency:.1f}",
                                         place_ref_ps=f"{self.fit.tdc_middle() * 1e12:.3f}",
                                         pull_stop_ns=f"{PM_SETTLE_NS + window + PM_MARGIN_NS:g}",
                                         **args))
        return jobs


def pm_window_ns(frequency):
    return max(PM_WINDOW_NS, PM_PERIODS * 1e9 / frequency)


def gains(jobs, frequencies):
    """Gain in dB of the fb phase to the reference phase at each frequency of a sweep."""
    return np.array([pm_gain_db(job.result()[0], frequency)
                     for job, frequency in zip(jobs, frequencies)])


def corrupt(coarse):
    """The band with its bit 4 flipped, 16 bands away."""
    return coarse ^ 0x10


def direct_saturation(run_trace):
    """Saturated readings in the first 200 cycles from the close in mode 2."""
    close = trace.first_cycle_in(run_trace, {ACQUIRE, TRACK})
    return trace.saturated_cycles(run_trace, close, DIRECT_CYCLES)


def pulled_in(run_trace):
    """First cycle after the close from which the TDC reads unsaturated for 100 cycles."""
    close = trace.first_cycle_in(run_trace, {TRACK})
    return trace.lock_cycle(run_trace["sat"], close, tolerance=0)


def pm_gain_db(run_trace, frequency):
    """Gain of the response after the loop settles; the loop must track unsaturated throughout."""
    start = pulled_in(run_trace)
    if np.any(run_trace["state"][start:] != TRACK) or np.any(run_trace["sat"][start:]):
        raise BenchError(f"the loop left track or saturated under {frequency / 1e6:g} MHz "
                         "phase modulation")
    first_ns = run_trace["ref_ns"][start] + PM_SETTLE_NS
    if run_trace["ref_ns"][-1] < first_ns + pm_window_ns(frequency) - 10.0:
        raise BenchError(f"the run under {frequency / 1e6:g} MHz phase modulation ends before "
                         "its window does")
    gain = trace.phase_transfer(run_trace, frequency, first_ns)
    return 20 * math.log10(abs(gain))


def trimmed_state(run_trace):
    """Band, fine code and K-hat that the loop holds in track at the end of a fallback run."""
    track = np.nonzero(run_trace["state"] == TRACK)[0]
    if track.size < TRIMMED_CYCLES or track[-1] != run_trace["state"].size - 1:
        raise BenchError("the fallback run does not end in track")
    last = track[-TRIMMED_CYCLES:]
    if np.ptp(run_trace["coarse"][last]) or np.ptp(run_trace["khat256"][last]):
        raise BenchError(f"band or K-hat moved in the last {TRIMMED_CYCLES} cycles of track")
    return (int(run_trace["coarse"][last[-1]]), int(round(np.mean(run_trace["fine128"][last]))),
            run_trace["khat256"][last[-1]] / 256.0)


# BENCH
def worst(values):
    """The largest value; no lock (inf) or no value (nan) anywhere wins."""
    values = list(values)
    for value in values:
        if math.isnan(value):
            return value
    return math.inf if any(math.isinf(value) for value in values) else max(values)


def failing_as_nan(log, name, compute, *args, pair=False):
    """compute(*args), or nan where the design gives no figure; a model run that fails still stops the bench."""
    try:
        return compute(*args)
    except ModelError:
        raise
    except (BenchError, WaveformError) as error:
        log(f"{name}: no figure, {error}")
        return (math.nan, math.nan) if pair else math.nan


def run_bench(corner, model_path=MODEL, log=print):
    stale_only = at_temperature_end(corner)
    corner_fit = fit.fit_corner(corner)
    corner_fit.dac_spread = dac_spread(corner.process, corner.temp)
    report_fit(corner, corner_fit, log)
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    if stale_only:
        log(f"{corner.temp:g} C is a temperature end of corner {corner.name}, where the rows judge "
            "the stale presets alone, so the bench runs their scenarios alone")
    figures = run_scenarios(corner_fit, folder, model_path, log, stale_only)
    figures["block_cpu_s"] = round(corner.cpu_seconds, 1)
    return figures


def at_temperature_end(corner, limits=LIMITS):
    """True when the run's temperature is not its corner's own in the locked corner list."""
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners of {limits}: {error}") from error
    for entry in corners:
        if entry.get("name") == corner.name:
            return abs(float(entry["temp"]) - corner.temp) > 0.5
    return False


def run_scenarios(corner_fit, folder, model_path=MODEL, log=print, stale_only=False):
    """Every scenario, or with stale_only the stale ones alone, at this corner's fit."""
    model = Model(folder, corner_fit.plusargs(folder), model_path)
    figures = {}
    with ThreadPoolExecutor(workers(WORKERS)) as pool:
        scenarios = Scenarios(model, corner_fit, pool)
        for ratio in RATIOS:
            for kind, presets in (("preset", scenarios.presets), ("stored 27 C preset", scenarios.stored)):
                coarse, fine128, khat = presets[ratio]
                log(f"{kind} at N = {ratio}: band {coarse}, fine {fine128 / 128:.4f}, K-hat {khat:.3f}")

        # STALE PRESETS
        kinds = ("stale",) if stale_only else ("cold", "corrupt", "stale")
        fallbacks = scenarios.fallbacks(kinds)
        direct = {(ratio, stored): pool.submit(failing_as_nan, log, f"direct close at N = {ratio}",
                                               scenarios.direct, ratio, stored)
                  for ratio in RATIOS for stored in (True, False)}
        for kind in kinds:
            figures[f"{kind}_lock_us"] = worst(fallbacks[(kind, ratio)][0] for ratio in RATIOS)
            log(f"{kind} lock: " + ", ".join(f"N = {ratio} {fallbacks[(kind, ratio)][0]:.3f} us"
                                            for ratio in RATIOS))
        # the row's figure is the least count; its companion from a preset of
        # this temperature is the largest
        for stored, name, pick in ((True, "direct_sat_cycles", min),
                                   (False, "direct_sat_same_temp_cycles", max)):
            counts = [direct[(ratio, stored)].result() for ratio in RATIOS]
            figures[name] = math.nan if any(map(math.isnan, counts)) else pick(counts)
            log(f"direct close on the {'27 C' if stored else f'{corner_fit.temp:g} C'} preset "
                "with the reference placed, saturated cycles in 200: "
                + ", ".join(f"N = {ratio} {count}" for ratio, count in zip(RATIOS, counts)))
        if stale_only:
            return finish(figures, model)

        # PRESET START
        locks = scenarios.preset_locks()
        figures["preset_lock_us"] = worst(value for key, value in locks.items() if key[0] == "phase")
        for ratio in RATIOS:
            phases = [locks[("phase", ratio, phase)] for phase in range(PHASES)]
            log(f"preset lock at N = {ratio} over 16 phases: "
                + " ".join(f"{value:.3f}" for value in phases) + " us")
            log(f"preset lock at N = {ratio}, preset off by "
                + ", ".join(f"{counts:+d} counts {locks[('offset', ratio, counts)]:.3f} us"
                            for counts in COUNT_OFFSETS))
        for counts in COUNT_OFFSETS:
            figures[f"preset_lock_{counts_name(counts)}_us"] = worst(
                locks[("offset", ratio, counts)] for ratio in RATIOS)

        # REFERENCE LOSS
        flag, relock = failing_as_nan(log, "reference loss", scenarios.refloss, pair=True)
        figures["refloss_flag_us"] = flag
        figures["refloss_relock_us"] = relock

        # LOOP RESPONSE
        for ratio in RATIOS:
            figures[f"bw_n{ratio}_mhz"] = figures[f"peak_n{ratio}_db"] = math.nan
            lock_time, cold_trace, _ = fallbacks[("cold", ratio)]
            trimmed = failing_as_nan(log, f"trimmed state at N = {ratio}", trimmed_state, cold_trace)
            if not isinstance(trimmed, tuple):
                continue
            coarse, fine128, khat = trimmed
            log(f"trimmed at N = {ratio}: band {coarse}, fine {fine128 / 128:.4f}, K-hat {khat:.3f} "
                f"(preset K-hat {scenarios.presets[ratio][2]:.3f})")
            sweeps = {1.0: scenarios.response(ratio, coarse, fine128, khat)}
            for factor in KHAT_FACTORS:
                sweeps[factor] = scenarios.response(ratio, coarse, fine128, khat * factor,
                                                    KHAT_FREQUENCIES, f"_k{round(factor * 100)}")
            for factor, jobs in sweeps.items():
                frequencies = PM_FREQUENCIES if factor == 1.0 else KHAT_FREQUENCIES
                name = f"n{ratio}" if factor == 1.0 else f"n{ratio}_khat{round(factor * 100)}"
                response = failing_as_nan(log, f"response {name}", gains, jobs, frequencies)
                if not isinstance(response, np.ndarray):
                    figures[f"bw_{name}_mhz"] = figures[f"peak_{name}_db"] = math.nan
                    continue
                log(f"response at N = {ratio}, K-hat x {factor:g}: " + ", ".join(
                    f"{frequency / 1e6:g} MHz {gain:+.2f} dB"
                    for frequency, gain in zip(frequencies, response)))
                figures[f"bw_{name}_mhz"] = failing_as_nan(
                    log, f"bandwidth {name}", trace.bandwidth_hz, frequencies, response) / 1e6
                figures[f"peak_{name}_db"] = trace.peaking_db(frequencies, response)

        # LOCK ERROR
        # with the DAC's mismatch on each die of DAC_SEEDS, the worst die
        dies = {}
        for seed in DAC_SEEDS:
            log(describe_die(seed, corner_fit.dac_spread))
            dies[seed] = {ratio: scenarios.lock_error(ratio, seed) for ratio in RATIOS}
        figures["lock_err_steps"] = worst(max(values) for errors in dies.values()
                                          for values in errors.values())
        for seed, errors in dies.items():
            for ratio, values in errors.items():
                log(f"largest abs(e) on die {seed} at N = {ratio} over {LOCK_ERR_POSITIONS} "
                    "fine-code positions: " + " ".join(str(value) for value in values))
    return finish(figures, model)


def finish(figures, model):
    figures["model_cpu_s"] = round(model.cpu_seconds, 1)
    figures["model_runs"] = model.runs
    return figures


def counts_name(counts):
    return f"{'plus' if counts > 0 else 'minus'}{abs(counts)}"


def report_fit(corner, corner_fit, log):
    log("block runs, CPU s: " + ", ".join(f"{name} {seconds:.0f}"
                                          for name, seconds in corner.run_seconds.items()))
    table = corner_fit.table
    log(f"DCO table at {corner_fit.temp:g} C: {table[0] / 1e9:.4f} to {table[-1] / 1e9:.4f} GHz")
    log("TDC thresholds (ps): " + " ".join(f"{value * 1e12:.1f}" for value in corner_fit.thresholds)
        + f", each within 1 ps, up to {corner_fit.tdc_residual * 1e12:.1f} ps off their straight line")
    log(f"DAC lag: " + ", ".join(f"{tau * 1e12:.0f} ps" for tau in corner_fit.dac_taus))
    log(f"divider k {corner_fit.divider_k}, delay {corner_fit.divider_delay * 1e12:.1f} ps; "
        f"retimer delay {corner_fit.retimer_delay * 1e12:.1f} ps")
    log(f"limits: divider {corner_fit.divider_max / 1e9:.3f} GHz, counter "
        f"{corner_fit.counter_max / 1e9:.3f} GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--header", help="model header outside signoff")
    parser.add_argument("--netlist", help="cell netlist outside signoff")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--corner")
    parser.add_argument("--model", default=str(MODEL), help="model image")
    args = parser.parse_args(argv)
    try:
        corner = fit.Corner(args.folder, args.header, args.netlist, args.vdd, args.temp, args.corner,
                            klu=True)
        figures = run_bench(corner, Path(args.model))
    except (BenchError, WaveformError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("from the behavioural model, fitted to this corner's block runs: "
          + ", ".join(name for name in figures if not name.endswith(("cpu_s", "runs"))))
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            # signoff reads inf and nan as no value, so the row fails
            print(f"{name} = {value}")
        elif isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")
    print(f"bench_cpu_s = {corner.cpu_seconds + figures['model_cpu_s']:.1f}")
    return 0
