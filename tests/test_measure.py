import numpy as np
import pytest

from taimen import measure
from taimen.measure import (agreement_pct, average_power, duty_cycle, edges_per_period, lock_error,
                            ones_count, reference_spur, sample, step_time_constant, tdc_decode,
                            tdc_errors, tdc_words, window_frequencies)
from taimen.waveform import WaveformError, crossings

VDD = 1.8


def square(period, duty, cycles, step=1e-12, edge=20e-12):
    time = np.arange(0.0, cycles * period, step)
    phase = (time % period) / period
    value = np.where(phase < duty, VDD, 0.0)
    # finite edges, so crossings interpolate
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(value, kernel, mode="same")


# CROSSINGS
def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75])


def test_crossings_refuse_nan():
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.5)


# TDC ERROR AND LOCK ERROR
def tdc_bits(ones_per_sample):
    time = np.arange(len(ones_per_sample), dtype=float)
    bits = [np.array([VDD if ones > index else 0.0 for ones in ones_per_sample])
            for index in range(16)]
    return time, bits


def test_tdc_errors_count_ones_about_eight():
    time, bits = tdc_bits([8, 12, 3, 16, 0])
    assert list(tdc_errors(time, bits, time, VDD)) == [0, 4, -5, 8, -8]


def test_tdc_errors_need_sixteen_bits():
    time, bits = tdc_bits([8, 8])
    with pytest.raises(WaveformError):
        tdc_errors(time, bits[:15], time, VDD)


def word(ones, reverse=False):
    bits = [int(ones > index) for index in range(16)]
    return bits[::-1] if reverse else bits


def test_tdc_decode_reads_thermometer_words():
    errors, saturated = tdc_decode([word(8), word(12), word(3), word(16), word(0)])
    assert list(errors) == [0, 4, -5, 8, -8]
    assert list(saturated) == [False, False, False, True, True]


def test_tdc_decode_takes_a_reversed_word_as_the_falling_edge():
    errors, saturated = tdc_decode([word(4, reverse=True), word(12, reverse=True)])
    assert list(errors) == [8, 8]
    assert all(saturated)


def test_tdc_decode_reads_a_bubble_by_its_ones():
    bubble = word(8)
    bubble[2] = 0
    errors, saturated = tdc_decode([bubble, [0, 1] + [0] * 14])
    assert list(errors) == [-1, -7]
    assert not any(saturated)


def test_tdc_decode_refuses_garbled_words():
    with pytest.raises(WaveformError):
        tdc_decode([word(8)[:15]])
    with pytest.raises(WaveformError):
        tdc_decode([[2] + word(8)[1:]])
    with pytest.raises(WaveformError):
        tdc_decode(np.zeros((0, 16)))


def test_tdc_words_sample_each_bit_in_order():
    time, bits = tdc_bits([3, 12])
    words = tdc_words(time, bits, time, VDD)
    assert words.tolist() == [word(3), word(12)]


def test_lock_error_takes_worst_window_in_either_order():
    first_worse = np.array([0, 3, -1, 0, 1, -1])
    second_worse = np.array([0, 1, 0, 0, -3, 1])
    windows = [(0, 3), (3, 6)]
    assert lock_error(first_worse, windows) == 3
    assert lock_error(second_worse, windows) == 3
    assert lock_error(np.array([0, -2, 0, 1]), [(0, 2), (2, 4)]) == 2


def test_lock_error_refuses_short_record():
    with pytest.raises(WaveformError):
        lock_error(np.zeros(100), [(60, 100), (180, 220)])


def test_sample_refuses_times_outside():
    with pytest.raises(WaveformError):
        sample([0.0, 1.0], [0.0, 1.0], [2.0])


# FB TIMING
def test_ones_count_reads_each_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.0, VDD, VDD])
    falling = np.array([VDD, VDD, 0.0, 0.0])
    assert list(ones_count(time, [rising, falling, rising], [0.5, 2.5], VDD)) == [1, 2]


def test_ones_count_refuses_no_bits():
    with pytest.raises(WaveformError):
        ones_count([0.0, 1.0], [], [0.5], VDD)


def test_edges_per_period_counts_each_period():
    clock = np.arange(60) * 0.8e-9 + 0.05e-9
    fb = clock[[2, 14, 26, 37]] + 0.15e-9
    assert list(edges_per_period(fb, clock)) == [12, 12, 11]


def test_edges_per_period_refuses_short_clock_record():
    clock = np.arange(20) * 0.8e-9
    with pytest.raises(WaveformError):
        edges_per_period([1e-9, 30e-9], clock)


def test_edges_per_period_refuses_missing_input():
    with pytest.raises(WaveformError):
        edges_per_period([], np.arange(10) * 1e-9)


# SPUR
def edges_with_tone(ratio, cycles, deviation_rad, harmonic=1, frequency=1.2e9):
    period = 1.0 / frequency
    index = np.arange(ratio * cycles + 1)
    theta = deviation_rad * np.sin(2 * np.pi * harmonic * index / ratio + 0.3)
    return index * period - theta * period / (2 * np.pi) + 1e-9


def test_spur_of_known_tone():
    edges = edges_with_tone(12, 60, 0.02)
    assert reference_spur(edges, 12) == pytest.approx(20 * np.log10(0.01), abs=0.05)


def test_spur_ignores_frequency_offset():
    edges = edges_with_tone(12, 60, 0.002)
    ramped = edges * (1 + 1e-3)
    assert reference_spur(ramped, 12) == pytest.approx(-60.0, abs=0.1)


def test_spur_tells_harmonics_apart():
    edges = edges_with_tone(12, 60, 0.02, harmonic=2)
    assert reference_spur(edges, 12, harmonic=1) < -100
    assert reference_spur(edges, 12, harmonic=2) == pytest.approx(-40.0, abs=0.05)


def test_spur_refuses_partial_cycles():
    with pytest.raises(WaveformError):
        reference_spur(edges_with_tone(12, 60, 0.02)[:-5], 12)


def test_spur_refuses_unordered_edges():
    edges = edges_with_tone(12, 10, 0.0)
    edges[[3, 4]] = edges[[4, 3]]
    with pytest.raises(WaveformError):
        reference_spur(edges, 12)


# DUTY
def test_duty_of_known_square():
    time, value = square(1e-9, 0.40, 20)
    assert duty_cycle(time, value, VDD / 2) == pytest.approx(40.0, abs=0.2)


def test_duty_not_swapped():
    time, value = square(1e-9, 0.40, 20)
    assert duty_cycle(time, VDD - value, VDD / 2) == pytest.approx(60.0, abs=0.2)


def test_duty_refuses_flat_line():
    with pytest.raises(WaveformError):
        duty_cycle(np.linspace(0, 1e-9, 100), np.zeros(100), VDD / 2)


# POWER
def test_power_of_constant_current():
    time = np.linspace(0.0, 100e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert average_power(time, current, 1.8, 10e-9, 90e-9) == pytest.approx(1.8e-3)


def test_power_averages_over_window_only():
    time = np.linspace(0.0, 100e-9, 1001)
    current = np.where(time < 50e-9, -2e-3, -1e-3)
    assert average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(1.8e-3)
    assert average_power(time, current, 1.8, 0.0, 100e-9) == pytest.approx(2.7e-3, rel=1e-3)


def test_power_refuses_window_outside():
    time = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(WaveformError):
        average_power(time, -np.ones_like(time), 1.8, 50e-9, 200e-9)


# START OF THE DCO
def test_window_frequencies_of_a_known_clock():
    edges = np.arange(200) / 1.2e9 + 0.1e-9
    edges[edges > 80e-9] = 80e-9 + (edges[edges > 80e-9] - 80e-9) / 1.001
    frequencies = window_frequencies(edges, np.arange(0, 150e-9, 10e-9))
    assert frequencies[0] == pytest.approx(1.2e9, rel=1e-9)
    assert frequencies[-1] == pytest.approx(1.2012e9, rel=1e-9)


def test_window_frequencies_refuse_an_empty_window():
    with pytest.raises(WaveformError):
        window_frequencies(np.arange(10) * 1e-9, [0.0, 5e-9, 5.5e-9, 50e-9])


def stepped_clock(tau, step_time=30e-9, old=1.2e9, new=1.2012e9):
    """Rising edges of a clock whose frequency moves to new after step_time with time constant tau."""
    time = np.arange(0.0, 60e-9, 0.1e-12)
    after = np.clip(time - step_time, 0.0, None)
    lag = 1.0 - np.exp(-after / tau) if tau > 0 else (time >= step_time).astype(float)
    cycles = np.cumsum(old + (new - old) * lag) * 0.1e-12
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_step_time_constant_known_answer():
    assert step_time_constant(stepped_clock(2e-9), 30e-9, 14e-9) == pytest.approx(2e-9, rel=0.02)
    assert step_time_constant(stepped_clock(0.5e-9), 30e-9, 6e-9) == pytest.approx(0.5e-9, rel=0.02)
    assert step_time_constant(stepped_clock(0.0), 30e-9, 6e-9) == pytest.approx(0.0, abs=20e-12)


def test_step_time_constant_of_a_falling_step():
    edges = stepped_clock(2e-9, new=1.1988e9)
    assert step_time_constant(edges, 30e-9, 14e-9) == pytest.approx(2e-9, rel=0.02)


def test_step_time_constant_through_a_repeating_pattern():
    edges = stepped_clock(1e-9)
    # every third period 0.5 ps longer, every other one 0.5 ps shorter, as a divider's load can do
    pattern = np.cumsum(np.where(np.arange(edges.size) % 3 == 0, 0.5e-12, -0.25e-12))
    assert step_time_constant(edges + pattern, 30e-9, 8e-9) == pytest.approx(1e-9, rel=0.05)


def test_step_time_constant_refuses_no_step():
    with pytest.raises(WaveformError):
        step_time_constant(np.arange(60) / 1.2e9, 30e-9, 6e-9)
    with pytest.raises(WaveformError):
        step_time_constant(stepped_clock(2e-9)[:30], 30e-9, 6e-9)


# AGREEMENT
def test_agreement_of_known_responses():
    transistor = 100.0 * np.exp(-np.arange(60) / 10.0)
    assert agreement_pct(transistor, transistor) == 0.0
    assert agreement_pct(transistor, 1.1 * transistor) == pytest.approx(
        10.0 * np.sqrt(np.mean(np.exp(-np.arange(60) / 5.0))), rel=1e-9)
    # a model twice as large fails the 20% row, a reversed one by far
    assert agreement_pct(transistor, 2.0 * transistor) == pytest.approx(
        100.0 * np.sqrt(np.mean(np.exp(-np.arange(60) / 5.0))), rel=1e-9)
    assert agreement_pct(transistor, 2.0 * transistor) > 20.0
    assert agreement_pct(transistor, -transistor) > 40.0


def test_agreement_is_taken_against_the_transistor_peak():
    transistor = np.array([100.0, 50.0, 0.0, 0.0])
    model = np.array([50.0, 50.0, 0.0, 0.0])
    assert agreement_pct(transistor, model) == pytest.approx(25.0)
    assert agreement_pct(model, transistor) == pytest.approx(50.0)


def test_agreement_refuses_garbled_input():
    with pytest.raises(WaveformError):
        agreement_pct(np.ones(60), np.ones(59))
    with pytest.raises(WaveformError):
        agreement_pct(np.zeros(60), np.ones(60))
    with pytest.raises(WaveformError):
        agreement_pct(np.ones(60), np.full(60, np.nan))


def alternating_clock(mean_hz, spread, count, first=1e-9):
    """Rising edges whose periods alternate spread above and below 1/mean_hz."""
    periods = (1 + spread * (-1) ** np.arange(count)) / mean_hz
    return first + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("parity", [0, 1])
def test_even_window_cancels_alternate_periods_in_either_parity(parity):
    edges = alternating_clock(1.2e9, 5e-4, 40)[parity:]
    window = np.array([edges[0] - 10e-12, edges[0] - 10e-12 + 10e-9])
    even = window_frequencies(edges, window, even=True)[0]
    assert 1e6 * (even / 1.2e9 - 1) == pytest.approx(0.0, abs=1.0)
    odd = window_frequencies(edges, window)[0]
    assert abs(1e6 * (odd / 1.2e9 - 1)) > 30


def test_even_window_known_answer_and_short_or_garbled_input():
    edges = 1e-9 + np.arange(30) / 1.19e9
    assert window_frequencies(edges, [0.0, 20e-9], even=True)[0] == pytest.approx(1.19e9, rel=1e-9)
    with pytest.raises(WaveformError):
        window_frequencies(edges, [0.0, 1e-9 + 1.5 / 1.19e9], even=True)
    with pytest.raises(WaveformError):
        window_frequencies(edges[::-1], [0.0, 20e-9], even=True)
    with pytest.raises(WaveformError):
        window_frequencies(np.array([1e-9, np.nan, 3e-9, 4e-9]), [0.0, 20e-9], even=True)


# LOOP GAIN
def test_tdc_step_of_a_known_quantiser():
    phases = np.linspace(-60e-12, 75e-12, 41)
    errors = np.floor(phases / 20e-12 + 0.5)
    assert measure.quantiser_step(phases, errors) == pytest.approx(20e-12, rel=0.02)
    assert measure.quantiser_step(phases[::-1], errors[::-1]) == pytest.approx(20e-12, rel=0.02)


def test_tdc_step_refuses_garbled_samples():
    phases = np.linspace(-60e-12, 75e-12, 41)
    errors = np.floor(phases / 20e-12 + 0.5)
    with pytest.raises(WaveformError, match="reach"):
        measure.quantiser_step(phases, -errors)
    with pytest.raises(WaveformError):
        measure.quantiser_step(np.append(phases, np.nan), np.append(errors, 0))
    with pytest.raises(WaveformError):
        measure.quantiser_step(phases, errors[:-1])
    with pytest.raises(WaveformError, match="need two"):
        measure.quantiser_step(phases[:5], errors[:5])


def test_linear_gain_of_a_known_line_in_either_order():
    codes = np.array([18.25, 18.5, 18.375, 18.625, 18.4])
    hertz = 1.2e9 + 3.7e6 * (codes - 18.4)
    assert measure.linear_gain(codes, hertz, 0.125) == pytest.approx(3.7e6, rel=1e-9)
    assert measure.linear_gain(codes[::-1], hertz[::-1], 0.125) == pytest.approx(3.7e6, rel=1e-9)
    assert measure.linear_gain(codes, 1.2e9 - 3.7e6 * (codes - 18.4), 0.125) == pytest.approx(-3.7e6, rel=1e-9)


def test_linear_gain_refuses_codes_that_hardly_move_and_garbled_input():
    codes = np.array([18.25, 18.3, 18.28, 18.26])
    with pytest.raises(WaveformError, match="span"):
        measure.linear_gain(codes, 1.2e9 + 3.7e6 * codes, 0.125)
    with pytest.raises(WaveformError):
        measure.linear_gain(np.array([18.0, 18.5, 19.0]), np.array([1.2e9, np.nan, 1.21e9]), 0.125)
    with pytest.raises(WaveformError):
        measure.linear_gain(np.array([18.0, 18.5, 19.0]), np.array([1.2e9, 1.21e9]), 0.125)


def test_tdc_step_takes_thresholds_that_move_a_little():
    phases = np.arange(-60e-12, 75e-12, 0.25e-12) + 0.1e-12
    # every other sample sees each threshold 0.6 ps later
    errors = np.floor((phases - 0.6e-12 * (np.arange(phases.size) % 2)) / 20e-12 + 0.5)
    _, low, high = measure.tdc_transitions(phases, errors)
    assert np.all(low > high)
    assert measure.quantiser_step(phases, errors) == pytest.approx(20e-12, rel=0.01)
    with pytest.raises(WaveformError, match="reach"):
        measure.quantiser_step(phases, errors, overlap=0.01)


def schmitt_tdc(phases, step, hysteresis):
    """Errors of a TDC whose thresholds lie hysteresis/2 towards the side it last read."""
    errors, level = [], 0
    for phase in phases:
        while phase > (level + 0.5) * step + 0.5 * hysteresis:
            level += 1
        while phase < (level - 0.5) * step - 0.5 * hysteresis:
            level -= 1
        errors.append(level)
    return np.array(errors, dtype=float)


def previous_of(errors):
    return np.append(np.nan, errors[:-1])


def test_tdc_step_of_a_quantiser_with_memory_swept_both_ways():
    up = np.arange(-55e-12, 75e-12, 1.3e-12)
    phases = np.concatenate([up, up[::-1]])
    errors = schmitt_tdc(phases, 20e-12, 3e-12)
    # 3 ps of memory is more than a tenth of the step
    with pytest.raises(WaveformError, match="reach"):
        measure.quantiser_step(phases, errors)
    step, shown = measure.quantiser_figures(phases, errors, previous=previous_of(errors))
    assert step == pytest.approx(20e-12, rel=0.02)
    assert 1.5e-12 < shown <= 3e-12
    # a TDC without memory shows none
    plain = np.floor(phases / 20e-12 + 0.5)
    _, shown = measure.quantiser_figures(phases, plain, previous=previous_of(plain))
    assert shown <= 0


def test_tdc_with_memory_still_refuses_a_word_out_of_order():
    up = np.arange(-55e-12, 75e-12, 1.3e-12)
    phases = np.concatenate([up, up[::-1]])
    errors = schmitt_tdc(phases, 20e-12, 3e-12)
    swapped = errors.copy()
    swapped[errors == 1], swapped[errors == 2] = 2, 1
    with pytest.raises(WaveformError, match="reach"):
        measure.quantiser_figures(phases, swapped, previous=previous_of(swapped))
    with pytest.raises(WaveformError, match="reach"):
        measure.quantiser_figures(phases, -errors, previous=-previous_of(errors))
    with pytest.raises(WaveformError, match="need two"):
        measure.quantiser_figures(phases, errors, previous=np.full(phases.size, np.nan))
    with pytest.raises(WaveformError):
        measure.quantiser_figures(phases, errors, previous=previous_of(errors)[:-1])


def test_tdc_memory_not_shown_by_a_one_way_sweep_and_unmeasured_from_one_side():
    phases = np.arange(-55e-12, 75e-12, 1.3e-12)
    errors = schmitt_tdc(phases, 20e-12, 3e-12)
    # swept up only, no threshold is crossed from above, so no memory is shown
    step, shown = measure.quantiser_figures(phases, errors, previous=previous_of(errors))
    assert step == pytest.approx(20e-12, rel=0.05)
    assert shown <= 0
    # every sample from below: the other side is never read
    _, shown = measure.quantiser_figures(phases, errors, previous=errors - 1)
    assert shown is None
