import math

import numpy as np
import pytest

from taimen import model_bench
from taimen.fit import BenchError



def columns(errors, states, coarse=17, khat=1603, fb=None):
    count = len(errors)
    ref = 25.0 + 10.0 * np.arange(count)
    return {"cycle": np.arange(count), "ref_ns": ref,
            "fb_ns": ref + 0.3 if fb is None else np.asarray(fb, dtype=float),
            "e": np.asarray(errors), "sat": (np.abs(errors) == 8).astype(int),
            "state": np.asarray(states), "locked": np.zeros(count, dtype=int),
            "ref_lost": np.zeros(count, dtype=int), "cal_fail": np.zeros(count, dtype=int),
            "check_failed": np.zeros(count, dtype=int), "coarse": np.full(count, coarse),
            "fine128": np.full(count, 2347), "khat256": np.full(count, khat)}


def test_worst_in_both_orders_and_a_missing_lock_wins():
    assert model_bench.worst([1.2, 0.8]) == 1.2
    assert model_bench.worst([0.8, 1.2]) == 1.2
    assert math.isinf(model_bench.worst([0.8, math.inf, 1.2]))
    assert math.isnan(model_bench.worst([0.8, math.inf, math.nan]))


def test_analysis_that_finds_no_figure_gives_nan():
    def no_crossing():
        raise model_bench.trace.TraceError("the response never falls to -3 dB")

    def stopped():
        raise model_bench.ModelError("model run failed")

    notes = []
    assert math.isnan(model_bench.failing_as_nan(notes.append, "bw", no_crossing))
    assert notes and "no figure" in notes[0]
    with pytest.raises(model_bench.ModelError):
        model_bench.failing_as_nan(notes.append, "run", stopped)


def test_corrupt_band_lies_sixteen_bands_away():
    for band in (0, 5, 17, 26, 47, 63):
        assert abs(model_bench.corrupt(band) - band) == 16


def test_direct_saturation_counts_from_the_close():
    errors = np.array([8] * 7 + [8] * 30 + [-8] * 4 + [1] * 300)
    states = np.array([1] * 7 + [9] * 334)
    assert model_bench.direct_saturation(columns(errors, states)) == 34


def test_direct_close_with_no_saturation_reads_zero():
    # a design that needs no frequency check would read 0 here and fail stale_direct
    errors = np.array([0] * 7 + [1, 0, -1] * 100)
    states = np.array([1] * 7 + [9] * 300)
    assert model_bench.direct_saturation(columns(errors, states)) == 0


def test_trimmed_state_from_the_end_of_track():
    states = np.array([8] * 100 + [9] * 50)
    band, fine128, khat = model_bench.trimmed_state(columns([0] * 150, states, coarse=5, khat=2460))
    assert (band, fine128) == (5, 2347) and khat == pytest.approx(9.609375)
    with pytest.raises(BenchError):
        model_bench.trimmed_state(columns([0] * 150, np.array([9] * 140 + [8] * 10)))


def test_pm_gain_of_a_loop_that_follows():
    count = 800
    ref = 25.0 + 10.0 * np.arange(count)
    modulation = 0.08 * np.sin(2 * np.pi * 1e6 * ref * 1e-9)
    run = columns([0] * count, [9] * count, fb=ref + 0.3 + 0.5 * modulation)
    run["ref_ns"] = ref + modulation
    assert model_bench.pm_gain_db(run, 1e6) == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_pm_gain_refuses_a_saturated_window():
    count = 800
    errors = np.zeros(count, dtype=int)
    errors[500] = 8
    with pytest.raises(BenchError):
        model_bench.pm_gain_db(columns(errors, [9] * count), 1e6)


def test_temperature_end_from_the_locked_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                      '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.71\ntemp = 125\n')

    class Corner:
        def __init__(self, name, temp):
            self.name, self.temp = name, temp

    assert not model_bench.at_temperature_end(Corner("tt", 27.0), limits)
    assert model_bench.at_temperature_end(Corner("tt", 125.0), limits)
    assert not model_bench.at_temperature_end(Corner("ss", 125.0), limits)
    assert model_bench.at_temperature_end(Corner("ss", -40.0), limits)
    assert not model_bench.at_temperature_end(Corner("scratch", -40.0), limits)
    with pytest.raises(BenchError):
        model_bench.at_temperature_end(Corner("tt", 27.0), tmp_path / "none.toml")


def test_preset_that_does_not_fit_its_registers_is_refused():
    assert model_bench.preset_args(12, 17, 2347, 6.26)["preset_khat256"] == 1603
    with pytest.raises(BenchError):
        model_bench.preset_args(12, 64, 2347, 6.26)
    with pytest.raises(BenchError):
        model_bench.preset_args(12, 17, 4096, 6.26)
    with pytest.raises(BenchError):
        model_bench.preset_args(12, 17, 2347, 300.0)


def test_pm_gain_refuses_a_run_that_ends_before_its_window():
    count = 700
    ref = 25.0 + 10.0 * np.arange(count)
    run = columns([0] * count, [9] * count)
    # in at once, and 500 ns to settle leave 6.5 us, short of 0.3 MHz's two periods
    with pytest.raises(BenchError):
        model_bench.pm_gain_db(run, 0.3e6)
    assert model_bench.pm_window_ns(0.3e6) > ref[-1] - ref[0] - model_bench.PM_SETTLE_NS


# DAC MISMATCH
SPREAD = model_bench.DAC_SPREADS[("ss", -40.0)]


def test_dac_errors_repeat_with_their_seed():
    first = model_bench.dac_errors(3, SPREAD)
    assert np.array_equal(first[0], model_bench.dac_errors(3, SPREAD)[0])
    assert not np.array_equal(first[0], model_bench.dac_errors(4, SPREAD)[0])
    assert first[0].size == 31 and first[1].size == 3


def test_dac_errors_have_the_measured_spread():
    draws = [model_bench.dac_errors(seed, SPREAD) for seed in range(400)]
    units = np.concatenate([units for units, _ in draws])
    subs = np.array([subs for _, subs in draws])
    unit_sigma, sub_mean, sub_sigma = SPREAD
    assert np.std(units) == pytest.approx(unit_sigma, rel=0.03)
    nominal = np.array([0.125, 0.25, 0.5])
    assert np.mean(subs, axis=0) == pytest.approx(np.array(sub_mean) - nominal, abs=0.005)
    assert np.std(subs, axis=0) == pytest.approx(sub_sigma, rel=0.1)


@pytest.mark.parametrize("process, temp, measured", [
    ("tt", 27.0, ("tt", 27.0)), ("ss", 125.0, ("ss", 125.0)), ("ss", -40.0, ("ss", -40.0)),
    ("ss", 27.0, ("ss", -40.0)), ("ss", 100.0, ("ss", 125.0)), ("ff", 125.0, ("ff", -40.0))])
def test_dac_spread_of_the_nearest_condition(process, temp, measured):
    assert model_bench.dac_spread(process, temp) == model_bench.DAC_SPREADS[measured]


def test_dac_spread_of_an_unmeasured_corner_fails():
    with pytest.raises(BenchError):
        model_bench.dac_spread("nokit", 27.0)


def test_carry_of_a_known_die():
    units = np.zeros(31)
    units[5] = -0.2
    carry = model_bench.carries(units, np.zeros(3))
    assert carry[0] == pytest.approx(0.125) and carry[5] == pytest.approx(-0.075)
    # a sub-LSB code 7 worth 0.97 of a unit leaves 0.03
    assert model_bench.carries(np.zeros(31), [0.02, 0.03, 0.045])[0] == pytest.approx(0.03)


def test_dac_errors_file(tmp_path):
    units, subs = model_bench.dac_errors(1, SPREAD)
    model_bench.write_dac_errors(tmp_path / "dac.txt", units, subs)
    lines = [line.split() for line in (tmp_path / "dac.txt").read_text().splitlines()
             if not line.startswith("#")]
    assert [line[0] for line in lines] == ["unit"] * 31 + ["sub"] * 3
    assert [int(line[1]) for line in lines] == list(range(31)) + [0, 1, 2]
    assert float(lines[4][2]) == pytest.approx(units[4], abs=1e-5)
