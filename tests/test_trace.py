import math

import numpy as np
import pytest

from taimen import trace
from taimen.trace import NoLock, TraceError

HEADER = "# cycle ref_ns fb_ns e sat state locked ref_lost cal_fail check_failed coarse fine128 khat256\n"


def write(path, errors, states=None, fb=None, sat=None, ref=None):
    """A trace with the given errors, one reference edge every 10 ns from 25 ns."""
    count = len(errors)
    states = [9] * count if states is None else states
    ref = [25.0 + 10.0 * index for index in range(count)] if ref is None else ref
    fb = [value + 0.3 for value in ref] if fb is None else fb
    sat = [int(abs(value) == 8) for value in errors] if sat is None else sat
    lines = [HEADER]
    for index in range(count):
        lines.append(f"{index} {ref[index]:.4f} {fb[index]:.4f} {errors[index]} {sat[index]} "
                     f"{states[index]} 0 0 0 0 17 2347 1603\n")
    path.write_text("".join(lines))
    return path


# READING
def test_read_trace_gives_columns(tmp_path):
    path = write(tmp_path / "t.trace", [8, 3, -1, 0])
    columns = trace.read_trace(path)
    assert list(columns["e"]) == [8, 3, -1, 0]
    assert columns["ref_ns"][2] == pytest.approx(45.0)
    assert list(columns["sat"]) == [1, 0, 0, 0]


def test_read_trace_keeps_nan_fb(tmp_path):
    path = tmp_path / "t.trace"
    path.write_text(HEADER + "0 25.0 nan 8 1 0 0 0 0 0 17 0 2048\n1 35.0 35.3 0 0 9 0 0 0 0 17 0 2048\n")
    columns = trace.read_trace(path)
    assert math.isnan(columns["fb_ns"][0]) and columns["fb_ns"][1] == pytest.approx(35.3)


@pytest.mark.parametrize("body", [
    "",                                                         # no cycles
    "0 25.0 25.3 0 0 9 0 0 0 0 17 2347\n",                       # a column short
    "0 25.0 25.3 zero 0 9 0 0 0 0 17 2347 1603\n",               # garbled number
    "0 25.0 25.3 0 0 9 0 0 0 0 17 2347 1603\n2 35.0 35.3 0 0 9 0 0 0 0 17 2347 1603\n",
    "0 25.0 25.3 0 0 9 0 0 0 0 17 2347 1603\n1 25.0 35.3 0 0 9 0 0 0 0 17 2347 1603\n",
    "0 25.0 25.3 9 0 9 0 0 0 0 17 2347 1603\n",                  # error beyond the TDC
])
def test_read_trace_refuses_a_garbled_trace(tmp_path, body):
    path = tmp_path / "t.trace"
    path.write_text(HEADER + body)
    with pytest.raises(TraceError):
        trace.read_trace(path)


def test_read_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(TraceError):
        trace.read_trace(tmp_path / "none.trace")


def test_read_events(tmp_path):
    path = tmp_path / "e.events"
    path.write_text("# time_ns signal value\n46.5 state 1 locked 0 ref_lost 0\n80.0 state 2 locked 0 ref_lost 1\n")
    events = trace.read_events(path)
    assert events[1] == (80.0, {"state": 2, "locked": 0, "ref_lost": 1})
    path.write_text("46.5 state 1 locked\n")
    with pytest.raises(TraceError):
        trace.read_events(path)
    path.write_text("46.5 state 1\n40.0 state 2\n")
    with pytest.raises(TraceError):
        trace.read_events(path)


# LOCK
def test_lock_time_from_the_first_cycle_of_the_hold(tmp_path):
    errors = [8] * 20 + [5, 3, 2, 1, -1, 2] + [1, 0, -1, 0] * 40
    columns = trace.read_trace(write(tmp_path / "t.trace", errors))
    # the good run starts at cycle 26, whose reference edge is at 285 ns
    assert trace.lock_time_ns(columns, start_ns=20.0) == pytest.approx(265.0)
    assert trace.lock_cycle(columns["e"]) == 26


def test_lock_needs_the_whole_hold_and_both_signs_count(tmp_path):
    errors = [0] * 99 + [-2] + [0] * 99 + [2] + [1] * 100
    assert trace.lock_cycle(errors) == 200
    with pytest.raises(NoLock):
        trace.lock_cycle(errors[:299])


def test_lock_breaks_on_a_missing_fb_edge(tmp_path):
    errors = [0] * 250
    valid = [True] * 250
    valid[50] = False
    assert trace.lock_cycle(errors, valid=valid) == 51


def test_lock_time_searches_after_a_given_time(tmp_path):
    errors = [0] * 150 + [8] * 50 + [0] * 120
    columns = trace.read_trace(write(tmp_path / "t.trace", errors))
    assert trace.lock_time_ns(columns, start_ns=20.0) == pytest.approx(5.0)
    # after 1 us the loop is saturated until cycle 200, at 2025 ns
    assert trace.lock_time_ns(columns, start_ns=1000.0, after_ns=1000.0) == pytest.approx(1025.0)


def test_dead_loop_never_locks(tmp_path):
    # the slide leaves the error at 2 and the filter never acts
    errors = [8] * 40 + [6, 4, 2] + [2] * 400
    columns = trace.read_trace(write(tmp_path / "t.trace", errors))
    with pytest.raises(NoLock):
        trace.lock_time_ns(columns, start_ns=20.0)


def test_reversed_loop_fails_lock_error(tmp_path):
    # a loop of the wrong sign runs away from lock and limit-cycles between the rails
    errors = [0, 1, 2, 4, 8] + [8, 8, -8, -8] * 600
    columns = trace.read_trace(write(tmp_path / "t.trace", errors))
    with pytest.raises(NoLock):
        trace.lock_cycle(columns["e"])


def test_largest_error_in_both_orders(tmp_path):
    first = trace.read_trace(write(tmp_path / "a.trace", [0, 3, -1, 0, 1]))
    second = trace.read_trace(write(tmp_path / "b.trace", [0, 1, -3, 0, 1]))
    assert trace.largest_error(first, 0, 5) == 3
    assert trace.largest_error(second, 0, 5) == 3
    assert trace.largest_error(second, 3, 2) == 1
    with pytest.raises(TraceError):
        trace.largest_error(second, 3, 3)


# SATURATION
def test_saturated_cycles_counted_from_the_close(tmp_path):
    errors = [8] * 10 + [8] * 12 + [-8] * 3 + [2] * 200
    states = [1] * 10 + [9] * 215
    columns = trace.read_trace(write(tmp_path / "t.trace", errors, states=states))
    close = trace.first_cycle_in(columns, {5, 9})
    assert close == 10
    assert trace.saturated_cycles(columns, close, 200) == 15
    assert trace.saturated_cycles(columns, close + 15, 200) == 0


def test_saturated_cycles_need_the_whole_window(tmp_path):
    columns = trace.read_trace(write(tmp_path / "t.trace", [8] * 150, states=[9] * 150))
    with pytest.raises(TraceError):
        trace.saturated_cycles(columns, 0, 200)


def test_direct_close_that_never_closes_fails(tmp_path):
    columns = trace.read_trace(write(tmp_path / "t.trace", [8] * 300, states=[1] * 300))
    with pytest.raises(TraceError):
        trace.first_cycle_in(columns, {5, 9})


# REFERENCE LOSS
def test_flag_delay_from_the_last_reference_edge(tmp_path):
    columns = trace.read_trace(write(tmp_path / "t.trace", [0] * 300))
    # the reference stops at 3000 ns, after its edge at 2995 ns
    events = [(100.0, {"ref_lost": 1}), (200.0, {"ref_lost": 0}),
              (3500.0, {"state": 9, "ref_lost": 0}), (3715.5, {"state": 11, "ref_lost": 1})]
    assert trace.flag_delay_ns(columns, events, 3000.0) == pytest.approx(720.5)
    assert trace.flag_clear_ns(events + [(8400.0, {"ref_lost": 0})], 3000.0) == 8400.0


def test_flag_that_never_rises_fails(tmp_path):
    columns = trace.read_trace(write(tmp_path / "t.trace", [0] * 300))
    with pytest.raises(TraceError):
        trace.flag_delay_ns(columns, [(3500.0, {"state": 9, "ref_lost": 0})], 3000.0)


# PHASE MODULATION RESPONSE
def modulated(tmp_path, frequency, gain, amplitude_ns=0.08, cycles=2000, name="pm.trace"):
    index = np.arange(cycles)
    nominal = 25.0 + 10.0 * index
    moment = nominal * 1e-9
    reference = nominal + amplitude_ns * np.sin(2 * np.pi * frequency * moment)
    feedback = nominal + 0.3 + amplitude_ns * abs(gain) * np.sin(
        2 * np.pi * frequency * moment + np.angle(gain))
    return trace.read_trace(write(tmp_path / name, [0] * cycles, fb=list(feedback),
                                  ref=list(reference)))


def test_phase_transfer_recovers_gain_and_phase(tmp_path):
    expected = 1.5 * np.exp(-1j * np.pi / 4)
    columns = modulated(tmp_path, 1.2e6, expected)
    gain = trace.phase_transfer(columns, 1.2e6, first_ns=1000.0)
    assert abs(gain) == pytest.approx(1.5, rel=0.01)
    assert np.angle(gain) == pytest.approx(-np.pi / 4, abs=0.02)


def test_phase_transfer_sees_an_inverted_response(tmp_path):
    columns = modulated(tmp_path, 0.8e6, -0.5)
    gain = trace.phase_transfer(columns, 0.8e6, first_ns=1000.0)
    assert gain.real == pytest.approx(-0.5, abs=0.01)


def test_phase_transfer_needs_a_modulation_period(tmp_path):
    columns = modulated(tmp_path, 0.01e6, 1.0, cycles=300)
    with pytest.raises(TraceError):
        trace.phase_transfer(columns, 0.01e6, first_ns=1000.0)


def second_order(frequencies, natural, damping):
    """|H| in dB of a type-2 loop, (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * np.asarray(frequencies)
    wn = 2 * np.pi * natural
    response = (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)
    return 20 * np.log10(np.abs(response))


def test_bandwidth_and_peaking_of_a_known_loop():
    natural, damping = 1e6, 0.5
    dense = np.geomspace(1e4, 1e8, 200001)
    gains = second_order(dense, natural, damping)
    true_bandwidth = dense[np.nonzero(gains <= -3)[0][0]]
    true_peak = gains.max()
    sweep = np.array([0.3e6, 0.6e6, 0.9e6, 1.2e6, 1.6e6, 2.0e6, 2.5e6, 3.2e6])
    sampled = second_order(sweep, natural, damping)
    assert trace.bandwidth_hz(sweep, sampled) == pytest.approx(true_bandwidth, rel=0.03)
    assert trace.peaking_db(sweep, sampled) == pytest.approx(true_peak, abs=0.15)
    # order of the points does not matter
    order = np.arange(sweep.size)[::-1]
    assert trace.bandwidth_hz(sweep[order], sampled[order]) == pytest.approx(
        trace.bandwidth_hz(sweep, sampled))
    assert trace.peaking_db(sweep[order], sampled[order]) == pytest.approx(
        trace.peaking_db(sweep, sampled))


def test_bandwidth_doubles_with_the_loop():
    sweep = np.geomspace(0.2e6, 8e6, 12)
    narrow = trace.bandwidth_hz(sweep, second_order(sweep, 1e6, 0.7))
    wide = trace.bandwidth_hz(sweep, second_order(sweep, 2e6, 0.7))
    assert wide / narrow == pytest.approx(2.0, rel=0.03)


def test_response_without_a_crossing_fails():
    sweep = np.array([0.5e6, 1e6, 2e6])
    with pytest.raises(TraceError):
        trace.bandwidth_hz(sweep, [0.5, 1.0, -1.0])
    # a dead loop does not follow the reference at all
    with pytest.raises(TraceError):
        trace.bandwidth_hz(sweep, [-30.0, -35.0, -40.0])
    with pytest.raises(TraceError):
        trace.peaking_db(sweep, [0.5, float("nan"), -4.0])


def test_phase_transfer_ignores_fb_drift(tmp_path):
    columns = modulated(tmp_path, 1.0e6, 0.8 * np.exp(-0.5j))
    # fb still pulling in: 0.2 ps a cycle of drift on top of the response
    columns["fb_ns"] = columns["fb_ns"] + 2e-4 * np.arange(columns["fb_ns"].size)
    gain = trace.phase_transfer(columns, 1.0e6, first_ns=1000.0)
    assert abs(gain) == pytest.approx(0.8, rel=0.01)
