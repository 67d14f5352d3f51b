"""The fine DAC Monte Carlo's analysis on synthetic currents, and its refusals."""
import numpy as np
import pytest

from taimen import dac_mismatch as mc


def currents(units, subs, reference=10e-6, unit=1e-7):
    return np.concatenate([[reference], reference + unit * np.asarray(units), reference + unit * np.asarray(subs)])


def test_steps_in_units_of_the_die_mean():
    units = np.full(mc.UNITS, 2.0)
    units[0] = 2.2
    steps = mc.die_steps(currents(units, [0.25, 0.5, 1.0]))
    mean = np.mean(units)
    assert steps[0] == pytest.approx(2.2 / mean)
    assert steps[mc.UNITS:] == pytest.approx(np.array([0.25, 0.5, 1.0]) / mean)


def test_a_cell_that_lowers_the_current_is_refused():
    units = np.ones(mc.UNITS)
    units[5] = -1.0
    with pytest.raises(mc.MismatchError):
        mc.die_steps(currents(units, [0.125, 0.25, 0.5]))


def test_figures_of_known_dies():
    generator = np.random.default_rng(3)
    dies = []
    for _ in range(400):
        units = 1.0 + 0.05 * generator.standard_normal(mc.UNITS)
        units /= np.mean(units)
        dies.append(np.concatenate([units, [0.11, 0.22, 0.46]]))
    result = mc.figures(np.array(dies))
    assert result["unit_sigma"] == pytest.approx(0.05, rel=0.03)
    assert result["sub_mean"] == pytest.approx([0.11, 0.22, 0.46])
    assert result["carry_mean"] == pytest.approx(1.0 - 0.79, abs=0.01)


def test_sub_cells_worth_more_than_a_unit_show_backward_carries():
    # Sub-LSB cells wired at twice their weight: 7 sub steps pass the next unit
    units = np.ones(mc.UNITS)
    steps = np.array([np.concatenate([units, [0.25, 0.5, 1.0]])])
    result = mc.figures(steps)
    assert result["carries_below_zero"] == mc.UNITS
    assert result["carry_least"] < 0


def test_unknown_corner_is_refused():
    with pytest.raises(mc.MismatchError):
        mc.corner_of("nokit")


def test_deck_sets_the_seed_and_turns_each_cell_on_alone():
    text = mc.deck("* header", 7, 1.8, 27.0)
    assert ".option seed=7" in text
    for index in range(mc.UNITS):
        assert f"alter vfine_th_{index} dc=1.8" in text
    for index in range(mc.SUBS):
        assert f"alter vfine_sub_{index} dc=1.8" in text
    assert "print repeat" in text
