import numpy as np
import pytest

from taimen import dco_start
from taimen.dco_start import StartError

FINAL = 1.2e9


def edges_with(frequency_of, start=0.0, stop=300e-9):
    """Rising edges of a clock whose frequency at time t is frequency_of(t)."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1.0 / frequency_of(edges[-1]))
    return np.array(edges)


def settling(tau, error=0.05, after=20e-9):
    return lambda time: FINAL * (1 - error * np.exp(-max(time - after, 0) / tau))


# KNOWN ANSWERS
def test_exponential_settling_gives_its_known_time():
    tau = 10e-9
    edges = edges_with(settling(tau))
    # 5% decays to 0.1% after tau ln 50; the figure is the end of the last period outside
    expected = tau * np.log(50)
    assert dco_start.settle_time(edges, FINAL, 20e-9, span=1) == pytest.approx(expected, abs=1.0 / FINAL)
    # a window of eight periods judges later by about half its length
    assert dco_start.settle_time(edges, FINAL, 20e-9) == pytest.approx(expected + 4 / FINAL, abs=3 / FINAL)


def test_twice_the_time_constant_doubles_the_figure():
    one = dco_start.settle_time(edges_with(settling(10e-9)), FINAL, 20e-9, span=1)
    two = dco_start.settle_time(edges_with(settling(20e-9)), FINAL, 20e-9, span=1)
    assert two == pytest.approx(2 * one, rel=0.05)


def test_an_error_of_either_sign_counts():
    low = dco_start.settle_time(edges_with(settling(10e-9, 0.05)), FINAL, 20e-9)
    high = dco_start.settle_time(edges_with(settling(10e-9, -0.05)), FINAL, 20e-9)
    assert low == pytest.approx(high, abs=2.0 / FINAL)


def test_a_late_excursion_sets_the_figure():
    base = settling(5e-9)

    def kicked(time):
        return base(time) * (1.01 if 150e-9 < time < 152e-9 else 1.0)

    figure = dco_start.settle_time(edges_with(kicked), FINAL, 20e-9)
    assert 130e-9 < figure < 140e-9


def test_the_window_rides_over_alternating_step_jitter():
    settled = edges_with(lambda time: FINAL, start=20e-9)
    jitter = settled + np.where(np.arange(settled.size) % 2, 0.7e-12, -0.7e-12)
    assert dco_start.settle_time(jitter, FINAL, 20e-9) == 0.0
    with pytest.raises(StartError):
        dco_start.settle_time(jitter, FINAL, 20e-9, span=1)


def test_a_clock_settled_from_the_start_scores_zero():
    edges = edges_with(lambda time: FINAL, start=20e-9)
    assert dco_start.settle_time(edges, FINAL, 20e-9) == 0.0


def test_a_final_value_off_by_more_than_the_band_fails():
    edges = edges_with(settling(10e-9))
    with pytest.raises(StartError):
        dco_start.settle_time(edges, FINAL * 1.002, 20e-9)


def test_too_few_periods_fail():
    edges = edges_with(lambda time: FINAL, stop=3e-9)
    with pytest.raises(StartError):
        dco_start.settle_time(edges, FINAL, 0.0)


def test_garbled_edges_fail():
    with pytest.raises(StartError):
        dco_start.settle_time(np.array([0.0, 2e-9, 1e-9, 3e-9] * 5), FINAL, 0.0)
    with pytest.raises(StartError):
        dco_start.settle_time(edges_with(lambda time: FINAL), float("nan"), 0.0)


def test_mean_frequency_counts_whole_periods():
    edges = np.arange(0, 100e-9, 1 / FINAL)
    assert dco_start.mean_frequency(edges, 10e-9, 90e-9) == pytest.approx(FINAL, rel=1e-9)
    with pytest.raises(StartError):
        dco_start.mean_frequency(edges, 10e-9, 11e-9)


# SURVEY
def test_band_for_interpolates_the_survey():
    frequencies = [0.5e9, 1.0e9, 1.4e9, 1.7e9, 1.9e9, 2.2e9, 2.5e9]
    assert dco_start.band_for(frequencies) == 12      # 1.2 GHz halfway from band 8 to 16


@pytest.mark.parametrize("frequencies", [[0.5e9, 1.0e9, 0.9e9, 1.7e9, 1.9e9, 2.2e9, 2.5e9],
                                         [1.3e9, 1.4e9, 1.5e9, 1.6e9, 1.9e9, 2.2e9, 2.5e9],
                                         [0.5e9, 1.0e9]])
def test_a_bad_survey_fails(frequencies):
    with pytest.raises(StartError):
        dco_start.band_for(frequencies)


def test_codes_drive_the_ports():
    levels = dco_start.code_levels(37, 5, 6)
    assert [levels[f"coarse[{bit}]"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert sum(levels[f"fine_th[{index}]"] for index in range(31)) == 5 and levels["fine_th[4]"] == 1
    assert [levels[f"fine_sub[{bit}]"] for bit in range(3)] == [0, 1, 1]


# FIGURES
def test_figures_take_the_worst_code_in_either_order():
    results = [{"en_s": 10e-9, "ramp_s": 0.1e-6, "pd_s": 0.05e-6}, {"en_s": 30e-9},
               {"en_s": 20e-9, "ramp_s": 0.25e-6, "pd_s": 0.02e-6}]
    for order in (results, results[::-1]):
        out = dco_start.figures(order)
        assert out["dco_start_en_ns"] == pytest.approx(30)
        assert out["dco_start_ramp_us"] == pytest.approx(0.25)


@pytest.mark.parametrize("ramp, cycle", [(0.12e-6, 0.21e-6), (0.21e-6, 0.12e-6)])
def test_the_ramp_row_takes_the_worse_of_ramp_and_power_down(ramp, cycle):
    out = dco_start.figures([{"en_s": 10e-9, "ramp_s": ramp, "pd_s": cycle}])
    assert out["dco_start_supply_ramp_us"] == pytest.approx(ramp * 1e6)
    assert out["dco_start_power_down_us"] == pytest.approx(cycle * 1e6)
    assert out["dco_start_ramp_us"] == pytest.approx(0.21)


def test_figures_without_a_ramp_or_a_power_down_fail():
    with pytest.raises(StartError):
        dco_start.figures([{"en_s": 10e-9}])
    with pytest.raises(StartError):
        dco_start.figures([{"en_s": 10e-9, "ramp_s": 0.1e-6}])
    with pytest.raises(StartError):
        dco_start.figures([{"en_s": 10e-9, "pd_s": 0.1e-6}])


# POWER-DOWN CYCLE
def power_down_cycle(tau, error=0.05, restart=40e-9, stop=None):
    """Edges of a clock that stops while pd is high and, restart after pd falls, settles with tau."""
    fall = dco_start.PD_RISE + dco_start.PD_HIGH
    before = edges_with(lambda time: FINAL, start=0.0, stop=dco_start.PD_RISE)
    after = edges_with(lambda time: FINAL * (1 - error * np.exp(-(time - fall - restart) / tau)),
                       start=fall + restart, stop=stop or fall + restart + 400e-9)
    return np.concatenate([before, after]), fall


def test_power_down_cycle_known_answer():
    tau = 20e-9
    edges, fall = power_down_cycle(tau)
    # 5% from the restart decays to 0.1% after tau ln 50, and the eight-period window adds about half its length
    expected = 40e-9 + tau * np.log(50) + 4 / FINAL
    assert dco_start.settle_time(edges, FINAL, fall + dco_start.EDGE / 2) == pytest.approx(expected, abs=3 / FINAL)


def test_power_down_cycle_that_never_settles_fails():
    edges, fall = power_down_cycle(20e-9, restart=40e-9)
    with pytest.raises(StartError):
        dco_start.settle_time(edges, FINAL * 1.003, fall + dco_start.EDGE / 2)


def test_a_clock_that_never_restarts_after_pd_fails():
    edges, fall = power_down_cycle(20e-9)
    with pytest.raises(StartError):
        dco_start.settle_time(edges[edges < fall], FINAL, fall + dco_start.EDGE / 2)


def test_the_pd_source_holds_the_cycle_in_both_parts():
    corner = FakeCorner()
    first = dco_start.pd_source(corner)
    assert first == (f"Vpd pd_src 0 pwl(0 0 {dco_start.PD_RISE:.6e} 0 {dco_start.PD_RISE + dco_start.EDGE:.6e} 1.71 "
                     f"{dco_start.PD_RISE + dco_start.PD_HIGH:.6e} 1.71 "
                     f"{dco_start.PD_RISE + dco_start.PD_HIGH + dco_start.EDGE:.6e} 0)")
    second = dco_start.pd_source(corner, dco_start.PD_RISE + dco_start.PD_HIGH - dco_start.PD_LEAD)
    assert second == (f"Vpd pd_src 0 pwl(0 1.71 {dco_start.PD_LEAD:.6e} 1.71 "
                      f"{dco_start.PD_LEAD + dco_start.EDGE:.6e} 0)")
    deck = dco_start.pd_deck(corner, 12, 16, "pd", [".ic v(xdco.n1)=0.5"], 16e-12)
    assert "Rpd pd pd_src 1k" in deck and " uic" in deck and ".tran 1.6000e-11 " in deck


# STEP
@pytest.mark.parametrize("hertz", [0.195e9, 0.8e9, 1.2e9, 2.0e9, 3.1e9])
def test_a_code_step_gives_fifty_steps_a_period_off_the_grid(hertz):
    step = dco_start.code_step(hertz)
    steps = 1 / (hertz * step)
    assert steps >= 50 and step <= dco_start.STEP * (1 + 1e-9)
    assert steps - np.floor(steps) == pytest.approx(dco_start.GRID_SHIFT, abs=1e-6)


def test_the_step_check_quarters_the_step_down_to_two_ps():
    assert dco_start.checked_step(16e-12, quarter=True) == pytest.approx(4e-12)
    assert dco_start.checked_step(6.4e-12, quarter=True) == pytest.approx(2e-12)
    assert dco_start.checked_step(16e-12) == pytest.approx(16e-12)
    with pytest.raises(StartError):
        dco_start.code_step(float("nan"))


def test_estimates_lie_above_each_code():
    frequencies = [0.3e9, 0.9e9, 1.3e9, 1.6e9, 1.8e9, 2.1e9, 2.4e9]
    low, middle, top = dco_start.estimates(frequencies, [(0, 0), (12, 16), (63, 31)])
    assert low == pytest.approx(0.33e9) and middle == pytest.approx(1.43e9) and top == pytest.approx(2.64e9)


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert dco_start.main([]) != 0
    assert " = " not in capsys.readouterr().out


# RAMP HANDOVER
def test_initial_conditions_hold_every_node_at_its_last_value():
    data = {"time": np.array([0.0, 1e-9]), "i(vdda)": np.array([1e-3, 2e-3])}
    data.update({f"v(xdco.n{index})": np.array([0.0, 0.1 * index]) for index in range(12)})
    cards = dco_start.initial_conditions(data)
    assert len(cards) == 12
    assert ".ic v(xdco.n3)=0.3" in cards
    assert not any("vdda" in card or "time" in card for card in cards)


def test_initial_conditions_of_a_garbled_state_fail():
    nodes = {f"v(n{index})": np.array([0.5]) for index in range(12)}
    with pytest.raises(StartError):
        dco_start.initial_conditions({**nodes, "v(n3)": np.array([np.nan])})
    with pytest.raises(StartError):
        dco_start.initial_conditions({"time": np.array([0.0]), "v(n1)": np.array([0.5])})


class FakeCorner:
    vdd = 1.71
    header = "header.spice"
    netlist = "cells.spice"

    def cell_text(self):
        ports = ["vdd", "vss", "pd", "iref", "en"] + [f"coarse[{bit}]" for bit in range(5, -1, -1)] + \
            [f"fine_th[{index}]" for index in range(30, -1, -1)] + [f"fine_sub[{bit}]" for bit in range(2, -1, -1)]
        return ".subckt dco_core " + " ".join(ports + ["clk"]) + "\n.ends\n"


def test_the_second_part_of_the_ramp_takes_over_where_the_first_stops():
    corner = FakeCorner()
    first = dco_start.ramp_start_deck(corner, 12, 16, "a")
    second = dco_start.ramp_deck(corner, 12, 16, "b", [".ic v(xdco.n1)=0.5"], 16e-12)
    level = corner.vdd * dco_start.HANDOVER / dco_start.RAMP
    assert f"Vdda vdda 0 pwl(0 {level:.6g} {dco_start.RAMP - dco_start.HANDOVER:.6e} 1.71)" in second
    assert f".tran {dco_start.COARSE_STEP:.3e} {dco_start.HANDOVER:.6e}" in first
    assert " uic" in second and ".ic v(xdco.n1)=0.5" in second
    # the first judged window ends after the ramp, so the handover must come well before it
    assert dco_start.HANDOVER <= dco_start.RAMP - 0.1e-6
    assert f"stop when time > {dco_start.RAMP - dco_start.HANDOVER:.6e}" in second


def test_an_en_run_lasts_its_periods_or_its_least_span():
    corner = FakeCorner()
    slow = dco_start.en_deck(corner, 0, 0, "slow", 0.2e9)
    fast = dco_start.en_deck(corner, 63, 31, "fast", 2.0e9)
    assert f" {dco_start.EN_AT + dco_start.EN_PERIODS / 0.2e9:.6e} 0 " in slow
    assert f" {dco_start.EN_AT + dco_start.EN_RUN:.6e} 0 " in fast


def test_a_port_the_bench_does_not_know_fails():
    class Unknown(FakeCorner):
        def cell_text(self):
            return super().cell_text().replace(" pd ", " pd trim ")

    with pytest.raises(StartError):
        dco_start.reference_deck(Unknown(), 0, 0, "reference")
