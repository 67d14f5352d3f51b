"""Logic bench: the logic RTL closed around the behavioural model on synthetic tables, and the reset test."""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen.spice_run import workers

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD_NS = 10.0
REF_HZ = 100e6
RESET_NS = 20.0
LOCK_HOLD_CYCLES = 100      # abs(e) <= 1 this long counts as lock
CLOSED_STATES = (5, 9)      # acquire, track
STATE = {"load": 0, "settle": 1, "check": 2, "align": 3, "slide": 4, "acquire": 5, "coarse": 6,
         "fine": 7, "trim": 8, "track": 9, "hop": 10, "hold": 11, "fail": 12}
SEARCH_STATES = (STATE["coarse"], STATE["fine"])
TRACE_COLUMNS = ["cycle", "ref_ns", "fb_ns", "e", "sat", "state", "locked", "ref_lost", "cal_fail",
                 "check_failed", "coarse", "fine128", "khat256"]
JOBS = 2


class BenchError(RuntimeError):
    pass


# SYNTHETIC CORNERS
# Each table is f = c (x + x0)^p over x = 16 coarse + fine, anchored so that
# G, the drift in TDC steps a cycle per fine code, is near the first loop's:
# 0.53 at tt and 1.2 GHz (N = 12), 2.9 at ff and 0.8 GHz (N = 8), 0.28 at ss
# and 1.2 GHz (N = 12).
class Corner:
    def __init__(self, name, power, offset, anchor_x, anchor_hz, step_ps, middle_ps,
                 divider_delay_ps, temp_c=27.0, scale=1.0):
        self.name = name
        self.power = power
        self.offset = offset
        self.constant = scale * anchor_hz / (anchor_x + offset) ** power
        self.step_ps = step_ps
        self.middle_ps = middle_ps
        self.divider_delay_ps = divider_delay_ps
        self.temp_c = temp_c

    def hertz(self, x):
        return self.constant * (np.asarray(x, dtype=float) + self.offset) ** self.power

    def position(self, hertz):
        return (hertz / self.constant) ** (1.0 / self.power) - self.offset

    def slope(self, x):
        return self.power * self.hertz(x) / (x + self.offset)

    def khat(self, x):
        """K_hat at N = 1, TDC steps per fine code."""
        return self.slope(x) * (REF_PERIOD_NS * 1e-9) ** 2 / (self.step_ps * 1e-12)


CORNERS = {
    "tt": dict(power=0.7, offset=155.0, anchor_x=336.0, anchor_hz=1.2e9, step_ps=26.7,
               middle_ps=280.0, divider_delay_ps=161.0),
    "ff": dict(power=1.0, offset=97.0, anchor_x=60.0, anchor_hz=0.8e9, step_ps=21.9,
               middle_ps=230.0, divider_delay_ps=127.0),
    # G = 0.28 at 1.2 GHz, N = 12
    "ss": dict(power=0.7, offset=312.0, anchor_x=400.0, anchor_hz=1.2e9, step_ps=35.2,
               middle_ps=330.0, divider_delay_ps=210.0),
}


def corner(name, **changes):
    settings = dict(CORNERS[name])
    settings.update(changes)
    return Corner(name, **settings)


def write_table(path, table, shift=0.0, temp_c=None):
    """DCO table of 1040 rows; shift moves the curve by that many units up in x."""
    rows = np.arange(1040)
    hertz = table.hertz(rows + shift)
    if not np.all(np.diff(hertz) > 0):
        raise BenchError("synthetic table does not rise")
    lines = ["# synthetic DCO table written by the logic bench",
             f"temp_c {table.temp_c if temp_c is None else temp_c:g}"]
    lines += [f"{row} {value:.3f}" for row, value in zip(rows, hertz)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_thresholds(path, table):
    lines = ["# synthetic TDC thresholds written by the logic bench"]
    lines += [f"{table.middle_ps + (tap - 7.5) * table.step_ps:.3f}" for tap in range(16)]
    Path(path).write_text("\n".join(lines) + "\n")


def preset_for(table, ratio, shift=0.0):
    """Band, fine code and K_hat that lock table (shifted) at N x 100 MHz."""
    x = table.position(ratio * REF_HZ) - shift
    band = int(math.floor((x - 8.0) / 16.0))
    fine = x - 16 * band
    return {"coarse": band, "fine": fine, "khat": table.khat(x + shift), "x": x}


# RUNS
class Scenario:
    def __init__(self, name, table, ratio, stop_ns, preset=None, mode=0, valid=1, shift=0.0,
                 temp_c=None, table_temp_c=None, **plusargs):
        self.name = name
        self.table = table
        self.ratio = ratio
        self.stop_ns = stop_ns
        self.preset = preset if preset is not None else preset_for(table, ratio, shift)
        self.mode = mode
        self.valid = valid
        self.shift = shift
        self.temp_c = table.temp_c if temp_c is None else temp_c
        self.table_temp_c = table_temp_c
        self.plusargs = plusargs


def run_scenario(model, folder, scenario):
    folder = Path(folder) / scenario.name
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "dco.txt", scenario.table, scenario.shift, scenario.table_temp_c)
    write_thresholds(folder / "tdc.txt", scenario.table)
    preset = scenario.preset
    arguments = {
        "dco_table": "dco.txt", "temp_c": scenario.temp_c, "dac_tau_ps": 1000,
        "tdc_thresholds": "tdc.txt", "divider_k": 3,
        "divider_delay_ps": scenario.table.divider_delay_ps, "retimer_delay_ps": 100,
        "divider_max_ghz": 12, "counter_max_ghz": 12,
        "ratio": scenario.ratio, "mode": scenario.mode, "preset_valid": scenario.valid,
        "preset_coarse": min(max(preset["coarse"], 0), 63),
        "preset_fine128": int(round(min(max(preset["fine"], 0.0), 31.99) * 128)),
        "preset_khat256": int(round(preset["khat"] * 256)), "reset_ns": RESET_NS,
        "stop_ns": scenario.stop_ns, "trace": "trace.txt", "events": "events.txt",
    }
    arguments.update(scenario.plusargs)
    command = ["vvp", "-n", str(model)] + [f"+{key}={value}" for key, value in arguments.items()]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    started = time.process_time()
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    output, _ = process.communicate(timeout=600)
    (folder / "run.log").write_text(output)
    if process.returncode != 0 or "FATAL" in output or "fatal" in output.lower():
        raise BenchError(f"{scenario.name}: model run failed, see {folder / 'run.log'}")
    return Result(scenario, read_trace(folder / "trace.txt"), read_events(folder / "events.txt"))


# ANALYSIS
def read_trace(path):
    """Trace columns as arrays; a missing, empty or garbled trace is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no trace: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, not {len(TRACE_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from error
    if not rows:
        raise BenchError(f"{path}: no trace lines")
    data = np.array(rows)
    trace = {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(trace["cycle"]) != 1) or np.any(np.diff(trace["ref_ns"]) <= 0):
        raise BenchError(f"{path}: cycles or reference times out of order")
    return trace


def read_events(path):
    """(time_ns, {signal: value}) for every status change."""
    events = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no event log: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 11:
            raise BenchError(f"{path}:{number}: garbled event line")
        try:
            status = {fields[i]: int(fields[i + 1]) for i in range(1, 11, 2)}
            events.append((float(fields[0]), status))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from error
    return events


def lock_time(trace, start_ns, hold=LOCK_HOLD_CYCLES, after_ns=None):
    """Time from start_ns to the first cycle after which abs(e) <= 1 holds for hold cycles
    in a closed-loop state, or None if it never does."""
    good = ((np.abs(trace["e"]) <= 1) & (trace["sat"] == 0)
            & np.isin(trace["state"], CLOSED_STATES))
    if after_ns is not None:
        good &= trace["ref_ns"] >= after_ns
    run = 0
    for index, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == hold:
            return trace["ref_ns"][index - hold + 1] - start_ns
    return None


def first_event(events, signal, value, after_ns=-1.0):
    for moment, status in events:
        if moment >= after_ns and status[signal] == value:
            return moment
    return None


class Result:
    def __init__(self, scenario, trace, events):
        self.scenario = scenario
        self.trace = trace
        self.events = events

    def states(self, after_ns=-1.0):
        return set(int(state) for state in self.trace["state"][self.trace["ref_ns"] >= after_ns])

    def lock_us(self, start_ns=RESET_NS, after_ns=None):
        value = lock_time(self.trace, start_ns, after_ns=after_ns)
        return None if value is None else value * 1e-3

    def last(self, column):
        return self.trace[column][-1]


def describe(value, unit="us"):
    return "never" if value is None else f"{value:.3f} {unit}"


# CASES
# Each case gives its scenarios and a judge that returns (passed, detail).
class Case:
    def __init__(self, name, required, scenarios, judge):
        self.name = name
        self.required = required
        self.scenarios = scenarios
        self.judge = judge


def required_cases():
    tt = corner("tt")
    cases = []

    # (1), (2) preset lock within 2 us
    for number, ratio in ((1, 8), (2, 12)):
        scenario = Scenario(f"preset_n{ratio}", tt, ratio, 4000, start_phase16=8)

        def judge(results):
            result = results[0]
            lock = result.lock_us()
            searched = bool(result.states() & set(SEARCH_STATES))
            ok = (lock is not None and lock <= 2.0 and not searched
                  and result.last("check_failed") == 0 and result.last("state") == STATE["track"])
            return ok, (f"lock {describe(lock)}, searched {searched}, "
                        f"check_failed {int(result.last('check_failed'))}")
        cases.append(Case(f"preset_lock_n{ratio}", True, [scenario], judge))

    # (3) cold start: lock by search within 15 us, trimmed K_hat within 10%
    cold = Scenario("cold_n12", tt, 12, 17000, valid=0)

    def judge_cold(results):
        result = results[0]
        lock = result.lock_us()
        table_khat = result.scenario.preset["khat"]
        trimmed = result.last("khat256") / 256.0
        error = trimmed / table_khat - 1.0
        ok = (lock is not None and lock <= 15.0 and abs(error) <= 0.10
              and STATE["trim"] in result.states() and result.last("state") == STATE["track"])
        return ok, f"lock {describe(lock)}, trimmed K_hat {trimmed:.3f} against {table_khat:.3f} ({error:+.1%})"
    cases.append(Case("cold_start", True, [cold], judge_cold))

    # (4) corrupted preset code
    good = preset_for(tt, 12)
    corrupt = dict(good, coarse=good["coarse"] ^ 0b100100)
    scenario = Scenario("corrupt_n12", tt, 12, 17000, preset=corrupt)

    def judge_corrupt(results):
        result = results[0]
        lock = result.lock_us()
        ok = (lock is not None and lock <= 15.0 and result.last("check_failed") == 1
              and result.last("state") == STATE["track"])
        return ok, f"lock {describe(lock)}, check_failed {int(result.last('check_failed'))}"
    cases.append(Case("corrupt_preset", True, [scenario], judge_corrupt))

    # (5) preset stored at 27 C on a 125 C table (7% slower)
    hot = corner("tt", temp_c=125.0, scale=0.93)
    scenario = Scenario("stale_hot_n12", hot, 12, 17000, preset=preset_for(tt, 12))
    cases.append(Case("stale_hot", True, [scenario], judge_corrupt))

    # (6) reference stopped for 5 us while locked at N = 12
    stop_ns = 3000.0
    scenario = Scenario("refloss_n12", tt, 12, stop_ns + 5000 + 17000, ref_stop_ns=stop_ns,
                        ref_stop_len_ns=5000)

    def judge_refloss(results):
        result = results[0]
        before = result.trace["ref_ns"][result.trace["ref_ns"] < stop_ns]
        last_edge = before[-1] if before.size else None
        flag = first_event(result.events, "ref_lost", 1, stop_ns)
        flag_us = None if flag is None or last_edge is None else (flag - last_edge) * 1e-3
        back = stop_ns + 5000.0
        relock = result.lock_us(start_ns=back, after_ns=back)
        locked_before = result.lock_us(after_ns=None)
        ok = (flag_us is not None and flag_us <= 1.0 and relock is not None and relock <= 15.0
              and locked_before is not None and locked_before * 1e3 + RESET_NS < stop_ns
              and result.last("state") == STATE["track"])
        return ok, (f"flag {describe(flag_us)} after the last edge, lock again "
                    f"{describe(relock)} after the reference returns")
    cases.append(Case("reference_loss", True, [scenario], judge_refloss))

    # (7) calibration that can't succeed: target above band 63 at the top code
    low = corner("tt", scale=0.5)
    top = preset_for(tt, 12)
    scenario = Scenario("cal_fail_n12", low, 12, 17000, preset=top)

    def judge_cal_fail(results):
        result = results[0]
        flag = first_event(result.events, "cal_fail", 1)
        flag_us = None if flag is None else (flag - RESET_NS) * 1e-3
        parked = result.trace["ref_ns"] >= (flag if flag is not None else math.inf)
        still = (np.all(result.trace["state"][parked] == STATE["fail"])
                 and np.unique(result.trace["fine128"][parked]).size <= 1
                 and np.unique(result.trace["coarse"][parked]).size <= 1)
        ok = flag_us is not None and flag_us <= 15.0 and bool(still) and np.any(parked)
        return ok, f"cal_fail {describe(flag_us)}, parked {bool(still)}"
    cases.append(Case("cal_fail", True, [scenario], judge_cal_fail))

    # (8) mode 2 closes on a good preset without check or slide
    scenario = Scenario("direct_n12", tt, 12, 4000, mode=2, start_phase16=8)

    def judge_direct(results):
        result = results[0]
        lock = result.lock_us()
        seen = result.states()
        ok = (lock is not None and STATE["check"] not in seen and STATE["slide"] not in seen
              and result.last("state") == STATE["track"])
        return ok, f"lock {describe(lock)}, states {sorted(seen)}"
    cases.append(Case("direct_mode", True, [scenario], judge_direct))
    return cases


def state_before(result, moment):
    """Sequencer state at the last ckr edge before moment."""
    before = result.trace["state"][result.trace["ref_ns"] < moment]
    return int(before[-1]) if before.size else None


def judge_outage(stop_ns, length_ns, expected_state, flag_from=None):
    """Reference stopped at stop_ns for length_ns: the flag within 1 us of the last edge (or of
    flag_from), no hang, lock within 15 us of the return, and the state hit as intended."""
    def judge(results):
        result = results[0]
        before = result.trace["ref_ns"][result.trace["ref_ns"] < stop_ns]
        last_edge = flag_from if flag_from is not None else (before[-1] if before.size else None)
        flag = first_event(result.events, "ref_lost", 1, last_edge if last_edge is not None else 0.0)
        flag_us = None if flag is None or last_edge is None else (flag - last_edge) * 1e-3
        back = stop_ns + length_ns
        relock = result.lock_us(start_ns=back, after_ns=back)
        state = state_before(result, stop_ns)
        ok = (state == expected_state and flag_us is not None and flag_us <= 1.0
              and relock is not None and relock <= 15.0 and result.last("state") == STATE["track"])
        return ok, (f"state {state} when stopped, flag {describe(flag_us)}, lock "
                    f"{describe(relock)} after the return")
    return judge


def judge_restart_without_search(stop_ns, length_ns, expected_state):
    """A stop mid-slide or mid-trim: the check after the return passes, no search follows."""
    def judge(results):
        result = results[0]
        back = stop_ns + length_ns
        state = state_before(result, stop_ns)
        after = result.states(back)
        searched = bool(after & set(SEARCH_STATES))
        relock = result.lock_us(start_ns=back, after_ns=back)
        ok = (state == expected_state and not searched and STATE["check"] in after
              and relock is not None and relock <= 15.0 and result.last("state") == STATE["track"])
        return ok, (f"state {state} when stopped, searched after the return {searched}, lock "
                    f"{describe(relock)} after the return")
    return judge


def judge_lock_or_cal_fail(limit_us=15.0):
    def judge(results):
        result = results[0]
        lock = result.lock_us()
        flag = first_event(result.events, "cal_fail", 1)
        flag_us = None if flag is None else (flag - RESET_NS) * 1e-3
        parked = flag is not None and result.last("state") == STATE["fail"]
        ok = (lock is not None and lock <= limit_us and result.last("state") == STATE["track"]) \
            or (flag_us is not None and flag_us <= limit_us and parked)
        return ok, f"lock {describe(lock)}, cal_fail {describe(flag_us)}"
    return judge


def judge_hop(results):
    result = results[0]
    seen = result.states()
    hop_rows = np.nonzero(result.trace["state"] == STATE["hop"])[0]
    if hop_rows.size == 0:
        return False, "no band hop"
    hop_ns = result.trace["ref_ns"][hop_rows[0]]
    searched = bool(result.states(hop_ns) & set(SEARCH_STATES))
    relock = result.lock_us(start_ns=hop_ns, after_ns=hop_ns)
    tail = np.abs(result.trace["e"][-100:]).max()
    ok = (not searched and relock is not None and relock <= 2.0 and tail <= 1
          and result.last("state") == STATE["track"] and STATE["hop"] in seen)
    return ok, f"lock {describe(relock)} after the hop, searched {searched}, last 100 cycles abs(e) <= {tail:.0f}"


def judge_long_lock(results):
    result = results[0]
    lock = result.lock_us()
    if lock is None:
        return False, "never locked"
    start = lock * 1e3 + RESET_NS
    after = result.trace["ref_ns"] >= start
    cycles = int(np.count_nonzero(after))
    worst = np.abs(result.trace["e"][after]).max()
    raised = first_event(result.events, "ref_lost", 1) is not None
    ok = cycles >= 2000 and worst <= 1 and not raised
    return ok, f"{cycles} cycles after lock, largest abs(e) {worst:.0f}, ref_lost raised {raised}"


def review_cases():
    cases = []
    ff = corner("ff")
    tt = corner("tt")

    # R21, R30: presets 1 and 2 counts off at ff pass the check and lock in 2 us
    for ratio in (8, 12):
        window = math.ceil(384 / ratio)
        for counts in (-2, -1, 1, 2):
            good = preset_for(ff, ratio)
            offset = counts * REF_HZ / window / ff.slope(good["x"])
            preset = dict(good, fine=good["fine"] + offset)
            name = f"count_{'plus' if counts > 0 else 'minus'}{abs(counts)}_n{ratio}_ff"
            scenario = Scenario(name, ff, ratio, 4000, preset=preset, start_phase16=11)

            def judge(results):
                result = results[0]
                lock = result.lock_us()
                ok = (lock is not None and lock <= 2.0 and result.last("check_failed") == 0
                      and result.last("state") == STATE["track"])
                return ok, f"lock {describe(lock)}, check_failed {int(result.last('check_failed'))}"
            cases.append(Case(name, False, [scenario], judge))

    # R31: a band hop in track at ff, N = 8, with a band step 0.5 unit off
    for error in (-0.5, 0.5):
        # the table is shifted so that lock lies at band 2, fine 28.95, and a
        # 0.05% frequency step then takes the code past 29
        x_lock = ff.position(8 * REF_HZ)
        shift = x_lock - ((16.0 + error) * 2 + 28.95)
        preset = {"coarse": 2, "fine": 28.95, "khat": ff.khat(x_lock), "x": x_lock - shift}
        name = f"hop_{'minus' if error < 0 else 'plus'}_half_unit_n8_ff"
        scenario = Scenario(name, ff, 8, 6000, preset=preset, shift=shift, band_unit_error=error,
                            freq_step=6e-4, freq_step_ns=2500)
        cases.append(Case(name, False, [scenario], judge_hop))

    # R33: the reference stops mid-slide and mid-trim
    scenario = Scenario("stop_mid_slide_n12", tt, 12, 9000, start_phase16=8, ref_stop_ns=510,
                        ref_stop_len_ns=3000)
    cases.append(Case("stop_mid_slide", False, [scenario],
                      judge_restart_without_search(510, 3000, STATE["slide"])))
    scenario = Scenario("stop_mid_trim_n12", tt, 12, 14000, valid=0, ref_stop_ns=6300,
                        ref_stop_len_ns=3000)
    cases.append(Case("stop_mid_trim", False, [scenario],
                      judge_restart_without_search(6300, 3000, STATE["trim"])))

    # R3: the reference absent from power-up, stopped in the check and in the third coarse step
    scenario = Scenario("absent_at_start_n12", tt, 12, 8000, ref_start_ns=3000)

    def judge_absent(results):
        result = results[0]
        flag = first_event(result.events, "ref_lost", 1)
        flag_us = None if flag is None else (flag - RESET_NS) * 1e-3
        relock = result.lock_us(start_ns=3000, after_ns=3000)
        ok = (flag_us is not None and flag_us <= 1.0 and relock is not None and relock <= 15.0
              and result.last("state") == STATE["track"])
        return ok, f"flag {describe(flag_us)} after reset, lock {describe(relock)} after the reference starts"
    cases.append(Case("absent_at_start", False, [scenario], judge_absent))
    scenario = Scenario("stop_in_check_n12", tt, 12, 14000, ref_stop_ns=250, ref_stop_len_ns=5000)
    cases.append(Case("stop_in_check", False, [scenario], judge_outage(250, 5000, STATE["check"])))
    scenario = Scenario("stop_in_coarse_n12", tt, 12, 16000, valid=0, ref_stop_ns=1000,
                        ref_stop_len_ns=5000)
    cases.append(Case("stop_in_third_coarse_step", False, [scenario],
                      judge_outage(1000, 5000, STATE["coarse"])))

    # R7: a target needing fine 31.5 at band 63, and one 1.5 counts above band 63
    top = tt.hertz(1039.5)
    needs = corner("tt", scale=12 * REF_HZ / top)
    scenario = Scenario("fine_31_5_n12", needs, 12, 17000, valid=0)
    cases.append(Case("target_fine_31_5", False, [scenario], judge_lock_or_cal_fail()))
    above = corner("tt", scale=12 * REF_HZ / (tt.hertz(1039.875) * (1 + 1.5 / 384)))
    scenario = Scenario("above_band_63_n12", above, 12, 17000, valid=0)

    def judge_above(results):
        result = results[0]
        flag = first_event(result.events, "cal_fail", 1)
        flag_us = None if flag is None else (flag - RESET_NS) * 1e-3
        ok = flag_us is not None and flag_us <= 15.0 and result.last("state") == STATE["fail"]
        return ok, f"cal_fail {describe(flag_us)}, final state {int(result.last('state'))}"
    cases.append(Case("target_above_band_63", False, [scenario], judge_above))

    # R12: trim at code 26, with a 20-unit band step
    wide = Scenario("trim_code_26_n12", tt, 12, 15000, valid=0, shift=10.0,
                    preset=dict(preset_for(tt, 12, 10.0)), band_unit_error=4.0)

    def judge_trim(results):
        result = results[0]
        lock = result.lock_us()
        table_khat = result.scenario.preset["khat"]
        trimmed = result.last("khat256") / 256.0
        error = trimmed / table_khat - 1.0
        trim_rows = result.trace["state"] == STATE["trim"]
        codes = result.trace["fine128"][trim_rows] / 128.0
        at = float(np.median(codes)) if codes.size else float("nan")
        ok = (lock is not None and lock <= 15.0 and abs(error) <= 0.10 and 25.0 <= at <= 27.0)
        return ok, f"trim at code {at:.2f}, K_hat {trimmed:.3f} against {table_khat:.3f} ({error:+.1%}), lock {describe(lock)}"
    cases.append(Case("trim_at_code_26", False, [wide], judge_trim))

    # R2: 2000 locked cycles with ref_lost low
    for ratio in (8, 12):
        scenario = Scenario(f"long_lock_n{ratio}", tt, ratio, 23000, start_phase16=3)
        cases.append(Case(f"long_lock_n{ratio}", False, [scenario], judge_long_lock))

    # R17: 20 fractional code positions, 2000 noiseless cycles, abs(e) <= 1
    for name in ("ff", "tt"):
        table = corner(name)
        for ratio in (8, 12):
            scenarios = [Scenario(f"fraction_{name}_n{ratio}_{position:02d}", table, ratio, 23000,
                                  shift=position / 20.0, start_phase16=position % 16)
                         for position in range(20)]

            def judge_fractions(results):
                worst = []
                for result in results:
                    lock = result.lock_us()
                    if lock is None:
                        return False, f"{result.scenario.name} never locked"
                    after = result.trace["ref_ns"] >= lock * 1e3 + RESET_NS
                    if np.count_nonzero(after) < 2000:
                        return False, f"{result.scenario.name}: fewer than 2000 cycles after lock"
                    worst.append(np.abs(result.trace["e"][after]).max())
                return max(worst) <= 1, f"largest abs(e) after lock {max(worst):.0f} over 20 positions"
            cases.append(Case(f"fractions_{name}_n{ratio}", False, scenarios, judge_fractions))
    return cases


# RESET TEST
def reset_test(folder, sources):
    bench = ROOT / "benches" / "logic_reset.sv"
    output = Path(folder) / "logic_reset.vvp"
    compile_design(output, "tb_logic_reset", [bench] + rtl_files(sources))
    result = subprocess.run(["vvp", "-n", str(output)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    text = result.stdout + result.stderr
    (Path(folder) / "logic_reset.log").write_text(text)
    values = [line.split("=")[1] for line in text.splitlines()
              if line.startswith("reset_unknown_bits =")]
    if result.returncode != 0 or len(values) != 1:
        raise BenchError("the reset test did not finish, see logic_reset.log")
    return int(values[0])


# BUILD
def rtl_files(sources):
    files = sorted((Path(sources) / "rtl").glob("*.sv"))
    return [path for path in files if path.name != "taimen_cosim.sv"]


def compile_design(output, top, files):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", top]
                            + [str(path) for path in files], capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr.strip()}")


def build_model(folder, sources):
    output = Path(folder) / "taimen_model.vvp"
    files = sorted((Path(sources) / "model").glob("*.sv")) + rtl_files(sources)
    compile_design(output, "taimen_model", files)
    return output


def run_cases(cases, model, folder, jobs=JOBS):
    scenarios = [scenario for case in cases for scenario in case.scenarios]
    with ThreadPoolExecutor(workers(jobs)) as pool:
        futures = {scenario.name: pool.submit(run_scenario, model, folder, scenario)
                   for scenario in scenarios}
    outcomes = []
    for case in cases:
        try:
            results = [futures[scenario.name].result() for scenario in case.scenarios]
            passed, detail = case.judge(results)
        except BenchError as error:
            passed, detail = False, str(error)
        outcomes.append((case, bool(passed), detail))
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--sources", default=str(ROOT), help="tree whose rtl/ and model/ are run")
    parser.add_argument("--cases", help="comma-separated case names, default all")
    parser.add_argument("--no-reset", action="store_true", help="skip the reset test")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or "")
    if not str(folder) or not folder.is_dir():
        print("logic bench: no run folder: set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 1
    folder = folder.resolve()
    cases = required_cases() + review_cases()
    if args.cases:
        wanted = args.cases.split(",")
        unknown = set(wanted) - {case.name for case in cases}
        if unknown:
            print(f"logic bench: unknown cases {sorted(unknown)}", file=sys.stderr)
            return 1
        cases = [case for case in cases if case.name in wanted]
    started = time.time()
    try:
        model = build_model(folder, args.sources)
        outcomes = run_cases(cases, model, folder, args.jobs)
        unknown_bits = None if args.no_reset else reset_test(folder, args.sources)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    children = os.times()
    for case, passed, detail in outcomes:
        print(f"{'pass' if passed else 'FAIL'} {case.name}{' (required)' if case.required else ''}: {detail}")
    failed = [case.name for case, passed, _ in outcomes if not passed]
    print("model runs, real-number blocks on synthetic tables: all figures below")
    print(f"required_passed = {sum(1 for case, passed, _ in outcomes if passed and case.required)}")
    print(f"cases_passed = {sum(1 for _, passed, _ in outcomes if passed)}")
    print(f"cases_failed = {len(failed)}")
    print("failed cases: " + (" ".join(failed) if failed else "none"))
    if unknown_bits is not None:
        print(f"reset_unknown_bits = {unknown_bits}")
    print(f"bench_cpu_s = {children.children_user + children.children_system:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
