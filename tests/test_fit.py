import numpy as np
import pytest

from taimen import fit
from taimen.fit import BenchError


def ring(x):
    """A concave tuning curve like the DCO's, 0.47 to 2.05 GHz over the table."""
    root = np.sqrt(np.asarray(x, dtype=float) + 60.0) - np.sqrt(60.0)
    return 0.47e9 + 1.58e9 * root / (np.sqrt(1099.0) - np.sqrt(60.0))


# DCO TABLE
def test_table_through_the_points_follows_a_smooth_curve():
    points = fit.DCO_POINTS
    table = fit.dco_table(points, ring(fit.table_x(points)))
    rows = np.arange(fit.TABLE_ROWS)
    assert table.size == 1040 and np.all(np.diff(table) > 0)
    # exact at the points, and within 0.1% between them
    assert table[fit.table_x(points).astype(int)] == pytest.approx(ring(fit.table_x(points)))
    assert np.max(np.abs(table / ring(rows) - 1)) < 1e-3
    # the slope, which sets K-hat, within 3% over the range the loop uses
    slope = np.diff(table)[80:700]
    assert np.max(np.abs(slope / np.diff(ring(rows))[80:700] - 1)) < 0.03


def test_table_refuses_a_falling_curve():
    points = fit.DCO_POINTS
    hertz = ring(fit.table_x(points))
    hertz[10] = hertz[11] * 1.001
    with pytest.raises(BenchError):
        fit.dco_table(points, hertz)


def test_table_needs_both_ends():
    points = fit.DCO_POINTS[:-1]
    with pytest.raises(BenchError):
        fit.dco_table(points, ring(fit.table_x(points)))


def test_table_round_trip(tmp_path):
    table = fit.dco_table(fit.DCO_POINTS, ring(fit.table_x(fit.DCO_POINTS)))
    fit.write_table(tmp_path / "t.txt", table, 125)
    temp, again = fit.read_table(tmp_path / "t.txt")
    assert temp == 125 and again == pytest.approx(table, rel=1e-9)
    (tmp_path / "t.txt").write_text("temp_c 27\n0 1e9\n")
    with pytest.raises(BenchError):
        fit.read_table(tmp_path / "t.txt")


def test_points_are_taken_in_order_of_x():
    x = fit.table_x(fit.DCO_POINTS)
    assert np.all(np.diff(x) > 0) and x[0] == 0 and x[-1] == 1039
    assert 28 <= len(fit.DCO_POINTS) <= 32


# PRESETS
def test_presets_on_a_straight_table():
    # 0.5 GHz at x = 0 and 1 MHz a unit: 1.2 GHz is x = 700, band 43 fine 12
    table = 0.5e9 + 1e6 * np.arange(fit.TABLE_ROWS)
    coarse, fine128, khat = fit.presets(table, 1.2e9, 25e-12)
    assert 16 * coarse + fine128 / 128 == pytest.approx(700.0)
    assert 8 <= fine128 / 128 < 24
    # K-hat = Kdco Tref^2 / step = 1e6 * 1e-16 / 25e-12
    assert khat == pytest.approx(4.0)
    with pytest.raises(BenchError):
        fit.presets(table, 3e9, 25e-12)


def test_presets_keep_the_band_with_the_code_nearest_the_middle():
    table = 0.5e9 + 1e6 * np.arange(fit.TABLE_ROWS)
    for target in (0.8e9, 0.9e9, 1.05e9, 1.2e9):
        coarse, fine128, _ = fit.presets(table, target, 25e-12)
        assert 8 <= fine128 / 128 < 24


# DAC LAG
def lagged_edges(tau, before=1.36e9, after=1.384e9, moment=100e-9, stop=130e-9, step=1e-13):
    """Rising edges of a clock whose frequency follows a first-order lag after moment."""
    time = np.arange(80e-9, stop, step)
    frequency = np.where(time < moment, before,
                         after + (before - after) * np.exp(-np.clip(time - moment, 0, None) / tau))
    phase = np.cumsum(frequency) * step
    cycles = np.floor(phase)
    return time[np.nonzero(np.diff(cycles))[0] + 1]


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9])
def test_fit_lag_finds_the_time_constant(tau):
    value, before, after = fit.fit_lag(100e-9, lagged_edges(tau))
    assert value == pytest.approx(tau, rel=0.1)
    assert before == pytest.approx(1.36e9, rel=1e-3)
    assert after == pytest.approx(1.384e9, rel=1e-3)


def test_fit_lag_of_a_falling_step():
    value, before, after = fit.fit_lag(100e-9, lagged_edges(1.2e-9, before=1.384e9, after=1.36e9))
    assert value == pytest.approx(1.2e-9, rel=0.1)
    assert after < before


def test_fit_lag_refuses_a_step_that_did_not_move():
    with pytest.raises(BenchError):
        fit.fit_lag(100e-9, lagged_edges(1e-9, after=1.36e9))
    with pytest.raises(BenchError):
        fit.fit_lag(100e-9, lagged_edges(1e-9)[:3])


# TDC
def test_line_through_transitions():
    steps = 26.7e-12 * np.arange(16) + 80e-12
    quantised = np.round(steps / 12e-12) * 12e-12
    line, residual = fit.line_thresholds(quantised)
    assert line[0] == pytest.approx(80e-12, abs=3e-12)
    assert np.diff(line) == pytest.approx(26.7e-12, rel=0.02)
    assert residual <= 6.1e-12


# A TDC with steps of uneven width, like the schematic's, read at the offsets asked
KNOWN = 1e-12 * np.array([131.3, 174.8, 217.2, 257.9, 301.4, 344.6, 386.1, 432.7, 473.5,
                          516.2, 560.9, 601.1, 643.8, 688.4, 731.0, 778.6])


def ones_at(offsets, transitions=KNOWN):
    return np.searchsorted(transitions, np.asarray(offsets), side="right")


def walk(transitions=KNOWN):
    offsets = fit.TDC_START + fit.TDC_WALK * np.arange(fit.TDC_SAMPLES)
    return offsets, ones_at(offsets, transitions)


def test_bisection_finds_known_transitions_to_1_ps():
    asked = []

    def probe(targets):
        asked.append(len(targets))
        return targets, ones_at(targets)

    transitions, widths, rounds = fit.refine_transitions(*walk(), probe)
    assert np.max(np.abs(transitions - KNOWN)) <= 0.5001e-12
    assert np.all(widths <= 1.000001e-12)
    assert rounds == 4 and asked == [16, 16, 16, 16]


def test_bisection_takes_samples_where_they_land():
    # samples that land a little off their targets take one more round
    def probe(targets):
        reached = targets + 0.13e-12
        return reached, ones_at(reached)

    transitions, widths, rounds = fit.refine_transitions(*walk(), probe)
    assert np.max(np.abs(transitions - KNOWN)) <= 0.5001e-12
    assert np.all(widths <= 1.000001e-12) and rounds == 5


def test_bisection_settles_steps_finer_than_the_walk():
    fine = 200e-12 + 9e-12 * np.arange(16)
    transitions, _, _ = fit.refine_transitions(*walk(fine), lambda t: (t, ones_at(t, fine)))
    assert np.max(np.abs(transitions - fine)) <= 0.5001e-12


def test_a_swapped_edge_fails():
    # a word read on the wrong edge of fb counts down as the offset rises
    offsets, ones = walk()
    with pytest.raises(BenchError, match="fewer than"):
        fit.refine_transitions(offsets, 16 - ones, lambda t: (t, 16 - ones_at(t)))
    # one probe round whose counts fall against the walk's
    with pytest.raises(BenchError, match="fewer than"):
        fit.refine_transitions(offsets, ones, lambda t: (t, 16 - ones_at(t)))


def test_garbled_probe_fails():
    offsets, ones = walk()
    with pytest.raises(BenchError, match="readable"):
        fit.refine_transitions(offsets, ones, lambda t: (t[:-1], ones_at(t[:-1])))
    with pytest.raises(BenchError, match="readable"):
        fit.refine_transitions(offsets, ones, lambda t: (np.full(t.shape, np.nan), ones_at(t)))
    with pytest.raises(BenchError, match="readable"):
        fit.refine_transitions(offsets, ones, lambda t: (t, ones_at(t) + 17))


def test_walk_that_misses_the_last_transition_fails():
    offsets, ones = walk()
    short = offsets < 700e-12
    with pytest.raises(BenchError, match="bracket the transition to 15"):
        fit.refine_transitions(offsets[short], ones[short], lambda t: (t, ones_at(t)))


def test_probe_that_never_narrows_fails():
    offsets, ones = walk()
    stuck = lambda t: (np.full(t.shape, offsets[0]), np.zeros(t.shape, dtype=int))
    with pytest.raises(BenchError, match="not within 1 ps"):
        fit.refine_transitions(offsets, ones, stuck)


def test_probe_deck_places_every_fb_edge():
    offsets = np.array([100e-12, 350e-12, 700e-12])
    deck = fit.probe_deck(DeckCorner(), offsets, "probe")
    pwl = " ".join(line.lstrip("+ ") for line in deck.splitlines()
                   if line.startswith(("Vfb_probe", "+ ")))
    values = [float(word) for word in pwl.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    rises = [time for time, level, after in zip(times, levels, levels[1:]) if level == 0 and after > 0]
    expected = 1e-9 + fit.TDC_PERIOD * np.arange(1, 6) + np.array(
        [fit.TDC_LEAD, *offsets, fit.TDC_START])
    assert rises == pytest.approx(expected, abs=1e-15)
    assert not any(line.startswith(("Vfb_train", "Vfb_first")) for line in deck.splitlines())
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    assert stop > expected[-1] + 500e-12


def test_decks_take_the_benchs_period():
    bench = (fit.ROOT / "benches" / "tdc.sp").read_text()
    assert f"period={fit.TDC_PERIOD * 1e9:g}n" in bench
    # the walk reaches past the last transition at ss
    assert fit.TDC_START + fit.TDC_WALK * (fit.TDC_SAMPLES - 1) > 800e-12


def test_thresholds_file(tmp_path):
    fit.write_thresholds(tmp_path / "th.txt", 1e-12 * (100 + 25 * np.arange(16)))
    values = [float(line) for line in (tmp_path / "th.txt").read_text().splitlines()
              if not line.startswith("#")]
    assert values[0] == 100.0 and values[-1] == 475.0 and len(values) == 16


# CODE SOURCES
def test_code_source_edges_only_where_the_level_changes():
    text = fit.code_source("coarse_0", [(0.0, 1), (10e-9, 1), (20e-9, 0)], 1.8)
    source = text.splitlines()[0]
    # the inverter drives the pin, so the source is low while the code is 1
    assert source == "vcode_coarse_0 an_coarse_0 0 pwl(0.0p 0 20000.0p 0 20080.0p 1.8)"
    assert "sky130_fd_sc_hd__inv_1" in text.splitlines()[1]


# DIVIDER DECK
class DeckCorner:
    vdd = 1.8

    def preamble(self, title, temp=None):
        return title


def test_divider_deck_holds_three_fb_edges_after_restart():
    # the divider's fb need not rise before restart, so the deck must hold the
    # restart's count of N - 3 and two whole periods of N after it
    deck = fit.divider_deck(DeckCorner(), "divider")
    period = 1.0 / 1.2e9
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    stop = float(tran.split()[2])
    rise = (fit.DIVIDER_RESTART + 0.5) * period
    ratio = fit.DIVIDER_RATIO
    assert stop >= rise + (ratio - 3 + 2 * ratio + 1) * period


# SOLVER
def solver_corner(tmp_path, monkeypatch, **options):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return fit.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0,
                      "tt", **options)


def test_klu_only_where_asked(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    options = [line for line in solver_corner(tmp_path, monkeypatch).preamble("* t").splitlines()
               if line.startswith(".options")]
    assert options == [".options method=trap minbreak=1e-15"]
    text = solver_corner(tmp_path, monkeypatch, klu=True).preamble("* t")
    assert ".options method=trap minbreak=1e-15 klu" in text.splitlines()


def fake_ngspice(tmp_path, monkeypatch, log_text):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{log_text}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_a_run_that_did_not_use_klu_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Simulation executed")
    assert solver_corner(tmp_path, monkeypatch).run("plain", "* deck\n")[0]
    with pytest.raises(BenchError, match="KLU"):
        solver_corner(tmp_path, monkeypatch, klu=True).run("lean", "* deck\n")


def test_a_run_with_klu_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Using KLU as Direct Linear Solver")
    text, _ = solver_corner(tmp_path, monkeypatch, klu=True).run("lean", "* deck\n")
    assert "Using KLU" in text


# DCO RUNS
def test_dco_runs_split_the_points_by_band_in_order():
    runs = fit.dco_runs(fit.DCO_POINTS, dac=True)
    assert [point for members, _ in runs for point in members] == list(fit.DCO_POINTS)
    assert [dac for _, dac in runs] == [False, True, False]
    for (members, _), top in zip(runs, fit.DCO_RUN_TOPS):
        assert max(band for band, _ in members) <= top
    stored = fit.dco_runs(fit.STORED_POINTS)
    assert [point for members, _ in stored for point in members] == list(fit.STORED_POINTS)
    assert not any(dac for _, dac in stored)


def test_dco_deck_takes_its_step_from_the_fastest_code():
    segments = fit.dco_schedule([(10, 31), (12, 31), (30, 31)], dac=True, first=fit.DCO_RESTART)
    deck = fit.dco_deck(DeckCorner(), segments, 27.0, "dco_points_2")
    lines = deck.splitlines()
    alters = {line.split()[1]: line for line in lines if line.startswith("alter @vcode_")}
    # band 30 is 011110 and the inverters invert, so a set bit is a source at 0
    assert alters["@vcode_coarse_5[pwl]"].endswith("[ 0 1.8 ]")
    assert alters["@vcode_coarse_1[pwl]"].endswith("[ 0 0 ]")
    assert alters["@vcode_coarse_0[pwl]"].endswith("[ 0 1.8 ]")
    assert alters["@vcode_fine_th_30[pwl]"].endswith("[ 0 0 ]")
    assert len(alters) == 6 + 31
    assert f"let step = (edge_b - edge_a) / 2 / {fit.DCO_STEPS:g}" in lines
    assert f"  let step = {fit.DCO_MAX_STEP:.4g}" in lines
    tran = next(line for line in lines if line.startswith(".tran"))
    assert tran.split()[1] == "1n" and tran.split()[-1] == "{dco_step}"
    # every run keeps the saved vectors alone
    for index, line in enumerate(lines):
        if line == "delete all":
            assert lines[index + 1].startswith("save v(clk)")


def synthetic_raw(path, time, columns):
    names = ["time"] + list(columns)
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([time] + [columns[name] for name in columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


class RawCorner:
    """Writes for each DCO run the clock of a known tuning curve on a grid of steps a period."""

    vdd = 1.8
    temp = 27.0

    def __init__(self, folder, steps=60.0, slow_band=None):
        self.folder = folder
        self.steps = steps
        self.slow_band = slow_band
        self.runs = []

    def preamble(self, title, temp=None):
        return title

    def run(self, name, deck):
        index = int(name.rsplit("_", 1)[1]) - 1
        members, with_dac = fit.dco_runs(fit.DCO_POINTS, dac=True)[index]
        first = fit.DCO_FIRST if index == 0 else fit.DCO_RESTART
        segments = fit.dco_schedule(members, with_dac, first)
        fastest = max(ring(16 * band + fine) for band, fine, *_ in segments)
        step = 1 / (self.steps * fastest)
        if self.slow_band in [band for band, _ in members]:
            step *= 2
        time = np.arange(0.0, segments[-1][3], step)
        # the code lands 0.3 ns into each segment, and the clock follows it at once
        edges = np.array([0.0] + [segment[2] + 0.3e-9 for segment in segments[1:]])
        which = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(segments) - 1)
        hertz = np.array([ring(16 * band + fine) for band, fine, *_ in segments])[which]
        phase = np.concatenate([[0.0], np.cumsum(hertz[:-1] * np.diff(time))])
        code = np.array([segment[1] for segment in segments])[which]
        synthetic_raw(self.folder / f"{name}.raw", time,
                      {"v(clk)": 0.9 + 0.9 * np.sin(2 * np.pi * phase),
                       f"v({fit.DAC_MONITOR})": 1.8 * (code > 8)})
        self.runs.append(name)
        return "", 0.0


def test_dco_run_reads_a_known_tuning_curve(tmp_path):
    corner = RawCorner(tmp_path)
    frequencies, steps = fit.dco_run(corner, fit.DCO_POINTS, 27.0, "dco_points", dac=True)
    assert corner.runs == ["dco_points_1", "dco_points_2", "dco_points_3"]
    assert frequencies == pytest.approx(ring(fit.table_x(fit.DCO_POINTS)), rel=2e-4)
    assert len(steps) == 2
    taus = [fit.fit_lag(moment, edges)[0] for moment, edges in steps]
    assert max(abs(tau) for tau in taus) < 0.02e-9


def test_dco_run_refuses_a_window_under_50_steps_a_period(tmp_path):
    with pytest.raises(BenchError, match="time steps a period"):
        fit.dco_run(RawCorner(tmp_path, steps=80.0, slow_band=63), fit.DCO_POINTS, 27.0, "dco_points", dac=True)


@pytest.mark.parametrize("steps, expected", [(60.0, 60.0), (120.0, 120.0)])
def test_window_steps_is_the_period_over_the_step(steps, expected):
    time = np.arange(0, 20e-9, 1 / (steps * 1e9))
    edges = np.arange(0.5e-9, 20e-9, 1e-9)
    assert fit.window_steps(time, edges, 2e-9, 12e-9) == pytest.approx(expected, rel=1e-6)
