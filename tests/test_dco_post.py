import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_post  # noqa: E402

VDD = 1.8
EDGE = 20e-12
SETTLE = 3e-9


def linear_table(base=0.5e9, step=1.3e6):
    """f(band, fine, sub) with a band step of 16 fine codes, so every overlap is 15/31."""
    return {code: base + step * (16 * code[0] + code[1] + code[2] / 8) for code in dco_post.schedule()}


def write_wave(path, table, supply=-1e-3, stop_code=None, codes_off=False, drop_window=False, high=0.5):
    """Windows two periods longer than their count after a 3 ns settle, a trapezoid clock whose rising crossings
    of VDD/2 fall exactly on each period's start, the marker and the code monitors."""
    codes = dco_post.schedule()
    time, clk = [0.0], [0.0]
    monitors = {name: [0.0] for name in ("coarse5", "coarse0", "fine0", "fine15", "sub0")}
    now = 20e-9
    spans = []
    for index, code in enumerate(codes):
        period = 1.0 / table[code]
        start = now + (SETTLE if index else 0.0)
        end = start + max((dco_post.periods_of(code) + 2) * period, dco_post.MIN_WINDOW_NS * 1e-9)
        spans.append((now, start, end))
        now = end
    for (segment_start, start, end), code in zip(spans, codes):
        period = 1.0 / table[code]
        edge = start + 0.1 * period
        while edge + period < end:
            if code != stop_code:
                time += [edge - EDGE / 2, edge + EDGE / 2, edge + high * period - EDGE / 2,
                         edge + high * period + EDGE / 2]
                clk += [0.0, VDD, VDD, 0.0]
            edge += period
    time.append(spans[-1][2])
    clk.append(0.0)
    # samples on each window's bounds, so the marker shows every window
    bounds = np.array([t + offset for _, start, end in spans for t in (start, end) for offset in (-1e-12, 1e-12)])
    grid = np.union1d(np.array(time), bounds[bounds < spans[-1][2]])
    clk = np.interp(grid, np.array(time), np.array(clk))
    time = grid
    # the marker is high from each window's start to its end; the last ends with the run
    mark = np.zeros_like(time)
    for index, (_, start, end) in enumerate(spans):
        if drop_window and index == 40:
            continue
        inside = (time >= start) & (time < end) if index < len(spans) - 1 else (time >= start)
        mark[inside] = 1.0
    levels = {"coarse5": lambda c: c[0] >> 5 & 1, "coarse0": lambda c: c[0] & 1, "fine0": lambda c: c[1] > 0,
              "fine15": lambda c: c[1] > 15, "sub0": lambda c: c[2] & 1}
    columns = [time, clk, time, np.full_like(time, supply), time, mark]
    for name, rule in levels.items():
        wave = np.zeros_like(time)
        for (segment_start, _, end), code in zip(spans, codes):
            shown = (code[0] + 32 if codes_off and code[0] < 32 else code[0], code[1], code[2])
            wave[(time >= segment_start) & (time <= end)] = VDD * bool(rule(shown))
        columns += [time, wave]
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
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", linear_table()), VDD)
    assert figures["f_low_ghz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx((0.5e9 + 1.3e6 * 1039) / 1e9, rel=1e-4)
    assert figures["overlap_min"] == pytest.approx(15 / 31, abs=2e-3)
    assert figures["kdco_mhz"] == pytest.approx(1.3, rel=1e-3)
    assert figures["dco_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert 1.1 < figures["power_at_ghz"] < 1.3
    assert figures["window_drift_pct"] < 1e-3


@pytest.mark.parametrize("high", [0.45, 0.55])
def test_duty_is_the_high_share_of_the_period(tmp_path, high):
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", linear_table(), high=high), VDD)
    assert figures["duty_pct"] == pytest.approx(100 * high, abs=0.1)


def test_sub_lsb_steps_are_shares_of_a_unit(tmp_path):
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", linear_table()), VDD)
    assert figures["sub_step_2"] == pytest.approx(0.5, abs=2e-3)
    assert figures["sub_step_1"] == pytest.approx(0.25, abs=2e-3)
    assert figures["sub_step_0"] == pytest.approx(0.125, abs=2e-3)
    assert figures["sub_carry"] == pytest.approx(0.125, abs=2e-3)


def test_swapped_sub_bits_show_as_swapped(tmp_path):
    table = linear_table()
    base = table[(dco_post.SUB_BAND, dco_post.SUB_FINE, 0)]
    unit = 1.3e6
    table[(dco_post.SUB_BAND, dco_post.SUB_FINE, 4)] = base + unit / 8
    table[(dco_post.SUB_BAND, dco_post.SUB_FINE, 1)] = base + unit / 2
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    assert figures["sub_step_2"] == pytest.approx(0.125, abs=2e-3)
    assert figures["sub_step_0"] == pytest.approx(0.5, abs=2e-3)


def test_kdco_band_holds_target_nearest_its_middle(tmp_path):
    table = linear_table()
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    band = int(figures["kdco_band"])
    low, high = table[(band, 0, 0)], table[(band, 31, 0)]
    assert low <= 1.2e9 <= high
    assert abs((1.2e9 - low) / (high - low) - 0.5) <= 16 / 31 / 2 + 1e-9


@pytest.mark.parametrize("worst", [5, 40])
def test_overlap_min_finds_the_worst_band_in_either_place(tmp_path, worst):
    table = linear_table()
    other = 45 if worst == 5 else 5
    for band, shift in ((worst, 10), (other, 5)):
        for code in table:
            if code[0] > band:
                table[code] += shift * 1.3e6
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", table), VDD)
    assert figures["overlap_band"] == worst
    assert figures["overlap_min"] == pytest.approx(5 / 31, abs=2e-3)


def test_bands_that_leave_a_gap_score_negative(tmp_path):
    table = linear_table()
    for code in table:
        if code[0] > 32:
            table[code] += 20 * 1.3e6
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
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min", "kdco_mhz", "dco_power_mw", "sub_step_0"):
        assert name in figures


def test_deck_steps_every_band_and_sizes_its_windows():
    text = dco_post.deck()
    assert text.startswith("* ")
    codes = dco_post.schedule()
    assert len(codes) == 134
    assert "dco_core" in text and "beta_bias" in text
    assert text.count("\nRfine") == 31 and text.count("\nRsub") == 3
    assert text.count("\nresume") == len(codes) - 1
    assert text.count("stop when time > $&tend") == len(codes)


def test_deck_saves_the_written_vectors_and_the_supply_only():
    lines = dco_post.deck().splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith(".save")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata")]
    assert len(saves) == 1 and len(written) == 1
    assert len(written[0]) == len(dco_post.COLUMNS)
    assert set(saves[0]) == set(written[0]) | {"v(vdda)"}
    assert "v(vdda)" in " ".join(line for line in lines if line.startswith("let vhalf"))


# BROKEN DESIGNS
def test_a_reversed_coarse_word_fails_the_overlap(tmp_path):
    reverse = {band: int(f"{band:06b}"[::-1], 2) for band in range(dco_post.BANDS)}
    broken = {code: 0.5e9 + 1.3e6 * (16 * reverse[code[0]] + code[1] + code[2] / 8) for code in dco_post.schedule()}
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", broken), VDD)
    assert figures["overlap_min"] < -1


def test_a_dead_bank_fails_the_range_and_the_overlap(tmp_path):
    figures, _ = dco_post.measure(write_wave(tmp_path / "w.txt", linear_table(1.0e9, 0.0)), VDD)
    assert figures["overlap_min"] == -1
    assert figures["f_high_ghz"] < 1.2
    assert "kdco_mhz" not in figures


def test_a_reversed_bank_gives_no_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(1.2e9, -0.5e6))
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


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
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(), stop_code=(20, 31, 0))
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_codes_against_the_schedule_fail(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(), codes_off=True)
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_a_missing_window_fails(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / dco_post.DATA_FILE, linear_table(), drop_window=True)
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_post.main([]) != 0
