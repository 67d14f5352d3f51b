import numpy as np
import pytest

from taimen import tdc_sweep
from taimen.tdc_sweep import SweepError

VDD = 1.8
PERIOD = 1.8e-9
EDGE = 20e-12
GRID = 4e-12


def synthetic(thresholds, offsets, delays=None, bubble_at=None, first_offset=None):
    """Pin waveforms of an ideal TDC swept by offsets (fb minus ref, in s).

    Bit i reads high when the offset exceeds thresholds[i], and settles
    delays[i] after the fb edge.
    """
    thresholds = np.asarray(thresholds)
    delays = np.full(16, 200e-12) if delays is None else np.asarray(delays)
    offsets = list(offsets)
    if first_offset is not None:
        offsets = [first_offset] + offsets
    count = len(offsets)
    stop = 1e-9 + (count + 1) * PERIOD
    time = np.arange(0.0, stop, GRID)

    def ramp(points):
        times, levels = zip(*points)
        return np.interp(time, times, levels)

    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle in range(count + 1):
        rise = 1e-9 + cycle * PERIOD
        ref += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + EDGE, 0.0)]
    fb_edges = []
    for cycle, offset in enumerate(offsets):
        rise = 1e-9 + cycle * PERIOD + offset
        fb_edges.append(rise - EDGE / 2)
        fb += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (rise + 400e-12, VDD), (rise + 400e-12 + EDGE, 0.0)]

    waves = {"ref": ramp(ref), "fb": ramp(fb)}
    for bit in range(16):
        levels = [offset > thresholds[bit] for offset in offsets]
        if bubble_at is not None and bit == bubble_at[1]:
            levels[bubble_at[0]] = not levels[bubble_at[0]]
        points = [(0.0, VDD * levels[0])]
        for cycle in range(1, count):
            if levels[cycle] != levels[cycle - 1]:
                start = fb_edges[cycle] + EDGE / 2 + delays[bit]
                points += [(start, VDD * levels[cycle - 1]), (start + EDGE, VDD * levels[cycle])]
        points.append((stop, VDD * levels[-1]))
        waves[f"q{bit}"] = ramp(points)
    return time, waves


def uniform(first=100e-12, step=25e-12):
    return first + step * np.arange(16)


# Thresholds fall half-way between samples, so the transitions come out exactly
OFFSETS = -47.5e-12 + 5e-12 * np.arange(110)


def test_known_step_and_mid():
    time, waves = synthetic(uniform(), OFFSETS)
    result = tdc_sweep.figures(time, waves, VDD / 2)
    assert result["tdc_step_ps"] == pytest.approx(25.0, abs=0.2)
    assert result["tdc_mid_ps"] == pytest.approx(100 + 25 * 7.5, abs=0.5)
    assert result["tdc_dnl_max"] < 0.02
    assert result["tdc_edge01_ps"] == pytest.approx(100.0, abs=0.5)
    assert result["tdc_bubbles"] == 0


def test_mid_is_negative_when_fb_leads():
    offsets = -447.5e-12 + 5e-12 * np.arange(110)
    time, waves = synthetic(uniform(first=-400e-12), offsets)
    result = tdc_sweep.figures(time, waves, VDD / 2)
    assert result["tdc_mid_ps"] == pytest.approx(-400 + 25 * 7.5, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_takes_the_largest_step_error(sign):
    # one step off by 10 ps and the next two by 5 ps the other way
    thresholds = uniform()
    thresholds[4] += sign * 10e-12
    thresholds[5] += sign * 5e-12
    time, waves = synthetic(thresholds, OFFSETS)
    result = tdc_sweep.figures(time, waves, VDD / 2)
    assert result["tdc_dnl_max"] == pytest.approx(0.4, abs=0.02)
    assert result["tdc_step_ps"] == pytest.approx(25.0, abs=0.2)


@pytest.mark.parametrize("slow, slower", [(3, 9), (9, 3)])
def test_resolve_is_the_slowest_bit(slow, slower):
    delays = np.full(16, 200e-12)
    delays[slow] = 300e-12
    delays[slower] = 400e-12
    time, waves = synthetic(uniform(), OFFSETS, delays)
    result = tdc_sweep.figures(time, waves, VDD / 2)
    # q crosses mid-supply half an edge after it starts to move
    assert result["tdc_resolve_ps"] == pytest.approx(400 + 10, abs=3)


def test_extra_first_pulse_keeps_its_own_offset():
    time, waves = synthetic(uniform(), OFFSETS, first_offset=700e-12)
    offsets, ones, _, _ = tdc_sweep.sample(time, waves, VDD / 2)
    assert offsets[0] == pytest.approx(700e-12, abs=2e-12)
    assert ones[0] == 16
    assert tdc_sweep.figures(time, waves, VDD / 2)["tdc_step_ps"] == pytest.approx(25.0, abs=0.2)


def test_bubble_is_counted():
    time, waves = synthetic(uniform(), OFFSETS, bubble_at=(60, 2))
    assert tdc_sweep.figures(time, waves, VDD / 2)["tdc_bubbles"] == 1


def test_sweep_short_of_full_count_fails():
    time, waves = synthetic(uniform(), OFFSETS[:70])
    with pytest.raises(SweepError, match="never reached"):
        tdc_sweep.figures(time, waves, VDD / 2)


def test_uneven_stepping_fails():
    jitter = np.where(np.arange(110) % 2, 15e-12, -15e-12)
    time, waves = synthetic(uniform(), OFFSETS + jitter)
    with pytest.raises(SweepError, match="uniformly"):
        tdc_sweep.figures(time, waves, VDD / 2)


def write_wrdata(path, time, waves):
    columns = []
    for name in tdc_sweep.NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_script_prints_figures(tmp_path, capsys):
    time, waves = synthetic(uniform(), OFFSETS)
    path = tmp_path / "tdc_sweep.txt"
    write_wrdata(path, time, waves)
    assert tdc_sweep.main([str(path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["tdc_step_ps"]) == pytest.approx(25.0, abs=0.2)


def test_script_fails_on_missing_file(tmp_path):
    assert tdc_sweep.main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1


def test_script_fails_on_garbled_file(tmp_path):
    path = tmp_path / "tdc_sweep.txt"
    path.write_text("0 1 2\n1 2 3\nnot numbers\n")
    assert tdc_sweep.main([str(path), "--vdd", "1.8"]) == 1


def test_script_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time, waves = synthetic(uniform(), OFFSETS)
    path = tmp_path / "tdc_sweep.txt"
    write_wrdata(path, time, waves)
    assert tdc_sweep.main([str(path)]) == 1


# SCHEDULED SAMPLES
SCHEDULE = 1e-12 * np.array([700.0, 131.5, 176.0, 172.5, 640.25, 408.0, 59.0, 760.5])
SKEW = 9e-12


def scheduled_waves(slip=None):
    offsets = SCHEDULE + SKEW
    if slip is not None:
        offsets = offsets.copy()
        offsets[slip[0]] += slip[1]
    return synthetic(uniform(), np.append(offsets, 300e-12))


def test_scheduled_samples_take_the_drivers_skew():
    time, waves = scheduled_waves()
    offsets, ones, _, clean = tdc_sweep.sample(time, waves, VDD / 2, SCHEDULE)
    assert offsets == pytest.approx(SCHEDULE + SKEW, abs=0.3e-12)
    assert list(ones) == list(np.searchsorted(uniform(), SCHEDULE + SKEW))
    assert np.all(clean)
    # a skew given from the walk is taken as it is
    offsets, _, _, _ = tdc_sweep.sample(time, waves, VDD / 2, SCHEDULE, skew=9.2e-12)
    assert offsets == pytest.approx(SCHEDULE + 9.2e-12, abs=1e-18)


def test_sample_off_its_schedule_fails():
    time, waves = scheduled_waves(slip=(3, 6e-12))
    with pytest.raises(SweepError, match="schedule"):
        tdc_sweep.sample(time, waves, VDD / 2, SCHEDULE)


def test_schedule_of_another_length_fails():
    time, waves = scheduled_waves()
    with pytest.raises(SweepError, match="scheduled"):
        tdc_sweep.sample(time, waves, VDD / 2, SCHEDULE[:-1])
