from pathlib import Path

import numpy as np
import pytest

from taimen import logic_bench, loop_bench as bench
from taimen.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
PERIOD = bench.REF_PERIOD
STEP = 26.7e-12             # TDC step
MIDDLE = 280e-12            # fb after the reference at lock
KDCO = 1.7e6                # Hz a fine code
LOCK_CODE = 18.25
KHAT = KDCO * PERIOD ** 2 / STEP
KP = bench.ALPHA * bench.RATIO / KHAT
KI = 1.4e-3 * bench.RATIO / KHAT
CLOSE = 28                  # sample index of the first closed sample
RESTART = 23
SAMPLES = CLOSE + bench.CLOSED_CYCLES + 2
CKR_DELAY = 2.1e-9
EDGE = 20e-12


# SYNTHETIC LOOP
def loop_samples(stimulus, dead=False, reverse_nodes=False, reverse_logic=False, sign=1, fast=False,
                 plant_gain=1.0):
    """A sampled loop like the macro's: reference edges, fb's phase, TDC words, codes.

    The code of sample k lands on the lines at ckr edge k + 3. A TDC word
    is a thermometer from q[0] up, or from q[15] down with reverse_nodes; the
    logic reads the nodes in reverse order with reverse_logic. The DCO's
    gain is plant_gain times the KDCO that K-hat assumes.
    """
    periods = np.full(SAMPLES, PERIOD)
    if fast:
        periods[bench.START_CYCLE + 1:RESTART] = bench.FAST_PERIOD
    periods[CLOSE:] = PERIOD / (1 + stimulus.frequency_step)
    ref = 2e-9 + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    phase = np.zeros(SAMPLES)
    ones = np.full(SAMPLES, 8)
    logic_error = np.zeros(SAMPLES, dtype=int)
    codes = np.full(SAMPLES, LOCK_CODE)
    integrator = LOCK_CODE
    phase[:CLOSE] = MIDDLE
    phase[CLOSE] = MIDDLE + stimulus.phase_step
    for k in range(SAMPLES):
        ones[k] = int(np.clip(8 + np.floor((phase[k] - MIDDLE) / STEP + 0.5), 0, 16))
        error = ones[k] - 8
        if (reverse_nodes != reverse_logic) and 0 < ones[k] < 16:
            error = 8
        logic_error[k] = error
        if k >= CLOSE and not dead:
            if abs(error) < 8:
                integrator += sign * KI * error
            codes[k] = integrator + sign * KP * error
        if CLOSE <= k < SAMPLES - 1:
            applied = np.floor(codes[k - 3] * 8) / 8
            frequency = bench.RATIO * bench.REF_HZ + plant_gain * KDCO * (applied - LOCK_CODE)
            phase[k + 1] = phase[k] + bench.RATIO / frequency - periods[k]
    return ref, phase, ones, logic_error, codes


def square(times, levels, grid):
    """A logic waveform with 20 ps edges, from its level after each change time."""
    value = np.full(grid.size, VDD * levels[0])
    for time, low, high in zip(times[1:], levels[:-1], levels[1:]):
        if low != high:
            ramp = np.clip((grid - time) / EDGE, 0.0, 1.0)
            value += VDD * (high - low) * ramp
    return value


def render(stimulus, start_ppm=0.0, reverse_nodes=False, **kind):
    ref, phase, ones, logic_error, codes = loop_samples(stimulus, reverse_nodes=reverse_nodes, **kind)
    ckr = ref + CKR_DELAY
    high = 0.5 * np.append(np.diff(ref), PERIOD)
    fb = ref + phase
    fb[:CLOSE] = ref[:CLOSE] + MIDDLE
    lines = np.floor(codes * 8) / 8
    landed = np.concatenate((np.full(3, LOCK_CODE), lines[:-3]))

    # The DCO's edges: twelve a fb period, so the count holds. Before cycle
    # 4 the clock runs start_ppm fast, as from a slow start.
    clk = []
    for k in range(SAMPLES - 1):
        step = (fb[k + 1] - fb[k]) / bench.RATIO
        clk.extend(fb[k] - 0.15e-9 + step * np.arange(bench.RATIO))
    clk = np.array(clk)
    early = clk < ref[4]
    clk[early] = clk[early][-1] - (clk[early][-1] - clk[early]) / (1 + start_ppm * 1e-6)

    hold_fall = ref[CLOSE] + 0.5 * PERIOD
    restart = ckr[RESTART] + 0.1e-9
    breaks = np.concatenate([ref, ref + high, ckr, ckr + high, fb, fb + 0.8e-9, clk, clk + 0.4e-9,
                             ckr + 0.2e-9, [hold_fall, restart, restart + PERIOD, 0.0]])
    grid = np.unique(np.concatenate([breaks, breaks + EDGE]))
    grid = grid[(grid >= 0.0) & (grid <= ref[-1] + 6e-9)]
    data = {"time": grid}
    data["v(ref)"] = square(np.concatenate(([0.0], np.sort(np.concatenate([ref, ref + high])))),
                            [0] + [1, 0] * ref.size, grid)
    data["v(ckr)"] = square(np.concatenate(([0.0], np.sort(np.concatenate([ckr, ckr + high])))),
                            [0] + [1, 0] * ckr.size, grid)
    data["v(xana.fb)"] = square(np.concatenate(([0.0], np.sort(np.concatenate([fb, fb + 0.8e-9])))),
                                [0] + [1, 0] * fb.size, grid)
    for name in ("v(xana.clk)", "v(clk_out)"):
        data[name] = square(np.concatenate(([0.0], np.sort(np.concatenate([clk, clk + 0.4e-9])))),
                            [0] + [1, 0] * clk.size, grid)
    data["v(hold)"] = square([0.0, hold_fall], [1, 0], grid)
    data["v(restart)"] = square([0.0, restart, restart + PERIOD], [0, 1, 0], grid)
    data["v(dco_en)"] = np.full(grid.size, VDD)
    data["i(vvdda)"] = np.full(grid.size, -1e-3)
    data["i(vvddd)"] = np.full(grid.size, -0.5e-3)

    change = np.concatenate(([0.0], fb + 0.3e-9))
    for bit in range(16):
        place = 15 - bit if reverse_nodes else bit
        levels = [0] + [int(count > place) for count in ones]
        data[f"v(q_{bit})"] = square(change, levels, grid)
    times = np.concatenate(([0.0], ckr + 0.2e-9))
    for bit in range(31):
        data[f"v(fine_th_{bit})"] = square(times, [int(LOCK_CODE) > bit]
                                           + [int(code) > bit for code in landed], grid)
    for bit, weight in zip(range(3), (0.125, 0.25, 0.5)):
        data[f"v(fine_sub_{bit})"] = square(times, [0] + [int((code % 1) // weight) % 2
                                                          for code in landed], grid)

    # the logic's trace: sample time, error, saturation and the code taken three edges later
    # one line an edge: the word's decode and the code after the edge, from three samples before
    lines = np.arange(3, SAMPLES - 1)
    state = np.where(lines > CLOSE, bench.TRACK_STATE, 3)
    trace = bench.Trace(ckr[lines], logic_error[lines], np.abs(logic_error[lines]) == 8,
                        codes[lines - 3], 0, state)
    return bench.LoopRun(stimulus.name, data, trace, VDD, ref[CLOSE], cpu_s=600.0)


def both_runs(**kind):
    return [render(stimulus, **kind) for stimulus in bench.STIMULI]


def figures_of(runs, settled_hz=bench.RATIO * bench.REF_HZ):
    return bench.loop_figures(*runs, (17, LOCK_CODE, KHAT), KDCO, STEP, settled_hz)


@pytest.fixture(scope="module")
def working():
    return both_runs()


# A WORKING LOOP
def test_working_loop_locks_and_corrects(working):
    figures = figures_of(working)
    assert figures["lock_err_steps"] <= 1
    assert figures["error_mismatches"] == 0
    assert figures["code_mismatches"] == 0
    assert figures["count_errors"] == 0
    assert figures["close_error_steps"] == 4
    assert figures["close_error_ratio"] == pytest.approx(4 / (100 / 26.7), abs=1e-3)
    # the first closed code moves by (Kp + Ki) e
    assert figures["correction_codes"] == pytest.approx((KP + KI) * 4, abs=1e-3)
    assert 0.9 < figures["correction_ratio"] < 1.2
    assert 1.0 < figures["freq_code_ratio"] < 1.4
    assert figures["dco_start_ppm"] == pytest.approx(0.0, abs=0.5)


def test_working_loop_output_figures(working):
    figures = figures_of(working)
    assert figures["duty_pct"] == pytest.approx(100 * 0.4 / 0.8333, rel=0.02)
    assert figures["power_analog_mw"] == pytest.approx(1.5 * VDD, rel=1e-3)
    assert figures["loop_phase_cpu_s"] == 600.0
    assert figures["spur_dbc"] < -30


def test_held_codes_of_a_working_loop_and_a_glitch(working):
    phase, _ = working
    assert figures_of(working)["held_code_errors"] == 0
    data = dict(phase.data)
    glitch = (data["time"] > phase.ref[5] + 1e-9) & (data["time"] < phase.ref[6] + 1e-9)
    for bit in range(31):
        data[f"v(fine_th_{bit})"] = np.where(glitch, 0.0, data[f"v(fine_th_{bit})"])
    broken = bench.LoopRun("phase", data, trace_of_run(phase), VDD, phase.sample_ref[CLOSE])
    assert broken.held_code_errors(LOCK_CODE) == 1


def test_start_deviation_known_answer():
    figures = figures_of(both_runs(start_ppm=100.0))
    assert figures["dco_start_ppm"] == pytest.approx(100.0, abs=2.0)


def test_start_deviation_against_the_starting_run(working):
    settled = bench.RATIO * bench.REF_HZ * (1 - 40e-6)
    assert figures_of(working, settled)["dco_start_ppm"] == pytest.approx(40.0, abs=0.5)
    settled = bench.RATIO * bench.REF_HZ * (1 + 40e-6)
    assert figures_of(working, settled)["dco_start_ppm"] == pytest.approx(40.0, abs=0.5)


def test_start_deviation_needs_the_reset_code_on_the_lines(working):
    phase, _ = working
    assert phase.start_deviation(1.2e9, 18.25) == pytest.approx(0.0, abs=0.5)
    with pytest.raises(bench.BenchError):
        phase.start_deviation(1.2e9, 18.125)


def test_fast_reference_before_the_restart_leaves_the_figures(working):
    fast = both_runs(fast=True)
    assert fast[0].ref[4] - fast[0].ref[3] == pytest.approx(bench.FAST_PERIOD, rel=1e-6)
    figures, slow = figures_of(fast), figures_of(working)
    for key in ("lock_err_steps", "error_mismatches", "code_mismatches", "count_errors",
                "held_code_errors", "close_error_steps", "correction_codes", "freq_code_ratio"):
        assert figures[key] == slow[key], key
    assert figures["dco_start_ppm"] == pytest.approx(0.0, abs=0.5)


def test_start_deviation_takes_the_worse_run_in_either_order(working):
    phase, frequency = working
    slow_phase = render(bench.STIMULI[0], start_ppm=-80.0)
    slow_frequency = render(bench.STIMULI[1], start_ppm=-80.0)
    assert figures_of([slow_phase, frequency])["dco_start_ppm"] == pytest.approx(80.0, abs=2.0)
    assert figures_of([phase, slow_frequency])["dco_start_ppm"] == pytest.approx(80.0, abs=2.0)


def test_phase_response_is_fb_against_the_reference(working):
    phase, _ = working
    response = bench.phase_response(phase, MIDDLE)
    assert response[0] == pytest.approx(100.0, abs=0.5)
    assert abs(response[-1]) < 30


# BROKEN LOOPS MUST FAIL
def test_dead_loop_fails():
    figures = figures_of(both_runs(dead=True))
    assert figures["correction_ratio"] == 0.0
    assert figures["lock_err_steps"] >= 3
    assert figures["freq_code_ratio"] == 0.0


def test_reversed_word_into_the_logic_fails():
    figures = figures_of(both_runs(reverse_logic=True))
    assert figures["error_mismatches"] > 0
    assert figures["lock_err_steps"] > 1


def test_reversed_tdc_word_fails():
    figures = figures_of(both_runs(reverse_nodes=True))
    assert figures["close_error_ratio"] > 1.5
    assert figures["lock_err_steps"] > 1


def test_swapped_sign_fails():
    figures = figures_of(both_runs(sign=-1))
    assert figures["correction_ratio"] < 0
    assert figures["lock_err_steps"] > 1


# GARBLED INPUT
def test_close_off_the_placed_edge_fails(working):
    phase, _ = working
    trace = bench.Trace(phase.ckr[3:SAMPLES - 1], np.zeros(SAMPLES - 4, dtype=int),
                        np.zeros(SAMPLES - 4, dtype=bool), np.full(SAMPLES - 4, LOCK_CODE), 0,
                        np.where(np.arange(3, SAMPLES - 1) > CLOSE, bench.TRACK_STATE, 3))
    bench.LoopRun("phase", phase.data, trace, VDD, phase.sample_ref[CLOSE])
    with pytest.raises(bench.BenchError):
        bench.LoopRun("phase", phase.data, trace, VDD, phase.sample_ref[CLOSE + 1])


def trace_of_run(run):
    lines = np.arange(3, SAMPLES - 1)
    return bench.Trace(run.ckr[lines], run.error[lines], run.saturated[lines],
                       run.trace_code[np.clip(lines - 3, 0, None)], 0,
                       np.where(lines > CLOSE, bench.TRACK_STATE, 3))


def trace_of(times):
    count = len(times)
    return bench.Trace(np.asarray(times), np.zeros(count, dtype=int), np.zeros(count, dtype=bool),
                       np.full(count, LOCK_CODE), 0, np.full(count, bench.TRACK_STATE))


def test_missing_hold_fall_fails(working):
    phase, _ = working
    data = dict(phase.data)
    data["v(hold)"] = np.full(data["time"].size, VDD)
    with pytest.raises(bench.BenchError):
        bench.LoopRun("phase", data, trace_of(phase.ckr[3:6]), VDD, phase.sample_ref[CLOSE])


def test_trace_off_the_ckr_edges_fails(working):
    phase, _ = working
    trace = trace_of(phase.ckr[3:60] + 1e-9)
    with pytest.raises(bench.BenchError):
        bench.LoopRun("phase", phase.data, trace, VDD, phase.sample_ref[CLOSE])


def test_short_record_fails(working):
    phase, _ = working
    keep = phase.data["time"] < phase.sample_ref[CLOSE + 40]
    data = {name: values[keep] for name, values in phase.data.items()}
    with pytest.raises((bench.BenchError, WaveformError)):
        run = bench.LoopRun("phase", data, trace_of(phase.ckr[5:7]), VDD, phase.sample_ref[CLOSE])
        run.tail()


COSIM_HEADER = "# cycle time_ns e sat state locked ref_lost cal_fail check_failed coarse fine128 khat256\n"


def test_read_trace_refuses_garbled_line(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(COSIM_HEADER + "0 12.100 0 0 1 0 0 0 0 17 2336 1677\n"
                    "1 22.100 x 0 1 0 0 0 0 17 2336 1677\n")
    with pytest.raises(bench.BenchError):
        bench.read_trace(path)
    path.write_text(COSIM_HEADER + "0 12.100 0 0 1 0 0 0 0 17 2336 1677\n"
                    "1 22.100 0 0 1 0 0 0 0 17 2336\n")
    with pytest.raises(bench.BenchError):
        bench.read_trace(path)


def test_read_trace_reads_the_cosim_format(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(COSIM_HEADER + "0 0.000 x x 12 0 x x x x x x\n0 12.100 3 0 3 0 0 0 0 17 2336 1677\n"
                    "1 22.100 -8 1 9 0 0 0 0 17 2400 1677\n")
    trace = bench.read_trace(path)
    assert trace.time == pytest.approx([12.1e-9, 22.1e-9])
    assert list(trace.error) == [3, -8]
    assert list(trace.saturated) == [False, True]
    assert list(trace.code) == [18.25, 18.75]
    assert list(trace.state) == [3, 9]
    assert trace.code_lag == 0


def test_read_trace_refuses_another_format(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# time_ns error saturated fine integrator state\n12.100 3 0 18.25 18.25 3\n"
                    "22.100 3 0 18.25 18.25 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_trace(tmp_path / "none.txt")


# THE DECK
def test_reset_levels_hold_the_presets():
    levels = bench.reset_levels((17, 18.7, 6.4))
    assert [levels[net] for net in bench.bus("coarse", 5)] == [0, 1, 0, 0, 0, 1]
    assert sum(levels[f"fine_th_{bit}"] for bit in range(31)) == 18
    # 0.7 of a unit is 0.625 and more on the sub-LSB cells: 1/2 and 1/8
    assert [levels[net] for net in bench.bus("fine_sub", 2)] == [1, 0, 1]
    assert [levels[net] for net in bench.bus("p", 2)] == [1, 0, 0]
    assert levels["dco_en"] == 1 and levels["bias_pd"] == 0 and levels["cnt_clr"] == 1
    assert set(levels) == set(bench.MACRO_INPUTS)


def test_subckt_nodes_lists_internal_nodes_once():
    netlist = """* cells
.subckt other a b
r1 a inner 1k
.ends
.subckt cell vdd vss in out
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.42
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
C1 mid vss 2f
XR1 out mid vss sky130_fd_pr__res_high_po_0p35 L=7.7
x1 mid n[2] other
.ends
"""
    assert bench.subckt_nodes(netlist, "cell") == ["mid", "n[2]"]
    with pytest.raises(bench.BenchError):
        bench.subckt_nodes(netlist, "missing")


# MODEL TABLE AND AGREEMENT
def test_dco_table_is_scaled_to_the_lock_code():
    points = {16: 0.5e9, 288: 1.19e9, 289: 1.1917e9, 290: 1.1934e9, 1024: 2.0e9}
    lines = bench.dco_table(points, 27, 289.25, 1.2e9)
    assert lines[0] == "temp_c 27"
    assert len(lines) == 1041
    table = np.array([float(line.split()[1]) for line in lines[1:]])
    assert [int(line.split()[0]) for line in lines[1:3]] == [0, 1]
    assert np.interp(289.25, np.arange(1040), table) == pytest.approx(1.2e9, rel=1e-9)
    assert np.all(np.diff(table) > 0)


def test_dco_table_refuses_a_falling_curve():
    with pytest.raises(bench.BenchError):
        bench.dco_table({16: 0.6e9, 288: 0.5e9}, 27, 100, 1.2e9)


def test_model_response_takes_sixty_cycles(tmp_path):
    path = tmp_path / "model.txt"
    rows = [f"{cycle} {10 * cycle:.3f} {10 * cycle + 0.38 - 0.001 * cycle:.4f} 0 0 3 0 0 0 0 17 2336 1648"
            for cycle in range(100)]
    path.write_text("\n".join(rows) + "\n")
    trace = bench.read_model_trace(path)
    response = bench.model_response(trace, 20, 280.0)
    assert response.size == bench.AGREE_CYCLES
    assert response[0] == pytest.approx(100.0 - 20.0, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.model_response(trace, 50, 280.0)


def test_model_trace_refuses_short_lines(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("0 0.0 0.38 0 0 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_model_trace(path)


# THE MODEL AGAINST ITSELF
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return logic_bench.build_model(tmp_path_factory.mktemp("model"), ROOT)


def model_setting(lock_units=16 * 17 + 18.6):
    points = {units: 1.2e9 + (units - 290.6) * KDCO for units in (16, 272, 286, 288, 290, 292, 294, 1024)}
    thresholds = (MIDDLE + (np.arange(16) - 7.5) * STEP)
    return bench.ModelSetting(points, thresholds, 0.5e-9, 160e-12, 150e-12, 27.0,
                              (17, 18.56, KHAT), lock_units)


def test_model_starts_where_the_transistors_did(model, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MODEL", model)
    responses = bench.model_responses(tmp_path, model_setting(), {"phase": 100e-12, "frequency": 0.0})
    phase, frequency = responses["phase"], responses["frequency"]
    assert phase.size == frequency.size == bench.AGREE_CYCLES
    assert phase[0] == pytest.approx(100.0, abs=2.0)
    assert abs(phase[-1]) < 30.0
    # the reference runs fast after the step, so fb falls behind before the loop pulls it in
    assert abs(frequency[0]) < 2.0
    assert 50.0 < np.max(frequency) < 200.0
    assert bench.measure.agreement_pct(phase, phase) == 0.0
    # a model started 60 ps off fails the 20% row against it
    late = bench.model_responses(tmp_path, model_setting(), {"phase": 160e-12, "frequency": 0.0})
    assert bench.measure.agreement_pct(phase, late["phase"]) > 20.0


def test_model_refuses_a_lock_code_outside_the_table(model, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MODEL", model)
    with pytest.raises(bench.BenchError):
        bench.model_responses(tmp_path, model_setting(lock_units=1100.0), {"phase": 1e-10, "frequency": 0.0})


def test_launch_delays_of_the_synthetic_loop(working):
    divider, retimer = working[0].launch_delays()
    assert divider == pytest.approx(0.15e-9, abs=1e-12)
    # ckr is 2.1 ns after the reference, fb 0.28 ns after it and the clock 0.15 ns before fb
    period = PERIOD / bench.RATIO
    assert retimer == pytest.approx((2.1e-9 - MIDDLE + 0.15e-9) % period, abs=15e-12)


def fake_sweeps(monkeypatch, lock_fine):
    """The whole macro's sweeps as a line through 1.2 GHz at lock_fine, and the codes asked for."""
    asked = []

    def sweep(corner, band, fines, name="preset_macro"):
        asked.append(list(fines))
        return 1.2e9 + 3.3e6 * (np.asarray(fines, dtype=float) - lock_fine), 1.07

    monkeypatch.setattr(bench, "macro_sweep", sweep)
    monkeypatch.setattr(bench.fit, "presets", lambda table, target, step: (8, 12 * 128, None))
    monkeypatch.setattr(bench.fit, "dco_table", lambda points, alone: None)
    return asked


def test_presets_take_a_second_sweep_when_the_first_misses(monkeypatch):
    asked = fake_sweeps(monkeypatch, 17.4)
    alone = np.linspace(0.5e9, 2.0e9, len(bench.fit.table_x(bench.fit.DCO_POINTS)))
    band, fine, gain, _, _ = bench.find_presets(None, alone, 1.2e9, STEP)
    assert len(asked) == 2 and asked[0][0] == 10
    assert (band, round(fine, 3), round(gain / 1e6, 3)) == (8, 17.4, 3.3)


def test_presets_need_one_sweep_when_it_holds_the_target(monkeypatch):
    asked = fake_sweeps(monkeypatch, 12.6)
    alone = np.linspace(0.5e9, 2.0e9, len(bench.fit.table_x(bench.fit.DCO_POINTS)))
    assert bench.find_presets(None, alone, 1.2e9, STEP)[1] == pytest.approx(12.6)
    assert len(asked) == 1


def test_presets_fail_when_both_sweeps_miss(monkeypatch):
    fake_sweeps(monkeypatch, 40.0)
    alone = np.linspace(0.5e9, 2.0e9, len(bench.fit.table_x(bench.fit.DCO_POINTS)))
    with pytest.raises(bench.BenchError):
        bench.find_presets(None, alone, 1.2e9, STEP)


def test_fast_reference_in_the_deck_begins_after_cycle_two_while_the_source_is_low():
    corner = type("Corner", (), {"vdd": VDD, "preamble": lambda self, title: title})()
    deck = bench.loop_deck(corner, (8, 12.16, 12.4), MIDDLE, 1.07, {}, bench.STIMULI[0])
    lines = deck.splitlines()
    switch = float(next(line for line in lines if line.startswith("stop when time = 3")).split()[-1])
    alters = [line for line in lines if line.startswith("alter @vref[pulse]")]
    fast = alters[0].split()
    cycle_three = bench.FIRST_EDGE + (bench.START_CYCLE + 1) * PERIOD
    fall_end = cycle_three + bench.REF_EDGE + (0.5 * PERIOD - bench.REF_EDGE) + bench.REF_EDGE
    assert fall_end < switch < float(fast[6]) < cycle_three + PERIOD
    assert float(fast[-2]) == pytest.approx(bench.FAST_PERIOD)
    # back at the reference period a whole cycle after the restart's edge, then the shift
    assert "let slow_first = restart_edge + 1.000000e-08" in lines
    assert float(alters[1].split()[-2]) == pytest.approx(PERIOD)
    assert len(alters) == 3


def test_log_of_a_good_run_passes():
    assert bench.log_problem("Using KLU\nNote: True gmin stepping completed\n", 0) is None


def test_log_of_a_run_whose_operating_point_came_from_a_transient_search_fails():
    text = "Using KLU\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert "transient search" in bench.log_problem(text, 0)
    assert "transient search" in bench.log_problem(text, -9)


def test_log_with_an_error_or_a_failed_exit_fails():
    assert bench.log_problem("Using KLU\nError: no such vector\n", 0) == "failed"
    assert bench.log_problem("Using KLU\n", 1) == "failed"
    assert bench.log_problem("no solver named\n", 0) == "did not use KLU"


def seed_point(gate=1.0, dco_en=VDD):
    return {"dco_en": dco_en, bench.GATE_LINE: gate, "xana.xdco.n1": 0.65, "xana.clk": 1.88,
            "xana.xdivider.s1": 0.37}


def test_seeded_start_takes_the_starting_voltages_over_the_operating_point():
    starting = {"xana.xdco.n1": 0.03, "xana.clk": 0.9}
    initial = bench.seeded_start(seed_point(), starting, 1.004, VDD)
    assert initial["xana.xdco.n1"] == 0.03 and initial["xana.clk"] == 0.9
    assert initial["xana.xdivider.s1"] == 0.37 and initial["dco_en"] == VDD


@pytest.mark.parametrize("gate_dc", [1.0 + 0.012, 1.0 - 0.012])
def test_seeded_start_refuses_a_gate_line_off_the_preset_run(gate_dc):
    with pytest.raises(bench.BenchError, match="gate line"):
        bench.seeded_start(seed_point(), {"xana.xdco.n1": 0.03}, gate_dc, VDD)


def test_seeded_start_refuses_dco_en_low():
    with pytest.raises(bench.BenchError, match="dco_en"):
        bench.seeded_start(seed_point(dco_en=0.2), {"xana.xdco.n1": 0.03}, 1.0, VDD)


def test_seeded_start_refuses_a_starting_node_missing_from_the_operating_point():
    with pytest.raises(bench.BenchError, match="xana.xdco.n9"):
        bench.seeded_start(seed_point(), {"xana.xdco.n9": 0.03}, 1.0, VDD)
    with pytest.raises(bench.BenchError):
        bench.seeded_start(seed_point(), {}, 1.0, VDD)
    with pytest.raises(bench.BenchError, match="dco_en"):
        bench.seeded_start({"xana.xdco.n1": 0.6}, {"xana.xdco.n1": 0.03}, 1.0, VDD)


def test_seed_deck_guides_the_operating_point_and_the_run_starts_from_every_node():
    corner = type("Corner", (), {"vdd": VDD, "preamble": lambda self, title: title})()
    starting = {"xana.xdco.n1": 0.03}
    seed = bench.loop_deck(corner, (8, 12.16, 12.4), MIDDLE, 1.07, starting, bench.STIMULI[0], seed=True)
    assert ".nodeset v(xana.xdco.n1)=0.03" in seed.splitlines()
    assert ".ic" not in seed and "uic" not in seed and ".save" not in seed
    assert seed.splitlines()[-4:] == ["write seed.raw", "quit", ".endc", ".end"]
    initial = bench.seeded_start(seed_point(gate=1.07), starting, 1.07, VDD)
    run = bench.loop_deck(corner, (8, 12.16, 12.4), MIDDLE, 1.07, initial, bench.STIMULI[0]).splitlines()
    assert sum(line.startswith(".ic v(") for line in run) == len(initial)
    assert ".ic v(xana.xdco.n1)=0.03" in run and ".ic v(xana.xdivider.s1)=0.37" in run
    assert next(line for line in run if line.startswith(".tran")).endswith(" uic")
    assert not any(line.startswith(".nodeset") for line in run)


class SeedCorner:
    """Runs that fall back on the transient search until the given attempt."""

    def __init__(self, converges_at, problem="found no operating point but by ngspice's transient search"):
        self.vdd, self.folder, self.decks = VDD, Path("."), []
        self.converges_at, self.problem = converges_at, problem

    def preamble(self, title):
        return title

    def run(self, name, deck):
        self.decks.append(deck)
        if len(self.decks) - 1 < self.converges_at:
            raise bench.BenchError(f"ngspice run {name} {self.problem}")
        return "", 1.0


def seed_raw(path):
    point = {**seed_point(gate=1.07), "xana.xdco.xrf.x0.t1": 0.79}
    return {"time": np.array([0.0, 1e-11]), **{f"v({node})": np.array([value, value]) for node, value in point.items()},
            "v(m.xana.xdco.xmp1.msky130_fd_pr__pfet_01v8_lvt#body)": np.array([0.0, 0.0])}


STARTING = {"xana.xdco.n1": 0.03, "xana.xdco.xrf.x0.t1": 0.5}


def test_seed_falls_back_on_fewer_nodesets(monkeypatch):
    monkeypatch.setattr(bench, "read_raw", seed_raw)
    corner = SeedCorner(converges_at=1)
    initial = bench.loop_seed(corner, (8, 12.16, 12.4), MIDDLE, 1.07, STARTING)
    assert len(corner.decks) == 2
    assert ".nodeset v(xana.xdco.xrf.x0.t1)=0.5" in corner.decks[0]
    assert ".nodeset v(xana.xdco.xrf.x0.t1)" not in corner.decks[1] and ".nodeset v(xana.xdco.n1)=0.03" in corner.decks[1]
    assert initial["xana.xdco.xrf.x0.t1"] == 0.5 and not any("#" in node for node in initial)


def test_seed_fails_when_every_try_needs_the_transient_search_or_another_error_comes(monkeypatch):
    monkeypatch.setattr(bench, "read_raw", seed_raw)
    corner = SeedCorner(converges_at=3)
    with pytest.raises(bench.BenchError, match="transient search"):
        bench.loop_seed(corner, (8, 12.16, 12.4), MIDDLE, 1.07, STARTING)
    assert len(corner.decks) == 3 and ".nodeset" not in corner.decks[2]
    corner = SeedCorner(converges_at=1, problem="failed")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.loop_seed(corner, (8, 12.16, 12.4), MIDDLE, 1.07, STARTING)
    assert len(corner.decks) == 1


def with_early_ckr(run, pulses):
    """The run's waveforms with 0.2 ns ckr pulses before the first reference edge."""
    starts = run.ref[0] - 1.6e-9 + 0.5e-9 * np.arange(pulses)
    edges = np.concatenate([starts, starts + 0.2e-9])
    grid = np.unique(np.concatenate([run.data["time"], edges, edges + EDGE]))
    data = {name: np.interp(grid, run.data["time"], values) for name, values in run.data.items()}
    data["v(ckr)"] = data["v(ckr)"] + square(np.concatenate(([0.0], np.sort(edges))),
                                             [0] + [1, 0] * pulses, grid)
    return data


def test_one_ckr_pulse_before_the_first_reference_edge_leaves_the_figures(working):
    phase, frequency = working
    data = with_early_ckr(phase, 1)
    early = bench.LoopRun("phase", data, trace_of_run(phase), VDD, phase.sample_ref[CLOSE], cpu_s=600.0)
    assert np.array_equal(early.ckr, phase.ckr)
    assert figures_of((early, frequency)) == figures_of(working)


def test_two_ckr_pulses_before_the_first_reference_edge_fail(working):
    phase, _ = working
    data = with_early_ckr(phase, 2)
    with pytest.raises(bench.BenchError, match="2 ckr edges before"):
        bench.LoopRun("phase", data, trace_of_run(phase), VDD, phase.sample_ref[CLOSE])


# LOOP GAIN FROM THE RUNS
def test_loop_gain_of_a_working_loop_is_the_design(working):
    gain = bench.loop_gain(working, (17, LOCK_CODE, KHAT))
    assert gain["kdco_run_mhz"] == pytest.approx(KDCO / 1e6, rel=0.03)
    assert gain["tdc_step_run_ps"] == pytest.approx(STEP * 1e12, rel=0.05)
    assert gain["drift_run_steps"] == pytest.approx(KHAT / bench.RATIO, rel=0.06)
    assert gain["alpha_run"] == pytest.approx(bench.ALPHA, rel=0.06)


@pytest.mark.parametrize("plant_gain", [0.8, 1.25])
def test_loop_gain_reads_a_plant_off_its_k_hat(plant_gain):
    gain = bench.loop_gain(both_runs(plant_gain=plant_gain), (17, LOCK_CODE, KHAT))
    assert gain["kdco_run_mhz"] == pytest.approx(plant_gain * KDCO / 1e6, rel=0.03)
    assert gain["khat_run_ratio"] == pytest.approx(plant_gain, rel=0.06)
    assert gain["alpha_run"] == pytest.approx(plant_gain * bench.ALPHA, rel=0.06)


def test_loop_gain_of_a_dead_loop_fails():
    with pytest.raises(WaveformError, match="span"):
        bench.loop_gain(both_runs(dead=True), (17, LOCK_CODE, KHAT))


def test_loop_gain_of_a_dco_falling_with_the_code_reads_negative():
    gain = bench.loop_gain(both_runs(plant_gain=-1.0), (17, LOCK_CODE, KHAT))
    assert gain["kdco_run_mhz"] < 0
    assert gain["alpha_run"] < 0


def test_loop_gain_with_the_filter_reversed_still_reads_the_dco(working):
    gain = bench.loop_gain(both_runs(sign=-1), (17, LOCK_CODE, KHAT))
    assert gain["kdco_run_mhz"] == pytest.approx(KDCO / 1e6, rel=0.03)


def test_loop_gain_refuses_a_run_whose_fb_edges_are_lost(working):
    phase, frequency = working
    data = dict(phase.data)
    late = data["time"] > phase.sample_ref[CLOSE + 30]
    data["v(xana.fb)"] = np.where(late, 0.0, data["v(xana.fb)"])
    with pytest.raises((bench.BenchError, WaveformError)):
        broken = bench.LoopRun("phase", data, trace_of_run(phase), VDD, phase.sample_ref[CLOSE])
        bench.loop_gain((broken, frequency), (17, LOCK_CODE, KHAT))


# STEP LIMIT
@pytest.mark.parametrize("frequency_step", [0.0, bench.FREQUENCY_STEP])
def test_step_limit_is_no_sub_multiple_of_the_locked_period(frequency_step):
    ratio = 1.0 / (bench.RATIO * bench.REF_HZ * (1 + frequency_step) * bench.time_step())
    assert ratio >= 50
    # distance from every fraction p/q with q up to the periods of a reference cycle
    assert min(q * abs(q * ratio - round(q * ratio)) for q in range(1, bench.RATIO + 1)) > 0.3
