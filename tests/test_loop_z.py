import numpy as np
import pytest

from taimen import loop_z

FREQUENCIES = np.geomspace(1e4, 4.99e7, 8000)
DELAYS = (3.2, 3.45)


# SYNTHETIC RESPONSES

def test_first_order_bandwidth():
    corner = 2.0e6
    magnitude = 1.0 / np.sqrt(1.0 + (FREQUENCIES / corner) ** 2)
    bandwidth, peak = loop_z.bandwidth_peaking(FREQUENCIES, magnitude)
    assert bandwidth == pytest.approx(corner, rel=1e-3)
    assert abs(peak) < 1e-3


def test_second_order_bandwidth_and_peaking():
    natural, damping = 1.0e6, 0.3
    ratio = FREQUENCIES / natural
    magnitude = 1.0 / np.sqrt((1.0 - ratio ** 2) ** 2 + (2.0 * damping * ratio) ** 2)
    bandwidth, peak = loop_z.bandwidth_peaking(FREQUENCIES, magnitude)
    squared = 1.0 - 2.0 * damping ** 2 + np.sqrt((1.0 - 2.0 * damping ** 2) ** 2 + 1.0)
    assert bandwidth == pytest.approx(natural * np.sqrt(squared), rel=1e-3)
    expected_peak = -20.0 * np.log10(2.0 * damping * np.sqrt(1.0 - damping ** 2))
    assert peak == pytest.approx(expected_peak, abs=0.01)


def test_pi_impulse_takes_integral_step_at_once():
    impulse = loop_z.pi_impulse(0.5, 0.01, length=4)
    assert impulse == pytest.approx([0.51, 0.01, 0.01, 0.01])


def test_impulse_from_codes_scales_and_keeps_sign():
    impulse = loop_z.impulse_from_codes([16.0, 15.0, 15.96, 15.96, 15.96], -2.0)
    assert impulse == pytest.approx([0.5, 0.02, 0.02, 0.02])


# KNOWN ANSWERS OF THE LOOP
# Ideal filter with alpha = 0.07 and beta = 1.4e-3, computed here from the
# sampled loop with the code landing 3.2 to 3.45 cycles after its sample:
# 1.975 to 2.027 MHz and 1.75 to 1.79 dB at nominal gain, 1.527 MHz at 0.8
# (delay 3.2) and 2.743 MHz at 1.25 (delay 3.45).

def ideal_sweep(gain):
    return loop_z.sweep_delay(loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA), gain, DELAYS)


def test_nominal_gain():
    low, high, peak = ideal_sweep(1.0)
    assert low / 1e6 == pytest.approx(1.975, abs=0.003)
    assert high / 1e6 == pytest.approx(2.027, abs=0.003)
    assert 1.72 < peak < 1.82


def test_gain_error_ends():
    low, _, _ = ideal_sweep(0.8)
    _, high, _ = ideal_sweep(1.25)
    assert low / 1e6 == pytest.approx(1.527, abs=0.003)
    assert high / 1e6 == pytest.approx(2.743, abs=0.003)


def test_each_delay_alone():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA)
    early, _ = loop_z.loop_figures(impulse, 1.0, 3.2)
    late, _ = loop_z.loop_figures(impulse, 1.0, 3.45)
    assert early / 1e6 == pytest.approx(1.975, abs=0.003)
    assert late / 1e6 == pytest.approx(2.027, abs=0.003)


def test_pipeline_zeros_equal_whole_cycles_of_delay():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA)
    delayed = np.concatenate((np.zeros(3), impulse))
    assert loop_z.loop_figures(delayed, 1.0, 0.3) == pytest.approx(
        loop_z.loop_figures(impulse, 1.0, 3.3), rel=1e-9)


def test_doubled_proportional_gain_is_caught():
    impulse = loop_z.pi_impulse(2 * loop_z.ALPHA, loop_z.BETA)
    bandwidth, _ = loop_z.loop_figures(impulse, 1.0, 3.3)
    assert bandwidth > 4e6


def test_halved_integral_gain_is_caught():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA / 2)
    bandwidth, peak = loop_z.loop_figures(impulse, 1.0, 3.3)
    assert bandwidth < 1.9e6 and peak < 1.2


def test_sign_error_is_unstable():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA)
    with pytest.raises(loop_z.LoopError, match="unstable"):
        loop_z.loop_figures(impulse, -1.0, 3.3)


# WORST OVER DELAY

def test_sweep_picks_the_same_worst_in_either_order():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA)
    forward = loop_z.sweep_delay(impulse, 1.0, (3.2, 3.45))
    backward = loop_z.sweep_delay(impulse, 1.0, (3.45, 3.2))
    assert forward == backward
    assert forward[0] < forward[1]


def test_sweep_peaking_is_the_larger_in_either_order():
    impulse = loop_z.pi_impulse(loop_z.ALPHA, loop_z.BETA)
    _, peak_early = loop_z.loop_figures(impulse, 1.0, 0.2)
    _, peak_late = loop_z.loop_figures(impulse, 1.0, 6.0)
    assert peak_late > peak_early + 0.2
    for delays in ((0.2, 6.0), (6.0, 0.2)):
        assert loop_z.sweep_delay(impulse, 1.0, delays)[2] == max(peak_early, peak_late)


# BAD INPUT

@pytest.mark.parametrize("frequencies, magnitude", [
    ([], []),
    ([1e6, 2e6, 3e6], [1.0, 0.5]),
    ([1e6, 2e6, 3e6], [1.0, np.nan, 0.1]),
    ([3e6, 2e6, 1e6], [1.0, 0.5, 0.1]),
    ([1e6, 2e6, 3e6], [1.0, 0.9, 0.8]),
    ([1e6, 2e6, 3e6], [0.5, 0.4, 0.1]),
])
def test_bad_response_raises(frequencies, magnitude):
    with pytest.raises(loop_z.LoopError):
        loop_z.bandwidth_peaking(np.array(frequencies), np.array(magnitude))


@pytest.mark.parametrize("impulse, delay", [
    ([0.1], 0.8),
    ([0.1, 0.01, np.inf], 0.8),
    ([0.1, 0.01, 0.02], 0.8),
    ([0.1, 0.01, 0.01], 8.5),
    ([0.1, 0.01, 0.01], -0.1),
    ([0.1, 0.01, 0.01], np.nan),
])
def test_bad_loop_raises(impulse, delay):
    with pytest.raises(loop_z.LoopError):
        loop_z.loop_figures(np.array(impulse), 1.0, delay)


def test_no_delay_raises():
    with pytest.raises(loop_z.LoopError):
        loop_z.sweep_delay(loop_z.pi_impulse(0.09, 1.6e-3), 1.0, [])


@pytest.mark.parametrize("text", [
    "",
    "4194304\n4194400\n",
    "# ratio 8 amplitude 4\n1\n2\n3\n4\n",
    "# ratio 8 khat256 1280 amplitude 4\n1\nx\n3\n4\n",
    "# ratio 8 khat256 1280 amplitude 4\n1\n2 3\n3\n4\n",
    "# ratio 8 khat256 1280 amplitude 0\n1\n2\n3\n4\n",
    "# ratio 0 khat256 1280 amplitude 4\n1\n2\n3\n3\n",
])
def test_garbled_response_file_raises(tmp_path, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(loop_z.LoopError):
        loop_z.read_response(path)


def test_missing_response_file_raises(tmp_path):
    with pytest.raises(loop_z.LoopError):
        loop_z.read_response(tmp_path / "absent.txt")


# COMMAND LINE

def test_main_prints_the_table(capsys):
    assert loop_z.main(["--gains", "1.0", "--delays", "3.2"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[1].split()[:3] == ["1.00", "3.20", "1.975"]


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "response.txt"
    path.write_text("# ratio 8 khat256 1280 amplitude 4\n1\nnot a number\n")
    assert loop_z.main(["--response", str(path)]) != 0
    assert capsys.readouterr().out == ""


# BENCH STIMULUS, QUANTISED
# Largest error over cycles 60 to 99 and 180 to 219, as the loop bench takes it.

def bench_lock_error(alpha, beta, delay, drift, fraction):
    errors = loop_z.bench_errors(alpha, beta, delay, drift, fraction=fraction)
    return max(np.abs(errors[60:100]).max(), np.abs(errors[180:220]).max())


@pytest.mark.parametrize("delay", [3.2, 3.45])
@pytest.mark.parametrize("drift", [0.50, 0.56])
def test_chosen_gains_hold_one_step_through_the_bench(delay, drift):
    worst = max(bench_lock_error(loop_z.ALPHA, loop_z.BETA, delay, drift, fraction)
                for fraction in (0.0, 0.37, 0.5, 0.8))
    assert worst == 1


def test_slow_integrator_misses_the_bench():
    assert bench_lock_error(0.075, 6.0e-4, 3.3, 0.53, 0.37) >= 3


def test_bench_errors_start_at_the_phase_step():
    errors = loop_z.bench_errors(loop_z.ALPHA, loop_z.BETA, 3.3, 0.53)
    assert errors[0] == 4 and errors.size == 220


def test_bench_errors_refuse_a_bad_drift():
    with pytest.raises(loop_z.LoopError):
        loop_z.bench_errors(loop_z.ALPHA, loop_z.BETA, 3.3, -0.5)
