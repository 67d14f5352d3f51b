import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_post  # noqa: E402

VDD = 1.8
EDGE = 20e-12


def linear_table(base=0.5e9, step=1.3e6):
    """f(band, fine) with a band step of 16 fine codes, so every overlap is 15/31."""
    return {(band, fine): base + step * (16 * band + fine) for band in range(64) for fine in (0, 31)}


def write_wave(path, table, supply=-1e-3, stop_band=None, codes_off_by_one=False):
    """A trapezoid clock whose rising crossings of VDD/2 fall exactly on each period's start."""
    segments = dco_post.schedule()
    time, clk = [0.0], [0.0]
    edge = segments[0][2]
    for band, fine, start, end in segments:
        period = 1.0 / table[(band, fine)]
        edge = max(edge, start)
        while edge + period < end:
            if band != stop_band:
                time += [edge - EDGE / 2, edge + EDGE / 2, edge + period / 2 - EDGE / 2, edge + period / 2 + EDGE / 2]
                clk += [0.0, VDD, VDD, 0.0]
            edge += period
    time.append(segments[-1][3])
    clk.append(0.0)
    time = np.array(time)
    clk = np.array(clk)
    coarse5 = np.zeros_like(time)
    fine0 = np.zeros_like(time)
    for band, fine, start, end in segments:
        inside = (time >= start) & (time < end)
        shown = band + 32 if codes_off_by_one and band < 32 else band
        coarse5[inside] = VDD * (shown >> 5 & 1)
        fine0[inside] = VDD * (fine > 0)
    columns = [time, clk, time, np.full_like(time, supply), time, coarse5, time, fine0]
    np.savetxt(path, np.column_stack(columns))
    return path


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = dco_post.main([])
    return code, capsys.readouterr().out


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# KNOWN ANSWERS

def test_linear_tuning_gives_known_figures(tmp_path):
    table = linear_table()
    write_wave(tmp_path / dco_post.DATA_FILE, table)
    figures, _ = dco_post.measure(tmp_path / dco_post.DATA_FILE, VDD)
    assert figures["f_low_ghz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx((0.5e9 + 1.3e6 * 1039) / 1e9, rel=1e-4)
    assert figures["overlap_min"] == pytest.approx(15 / 31, abs=2e-3)
    assert figures["kdco_mhz"] == pytest.approx(1.3, rel=1e-3)
    assert figures["dco_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert 1.1 < figures["power_at_ghz"] < 1.3


def test_kdco_band_holds_target_nearest_its_middle(tmp_path):
    table = linear_table()
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    band = int(figures["kdco_band"])
    low, high = table[(band, 0)], table[(band, 31)]
    assert low <= 1.2e9 <= high
    assert abs((1.2e9 - low) / (high - low) - 0.5) <= 16 / 31 / 2 + 1e-9


@pytest.mark.parametrize("worst", [5, 40])
def test_overlap_min_finds_the_worst_band_in_either_place(tmp_path, worst):
    table = linear_table()
    other = 45 if worst == 5 else 5
    for band, shift in ((worst, 10), (other, 5)):
        for later in range(band + 1, 64):
            for fine in (0, 31):
                table[(later, fine)] += shift * 1.3e6
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    assert figures["overlap_band"] == worst
    assert figures["overlap_min"] == pytest.approx(5 / 31, abs=2e-3)


def test_bands_that_leave_a_gap_score_negative(tmp_path):
    table = linear_table()
    for later in range(33, 64):
        for fine in (0, 31):
            table[(later, fine)] += 20 * 1.3e6
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    assert figures["overlap_band"] == 32
    assert figures["overlap_min"] == pytest.approx(-5 / 31, abs=2e-3)


def test_doubled_frequencies_double_the_figures(tmp_path):
    table = {key: 2 * value for key, value in linear_table(0.3e9, 0.8e6).items()}
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    assert figures["f_low_ghz"] == pytest.approx(0.6, rel=1e-4)
    assert figures["kdco_mhz"] == pytest.approx(1.6, rel=1e-3)


def test_main_prints_the_row_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table())
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = figures_of(text)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min", "kdco_mhz"):
        assert name in figures


def test_deck_steps_every_band(tmp_path):
    text = dco_post.deck()
    assert text.startswith("* ")
    assert len(dco_post.schedule()) == 128
    assert "dco_core" in text and "beta_bias" in text
    assert text.count("Rfine") == 31


# BAD INPUTS

def test_missing_file_fails_without_figures(tmp_path, monkeypatch, capsys):
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_garbled_file_fails_without_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / dco_post.DATA_FILE).write_text("0 0.1 0 zero\n1e-9 garbage\n")
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_stopped_oscillator_fails_without_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(), stop_band=20)
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_codes_against_the_schedule_fail(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(), codes_off_by_one=True)
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_post.main([]) != 0
