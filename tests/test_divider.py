import numpy as np
import pytest

from taimen import divider
from taimen.waveform import WaveformError

PERIOD = 1e-9
STEP = PERIOD / 20
VDD = 1.8


def synthesize(ratios, periods=6, depths=None, delay=0.3e-9, clock_scale=1, claimed=None, old_edge=False):
    """A behavioural divider: ratio per segment, a restart mid-segment with its own depth."""
    fb_edges, restarts, segments = [], [], []
    edge = 0
    for index, ratio in enumerate(ratios):
        start = edge
        segments.append((start * PERIOD - 0.5 * PERIOD, claimed[index] if claimed else ratio))
        for _ in range(periods // 2):
            edge += ratio
            fb_edges.append(edge)
        if depths is not None:
            moment = (edge + ratio // 2 + 0.5) * PERIOD
            restarts.append(moment)
            if old_edge:
                fb_edges.append(edge + ratio // 2 + 1)
            edge = edge + ratio // 2 + ratio - depths[index]
            fb_edges.append(edge)
        for _ in range(periods - periods // 2):
            edge += ratio
            fb_edges.append(edge)
    stop = (edge + 4) * PERIOD
    time = np.arange(0, stop, STEP)
    phase = (time / (PERIOD * clock_scale)) % 1
    clock = np.where((phase > 0.05) & (phase <= 0.55), VDD, 0.0)
    fb = np.zeros_like(time)
    for launch in fb_edges:
        fb[(time > launch * PERIOD + delay) & (time <= launch * PERIOD + delay + 0.5 * PERIOD)] = VDD
    restart = np.zeros_like(time)
    for moment in restarts:
        restart[(time > moment) & (time <= moment + 10 * PERIOD)] = VDD
    bits = {name: np.zeros_like(time) for name in ("p2", "p1", "p0")}
    for start, ratio in segments:
        later = time >= start
        for weight, name in ((4, "p2"), (2, "p1"), (1, "p0")):
            bits[name][later] = VDD * (((ratio - 8) // weight) % 2)
    waves = {"vdd": np.full_like(time, VDD), "clk": clock, "fb": fb, "restart": restart, **bits}
    return time, waves


def test_every_ratio_and_the_depth():
    time, waves = synthesize(range(8, 16), depths=[3] * 8)
    periods, depths, delay = divider.measure(time, waves)
    assert divider.ratio_errors(periods) == 0
    assert all(periods[ratio] for ratio in range(8, 16))
    assert depths == [3] * 8
    assert delay == pytest.approx(0.25e-9, abs=0.06e-9)


def test_depth_follows_the_shortened_count():
    time, waves = synthesize([9, 12], depths=[2, 5])
    _, depths, _ = divider.measure(time, waves)
    assert depths == [2, 5]
    time, waves = synthesize([9, 12], depths=[5, 2])
    _, depths, _ = divider.measure(time, waves)
    assert depths == [5, 2]


def test_old_count_edge_after_restart_is_skipped():
    time, waves = synthesize(range(8, 16), depths=[3] * 8, old_edge=True)
    periods, depths, _ = divider.measure(time, waves)
    assert depths == [3] * 8
    assert divider.ratio_errors(periods) == 0


def test_one_wrong_ratio():
    claimed = list(range(8, 16))
    actual = claimed[:3] + [10] + claimed[4:]
    time, waves = synthesize(actual, claimed=claimed)
    periods, _, _ = divider.measure(time, waves)
    assert divider.ratio_errors(periods) == 1
    assert set(periods[11]) == {10}


def test_double_ratio():
    claimed = list(range(8, 16))
    actual = [16] + claimed[1:]
    time, waves = synthesize(actual, claimed=claimed)
    periods, _, _ = divider.measure(time, waves)
    assert divider.ratio_errors(periods) == 1
    assert set(periods[8]) == {16}


def test_half_rate_clock_fails_every_ratio():
    time, waves = synthesize(range(8, 16))
    fast = synthesize(range(8, 16), clock_scale=0.5)[1]["clk"]
    waves["clk"] = fast
    periods, _, _ = divider.measure(time, waves)
    assert divider.ratio_errors(periods) == 8


def test_missing_ratio_is_an_error():
    time, waves = synthesize(range(8, 15))
    periods, _, _ = divider.measure(time, waves)
    assert divider.ratio_errors(periods) == 1


def test_inverted_fb_is_caught():
    time, waves = synthesize(range(8, 16), depths=[3] * 8)
    waves["fb"] = VDD - waves["fb"]
    _, _, delay = divider.measure(time, waves)
    assert delay > 0.7e-9


def test_missing_vector_and_missing_files(tmp_path):
    time, waves = synthesize([8])
    del waves["restart"]
    with pytest.raises(WaveformError):
        divider.measure(time, waves)
    with pytest.raises(WaveformError):
        divider.figures(str(tmp_path))
    assert divider.main(["divider", str(tmp_path)]) == 1


def test_garbled_file(tmp_path):
    (tmp_path / "divider_main.txt").write_text("0 1 2\nnot numbers\n")
    (tmp_path / "divider_fast.txt").write_text("")
    with pytest.raises(WaveformError):
        divider.figures(str(tmp_path))


def test_figures_from_files(tmp_path, capsys):
    for name, depths in (("divider_main.txt", [3] * 8), ("divider_fast.txt", None)):
        time, waves = synthesize(range(8, 16), depths=depths)
        columns = []
        for vector in divider.COLUMNS:
            columns += [time, waves[vector]]
        np.savetxt(tmp_path / name, np.column_stack(columns))
    assert divider.main(["divider", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ratio_errors = 0" in printed
    assert "k_cycles = 3" in printed
    assert "k_spread = 0" in printed
    assert "ratio_errors_fast = 0" in printed
