import math

import numpy as np
import pytest

from taimen import dco_noise
from taimen.dco_noise import NoiseError
from taimen.spice_run import RunError, derived_cell, instances, subckt_block

PERIOD = 1 / 1.2e9
CHARGE = 0.25e-15
Q_MAX = 10e-15


def isf_shape(phase):
    """Gamma(x), a ring-like ISF with a mean, in the textbook's normalisation."""
    return 0.3 + np.cos(2 * np.pi * phase) + 0.2 * np.sin(4 * np.pi * phase)


def synthetic_runs(gamma=isf_shape, period=PERIOD, charge=CHARGE, cycles=220, quadratic=0.0):
    """Reference and kicked rising edges of an ideal oscillator kicked by the schedule.

    Each kick shifts every later edge at once by -h q T / (2 pi), with
    h = Gamma / Q_MAX, plus a term in q^2 that a +q, -q pair cancels.
    """
    reference = np.arange(cycles) * period
    times, signs = dco_noise.kick_schedule(3.3 * period, period)
    shift = np.zeros(cycles)
    for time, sign in zip(times, signs):
        q = sign * charge
        phase = (time % period) / period
        step = -(gamma(phase) / Q_MAX * q + quadratic * q ** 2) * period / (2 * np.pi)
        shift[reference > time] += step
    return reference, reference + shift, times, signs


# IMPULSE SENSITIVITY
def test_isf_is_recovered_with_its_sign():
    reference, kicked, times, signs = synthetic_runs()
    phases, values, period, spread = dco_noise.isf_from_edges(reference, kicked, times, signs * CHARGE)
    phases, values = dco_noise.pair_average(phases, values)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert spread < 1e-18
    assert values == pytest.approx(isf_shape(phases) / Q_MAX, rel=1e-6, abs=1e-6 / Q_MAX)


def test_an_edge_that_comes_late_is_a_negative_sensitivity():
    reference, kicked, times, signs = synthetic_runs(gamma=lambda phase: -0.5 + 0 * phase)
    phases, values, _, _ = dco_noise.isf_from_edges(reference, kicked, times, signs * CHARGE)
    assert np.all(values < 0)
    assert np.mean(values) == pytest.approx(-0.5 / Q_MAX, rel=1e-6)


def test_pairs_cancel_the_even_order_response():
    reference, kicked, times, signs = synthetic_runs(quadratic=0.2 / (Q_MAX * CHARGE))
    phases, values, _, _ = dco_noise.isf_from_edges(reference, kicked, times, signs * CHARGE)
    one_sign = values[0::2]
    phases, values = dco_noise.pair_average(phases, values)
    assert values == pytest.approx(isf_shape(phases) / Q_MAX, rel=1e-6, abs=1e-6 / Q_MAX)
    assert np.max(np.abs(one_sign - isf_shape(phases) / Q_MAX)) > 0.1 / Q_MAX


def test_a_wrong_charge_gives_a_wrong_isf():
    reference, kicked, times, signs = synthetic_runs()
    phases, values, _, _ = dco_noise.isf_from_edges(reference, kicked, times, signs * 2 * CHARGE)
    phases, values = dco_noise.pair_average(phases, values)
    assert not np.allclose(values, isf_shape(phases) / Q_MAX, rtol=0.1)


def test_a_lost_edge_fails():
    reference, kicked, times, signs = synthetic_runs()
    with pytest.raises(NoiseError):
        dco_noise.isf_from_edges(reference, np.delete(kicked, 150), times, signs * CHARGE)


def test_too_few_edges_fail():
    reference, kicked, times, signs = synthetic_runs(cycles=6)
    with pytest.raises(NoiseError):
        dco_noise.isf_from_edges(reference, kicked, times, signs * CHARGE)


def test_a_zero_charge_fails():
    reference, kicked, times, signs = synthetic_runs()
    with pytest.raises(NoiseError):
        dco_noise.isf_from_edges(reference, kicked, times, 0 * signs)


def test_grid_interpolation_wraps_the_cycle():
    phases = np.array([0.05, 0.3, 0.55, 0.8])
    grid = dco_noise.on_grid(phases, np.array([1.0, 2.0, 3.0, 4.0]), points=4)
    assert grid[0] == pytest.approx(4 + (1 - 4) * 0.2 / 0.25)   # 0.8 is -0.2, next is 0.05


# PHASE NOISE
def test_white_source_gives_the_textbook_phase_noise():
    """L = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) for a white current into one node."""
    reference, kicked, times, signs = synthetic_runs()
    phases, values, _, _ = dco_noise.isf_from_edges(reference, kicked, times, signs * CHARGE)
    h = dco_noise.on_grid(*dco_noise.pair_average(phases, values))
    white = 4e-23
    density = dco_noise.cyclo_frequency_noise(h, np.full(h.size, white), np.zeros((h.size, 1)))
    offsets = np.array([1e5, 1e6, 1e7])
    level = dco_noise.phase_noise_dbc(offsets, np.full(3, density[0]))
    grid = np.linspace(0, 1, 100001)[:-1]
    gamma_rms2 = np.mean(isf_shape(grid) ** 2)
    textbook = 10 * np.log10(gamma_rms2 * white / (2 * Q_MAX ** 2 * (2 * np.pi * offsets) ** 2))
    assert level == pytest.approx(textbook, abs=0.1)


def test_flicker_rises_by_the_isf_mean():
    h = np.full(dco_noise.PHASES, 3e13)
    offsets = np.array([1e4, 1e5, 1e6])
    flicker = np.tile(1e-16 / offsets, (h.size, 1))
    density = dco_noise.cyclo_frequency_noise(h, np.zeros(h.size), flicker)
    assert density == pytest.approx((3e13) ** 2 * 1e-16 / offsets / (4 * np.pi ** 2), rel=1e-9)
    level = dco_noise.phase_noise_dbc(offsets, density)
    assert np.diff(level) == pytest.approx([-30, -30], abs=1e-6)


def test_an_isf_with_no_mean_does_not_upconvert_flicker():
    h = 1e14 * np.cos(2 * np.pi * np.arange(dco_noise.PHASES) / dco_noise.PHASES)
    density = dco_noise.cyclo_frequency_noise(h, np.zeros(h.size), np.full((h.size, 1), 1e-20))
    assert density[0] == pytest.approx(0, abs=1e-12)


def test_stationary_source_through_a_flat_isf():
    h = np.full(dco_noise.PHASES, 5e13)
    density = dco_noise.stationary_frequency_noise(h, np.array([1e-22, 2e-22]), 7e-23)
    assert density == pytest.approx(np.array([1e-22, 2e-22]) * (5e13) ** 2 / (4 * np.pi ** 2), rel=1e-9)


def test_negative_density_fails():
    with pytest.raises(NoiseError):
        dco_noise.cyclo_frequency_noise(np.ones(4), -np.ones(4), np.zeros((4, 1)))


# JITTER
def test_jitter_of_white_frequency_noise_after_the_loop():
    offsets = np.geomspace(1e3, 1e8, 51)
    level = 2e4
    sigma = dco_noise.jitter_rms(offsets, np.full(offsets.size, level), 1.2e9)
    low, high = dco_noise.JITTER_BAND
    corner = dco_noise.LOOP_HZ
    variance = level / corner * (math.atan(high / corner) - math.atan(low / corner))
    assert sigma == pytest.approx(math.sqrt(variance) / (2 * math.pi * 1.2e9), rel=0.01)


def test_jitter_scales_with_the_root_of_the_density():
    offsets = np.geomspace(1e3, 1e8, 51)
    one = dco_noise.jitter_rms(offsets, np.full(offsets.size, 1e4), 1.2e9)
    four = dco_noise.jitter_rms(offsets, np.full(offsets.size, 4e4), 1.2e9)
    assert four == pytest.approx(2 * one, rel=1e-6)


def test_jitter_needs_the_whole_band():
    offsets = np.geomspace(1e5, 1e8, 31)
    with pytest.raises(NoiseError):
        dco_noise.jitter_rms(offsets, np.ones(offsets.size), 1.2e9)


# NOISE VECTORS AND SOURCES
def vectors():
    frequency = np.array([1e3, 1e6])
    return {
        "frequency": frequency,
        "onoise_spectrum": np.array([3.0, 2.0]),
        "onoise.m.xdco.xmh.msky130_fd_pr__pfet_01v8_lvt": np.array([2.0, 1.0]),
        "onoise.m.xdco.xmh.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([1.5, 0.5]),
        "onoise.m.xdco.xmh.msky130_fd_pr__pfet_01v8_lvt.id": np.array([0.5, 0.5]),
        "onoise_r.xbias.xr1.x0.rend1": np.array([1.0, 1.0]),
        "onoise_r.xbias.xr1.x0.rend1_thermal": np.array([1.0, 1.0]),
        "onoise_r.xbias.xr1.x0.rend1_1overf": np.array([0.0, 0.0]),
    }


def test_device_spectra_split_total_and_flicker():
    spectra = dco_noise.device_spectra(vectors())
    assert set(spectra) == {"xdco.xmh", "xbias.xr1.x0.rend1"}
    total, flicker = spectra["xdco.xmh"]
    assert list(total) == [2.0, 1.0] and list(flicker) == [1.5, 0.5]


def test_a_plot_without_devices_fails():
    with pytest.raises(NoiseError):
        dco_noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


@pytest.mark.parametrize("path, group", [
    ("xdco.xmp2", "ring_dc"), ("xdco.xmtn3", "ring_dc"), ("xdco.xmh", "header"), ("xdco.xmbp", "header"),
    ("xdco.xmf[12]", "bank"), ("xdco.xmc5", "bank"), ("xdco.xmbase", "bank"), ("xdco.xms2", "bank"),
    ("xdco.xmcc3", "bank"), ("xdco.xmfc[0]", "bank"), ("xdco.xmsc[1]", "bank"), ("xdco.xms0a", "bank"),
    ("xdco.xrbank", "bank"), ("xdco.xrfilt2", "filter"), ("xdco.xmnb", "mirror"), ("xdco.xmref", "mirror"),
    ("xdco.xrd2", "mirror"), ("xdco.xrcasb1", "mirror"),
    ("xdco.xrfilt", "filter"), ("xbias.xm1", "bias"), ("xdco.xmtim", "other"),
    ("xdco.xmb3p", "other")])
def test_devices_fall_in_their_groups(path, group):
    assert dco_noise.group_of(path) == group


def test_codes_drive_the_ports():
    codes = dco_noise.Codes(band=37, fine=5, sub=6)
    assert [codes.level(f"coarse[{bit}]") for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [codes.level(f"fine_th[{bit}]") for bit in (0, 4, 5, 30)] == [1, 1, 0, 0]
    assert [codes.level(f"fine_sub[{bit}]") for bit in range(3)] == [0, 1, 1]
    assert codes.level("clk") is None
    assert codes.units == 16 * 37 + 5 + 6 / 8


def test_codes_out_of_range_fail():
    with pytest.raises(NoiseError):
        dco_noise.Codes(band=64, fine=0)


# TABLE
def result():
    offsets = np.geomspace(1e3, 1e8, 51)
    sources = {name: (index + 1) * 1e3 * np.ones(offsets.size) for index, name in enumerate(dco_noise.SOURCES)}
    return dco_noise.Result(1.2e9, dco_noise.Codes(20, 16, 3), offsets, sources)


def test_table_reads_back(tmp_path):
    path = tmp_path / "table.txt"
    dco_noise.write_table(path, result(), "ss")
    carrier, offsets, sources = dco_noise.read_table(path)
    assert carrier == pytest.approx(1.2e9)
    assert offsets[0] == pytest.approx(1e3) and offsets[-1] == pytest.approx(1e8)
    assert list(sources) == list(dco_noise.SOURCES)
    assert sources["bank"] == pytest.approx(result().sources["bank"])
    assert "Hz^2/Hz" in path.read_text()


def test_missing_table_fails(tmp_path):
    with pytest.raises(NoiseError):
        dco_noise.read_table(tmp_path / "none.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    dco_noise.write_table(path, result(), "ss")
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(NoiseError):
        dco_noise.read_table(path)


def test_summary_gives_each_source_and_the_total():
    lines = dco_noise.summary(result())
    names = {line.split(" = ")[0] for line in lines if " = " in line}
    assert {"jitter_total_ps", "l_1mhz_dbc", "l_100khz_dbc", "jitter_bank_ps"} <= names


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert dco_noise.main(["--band", "20", "--fine", "16"]) != 0
    assert " = " not in capsys.readouterr().out


# NETLIST EDITS
NETLIST = """* cells
.subckt ring vdd vss
+ clk
XM1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2
+ nf=1 mult=1 m=1
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
XR2 vss n1 vss sky130_fd_pr__res_high_po_5p73 l=10 mult=1 m=1
.ends
"""


def test_a_cell_brings_out_an_inner_net():
    text = derived_cell(NETLIST, "ring", "ring_probe", ("n3",))
    assert text.splitlines()[0].split() == [".subckt", "ring_probe", "vdd", "vss", "clk", "n3"]
    assert "XM1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 mult=1 m=1" in text


def test_a_missing_net_or_cell_fails():
    with pytest.raises(RunError):
        derived_cell(NETLIST, "ring", "ring_probe", ("n9",))
    with pytest.raises(RunError):
        subckt_block(NETLIST, "tdc")


def test_resistors_get_their_probe():
    text = derived_cell(NETLIST, "ring", "ring_noise", edit=dco_noise.with_resistor_probes)
    assert "XR1 a n1 vss" in text and "Inz_xr1 a n1 dc 0 ac 1" in text
    assert "Inz_xr2 vss n1 dc 0 ac 1" in text
    found = instances(subckt_block(NETLIST, "ring")[1])
    assert found["xm1"][0] == ["n1", "n3", "vdd", "vdd"]


# RUNS AT ONCE
def test_workers_follow_the_environment(monkeypatch):
    from taimen.spice_run import RunError, workers
    monkeypatch.delenv("TAIMEN_WORKERS", raising=False)
    assert workers(3) == 3
    monkeypatch.setenv("TAIMEN_WORKERS", "1")
    assert workers(3) == 1
    monkeypatch.setenv("TAIMEN_WORKERS", "8")
    assert workers(2) == 2
    for text in ("0", "two", "-1"):
        monkeypatch.setenv("TAIMEN_WORKERS", text)
        with pytest.raises(RunError):
            workers(2)
    monkeypatch.setenv("TAIMEN_LOOP_WORKERS", "2")
    assert workers(2, "TAIMEN_LOOP_WORKERS") == 2
