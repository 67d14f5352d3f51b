import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_post  # noqa: E402

VDD = 1.8
EDGE = 20e-12
SETTLE = 3e-9
START = 20e-9
MONITORS = {f"coarse{bit}": (lambda bit: lambda code: code[0] >> bit & 1)(bit) for bit in range(6)}
MONITORS.update({"fine0": lambda code: code[1] >= 15, "fine15": lambda code: code[1] >= 16,
                 "fine16": lambda code: code[1] >= 31, "sub2": lambda code: code[2] >> 2 & 1,
                 "sub1": lambda code: code[2] >> 1 & 1, "sub0": lambda code: code[2] & 1})


def linear(base=0.5e9, unit=1.3e6, weights=(1, 2, 4, 8, 16, 32)):
    """f(band, fine, sub) with a band step of 16 fine codes, so every overlap is 15/31."""
    def frequency(code):
        band, fine, sub = code
        coarse = sum(weight for bit, weight in enumerate(weights) if band >> bit & 1)
        return base + unit * (16 * coarse + fine + sub / 8)
    return frequency


def class_windows(bands):
    codes = []
    for band in bands:
        for code in ((band, 0, 0), (band, 31, 0), (band + 1, 0, 0)):
            if code not in codes:
                codes.append(code)
    return codes


def runs_of(frequency, neighbour=True):
    """The three runs' codes as the deck takes them, with the band at 1.2 GHz and its neighbour in run m."""
    run_a = [(0, 0, 0)] + dco_post.SUB_CODES + [code for code in class_windows([0, 1]) if code != (0, 0, 0)]
    run_m = class_windows([3, 7])
    run_b = class_windows([15, 31, 47, 55, 59, 61, 62]) + [(63, 31, 0)]
    table = {band: (frequency((band, 0, 0)), frequency((band, 31, 0))) for band in range(64)}
    held = [(abs((1.2e9 - low) / (high - low) - 0.5), band) for band, (low, high) in table.items()
            if high > low and low <= 1.2e9 <= high]
    if held:
        _, band = min(held)
        low, high = table[band]
        bands = [band]
        if neighbour:
            bands.append(band + 1 if (1.2e9 - low) / (high - low) > 0.5 else band - 1)
        taken = run_a + run_m + run_b
        for extra in bands:
            run_m += [code for code in ((extra, 0, 0), (extra, 31, 0)) if code not in taken]
    return [run_a, run_m, run_b]


def write_run(path, codes, frequency, steps=60.0, high=0.5, stop_code=None, shown=None, drop=None,
              coarse_code=None, move_code=None):
    """One run file as the deck writes it: each window after its settling time, two periods
    longer than its count and 4 ns at least, a trapezoid clock whose rising crossings of VDD/2
    fall on each period's start, steps time samples a period in the windows, the marker and
    the code lines (as shown(code) where given)."""
    shown = shown or (lambda code: code)
    spans, now = [], 0.0
    for index, code in enumerate(codes):
        period = 1.0 / frequency(code)
        start = START if index == 0 else now + SETTLE
        end = start + max((dco_post.periods_of(code) + 2) * period, 4e-9)
        spans.append((now, start, end))
        now = end
    pieces, corners = [np.array([0.0])], []
    for (segment, start, end), code in zip(spans, codes):
        period = 1.0 / frequency(code)
        grid = period / (steps / 2 if code == coarse_code else steps)
        pieces += [np.linspace(segment, start, 5), np.arange(start, end, grid)]
        edge = start + 0.1 * period
        while edge + period < end:
            if code != stop_code:
                corners.append((edge - EDGE / 2, edge + EDGE / 2, edge + high * period - EDGE / 2,
                                edge + high * period + EDGE / 2))
            edge += period
    time = np.union1d(np.concatenate(pieces + [np.array([spans[-1][2]])]), np.array(corners).ravel())
    clk = np.zeros_like(time)
    for rise0, rise1, fall0, fall1 in corners:
        clk = np.maximum(clk, np.interp(time, [rise0, rise1, fall0, fall1], [0, VDD, VDD, 0], left=0, right=0))
    mark = np.zeros_like(time)
    for index, (_, start, end) in enumerate(spans):
        if index == drop:
            continue
        mark[(time >= start) & ((time < end) if index < len(spans) - 1 else True)] = 1.0
    columns = {"clk": clk, "supply": np.full_like(time, -1e-3), "mark": mark}
    for name, rule in MONITORS.items():
        wave = np.zeros_like(time)
        for (segment, start, end), code in zip(spans, codes):
            wave[(time >= segment) & (time <= end)] = VDD * bool(rule(shown(code)))
            if code == move_code:
                later = time >= 0.5 * (start + end)
                wave[later & (time <= end)] = VDD * bool(rule((code[0] ^ 1, code[1], code[2])))
        columns[name] = wave
    np.savetxt(path, np.column_stack([value for name in dco_post.COLUMNS for value in (time, columns[name])]),
               fmt="%.10e")


def write_runs(folder, frequency, runs=None, **options):
    runs = runs or runs_of(frequency)
    for name, codes in zip(dco_post.RUN_FILES, runs):
        write_run(Path(folder) / name, codes, frequency, **options)
    return folder


def measure(tmp_path, frequency, **options):
    return dco_post.measure(write_runs(tmp_path, frequency, **options), VDD)[0]


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = dco_post.main([])
    return code, capsys.readouterr().out


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# KNOWN ANSWERS
def test_linear_tuning_gives_known_figures(tmp_path):
    figures = measure(tmp_path, linear())
    assert figures["f_low_ghz"] == pytest.approx(0.5, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx((0.5e9 + 1.3e6 * 1039) / 1e9, rel=1e-5)
    assert figures["overlap_min"] == pytest.approx(15 / 31, abs=1e-3)
    assert figures["kdco_band"] == 33
    assert figures["kdco_mhz"] == pytest.approx(1.3, rel=1e-3)
    assert figures["dco_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert 1.17 < figures["power_at_ghz"] < 1.23
    assert figures["window_drift_pct"] < 1e-3
    assert figures["steps_min"] == pytest.approx(60, rel=0.02)


def test_doubled_frequencies_double_the_figures(tmp_path):
    figures = measure(tmp_path, linear(0.35e9, 0.9e6))
    double = measure(tmp_path, linear(0.7e9, 1.8e6))
    assert double["f_low_ghz"] == pytest.approx(2 * figures["f_low_ghz"], rel=1e-5)
    assert double["f_high_ghz"] == pytest.approx(2 * figures["f_high_ghz"], rel=1e-5)
    assert figures["kdco_mhz"] == pytest.approx(0.9, rel=1e-3)
    assert double["kdco_mhz"] == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("high", [0.45, 0.55])
def test_duty_is_the_high_share_of_the_period(tmp_path, high):
    assert measure(tmp_path, linear(), high=high)["duty_pct"] == pytest.approx(100 * high, abs=0.1)


def test_sub_lsb_steps_are_shares_of_a_unit(tmp_path):
    figures = measure(tmp_path, linear())
    for name, share in (("sub_step_2", 0.5), ("sub_step_1", 0.25), ("sub_step_0", 0.125), ("sub_carry", 0.125)):
        assert figures[name] == pytest.approx(share, abs=2e-3)


def test_swapped_sub_bits_show_as_swapped(tmp_path):
    straight = linear()

    def swapped(code):
        band, fine, sub = code
        return straight((band, fine, (sub & 2) | (sub >> 2 & 1) | (sub << 2 & 4)))
    figures = measure(tmp_path, swapped)
    assert figures["sub_step_2"] == pytest.approx(0.125, abs=2e-3)
    assert figures["sub_step_0"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("worst, other", [(7, 47), (47, 7)])
def test_overlap_min_finds_the_worst_class_in_either_place(tmp_path, worst, other):
    straight = linear()

    def shifted(code):
        lift = sum(shift for band, shift in ((worst, 10), (other, 5)) if code[0] > band)
        return straight(code) + lift * 1.3e6
    figures = measure(tmp_path, shifted)
    assert figures["overlap_band"] == worst
    assert figures["overlap_min"] == pytest.approx(5 / 31, abs=1e-3)


def test_bands_that_leave_a_gap_score_negative(tmp_path):
    straight = linear()
    figures = measure(tmp_path, lambda code: straight(code) + (20 * 1.3e6 if code[0] > 31 else 0))
    assert figures["overlap_band"] == 31
    assert figures["overlap_min"] == pytest.approx(-5 / 31, abs=1e-3)


def test_main_prints_the_row_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear())
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = figures_of(text)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min", "kdco_mhz", "dco_power_mw", "sub_step_0", "steps_min"):
        assert name in figures


# WORST PICKS
@pytest.mark.parametrize("shares, band", [({7: 0.31, 47: 0.29}, 47), ({7: 0.29, 47: 0.31}, 7),
                                          ({3: 0.4, 59: 0.4}, 3)])
def test_worst_overlap_in_either_order(shares, band):
    assert dco_post.worst_overlap(shares) == (band, shares[band])


@pytest.mark.parametrize("near, far", [(12, 13), (13, 12)])
def test_kdco_takes_the_band_with_the_target_nearer_its_middle(near, far):
    # the target lies at 0.55 of the near band's range and 0.9 of the far band's
    table = {near: (1.2e9 - 0.055e9, 1.2e9 + 0.045e9), far: (1.2e9 - 0.09e9, 1.2e9 + 0.01e9)}
    for band in (near - 1, near + 1, far - 1, far + 1):
        table.setdefault(band, (2e9, 2.1e9))
    band, gain = dco_post.kdco(table)
    assert band == near
    assert gain == pytest.approx(0.1e9 / 31)


@pytest.mark.parametrize("values, index", [((1.25e9, 1.18e9), 1), ((1.18e9, 1.25e9), 0)])
def test_nearest_window_in_either_order(values, index):
    windows = [{"hz": value} for value in values]
    assert dco_post.nearest_window(windows) is windows[index]


# BROKEN DESIGNS
def test_a_reversed_coarse_word_fails_the_overlap(tmp_path):
    figures = measure(tmp_path, linear(weights=(32, 16, 8, 4, 2, 1)))
    assert figures["overlap_min"] < -1


def test_a_dead_bank_gives_no_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(1.0e9, 0.0))
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_a_band_with_no_fine_range_scores_minus_one():
    table = {band: (1e9, 1e9) for band in dco_post.CLASS_BANDS}
    measured = {(band + 1, 0, 0): 1e9 for band in dco_post.CLASS_BANDS}
    shares = dco_post.overlaps(table, measured)
    assert set(shares.values()) == {-1.0}
    assert dco_post.kdco(table) is None


def test_a_reversed_bank_gives_no_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(1.9e9, -0.5e6))
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


# BAD INPUTS
def failing(tmp_path, monkeypatch, capsys):
    code, text = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures_of(text) == {}


def test_missing_file_fails_without_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear())
    (tmp_path / dco_post.RUN_FILES[1]).unlink()
    failing(tmp_path, monkeypatch, capsys)


def test_garbled_file_fails_without_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear())
    (tmp_path / dco_post.RUN_FILES[2]).write_text("0 0.1 0 zero\n1e-9 garbage\n")
    failing(tmp_path, monkeypatch, capsys)


def test_stopped_oscillator_fails_without_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), stop_code=(31, 31, 0))
    failing(tmp_path, monkeypatch, capsys)


def test_codes_that_are_not_the_classes_fail(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), shown=lambda code: (code[0] ^ 32, code[1], code[2]))
    failing(tmp_path, monkeypatch, capsys)


def test_a_missing_window_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), drop=4)
    failing(tmp_path, monkeypatch, capsys)


def test_a_window_under_50_steps_a_period_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), steps=90.0, coarse_code=(59, 31, 0))
    failing(tmp_path, monkeypatch, capsys)


def test_a_code_that_moves_inside_its_window_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), move_code=(55, 0, 0))
    failing(tmp_path, monkeypatch, capsys)


def test_a_code_measured_twice_fails(tmp_path, monkeypatch, capsys):
    runs = runs_of(linear())
    runs[2].append((62, 31, 0))
    write_runs(tmp_path, linear(), runs=runs)
    failing(tmp_path, monkeypatch, capsys)


def test_a_missing_neighbour_of_the_kdco_band_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, linear(), runs=runs_of(linear(), neighbour=False))
    failing(tmp_path, monkeypatch, capsys)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_post.main([]) != 0


# THE DECK
def deck_lines():
    return (ROOT / "benches" / "dco.sp").read_text().splitlines()


def test_deck_runs_the_classes_the_post_script_needs():
    bands = []
    for line in deck_lines():
        if line.startswith("compose bands_"):
            bands += [int(word) for word in line.split()[3:]]
    assert tuple(bands) == dco_post.CLASS_BANDS


def test_deck_writes_the_post_scripts_columns_and_saves_them():
    lines = deck_lines()
    written = [line.split()[2:] for line in lines if line.strip().startswith("wrdata")]
    assert [line.split()[1] for line in lines if line.strip().startswith("wrdata")] == list(dco_post.RUN_FILES)
    saved = []
    for index, line in enumerate(lines):
        if line.startswith(".save"):
            saved = line.split()[1:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                saved += more.split()[1:]
    for vectors in written:
        assert len(vectors) == len(dco_post.COLUMNS)
        assert [vector.lower() for vector in vectors[3:]] == [f"v({name})" for name in dco_post.COLUMNS[3:]]
        assert set(vectors) <= set(saved)


def test_deck_counts_what_the_post_script_expects():
    values = {line.split()[1]: line.split()[3] for line in deck_lines() if line.startswith("let ")
              and len(line.split()) == 4}
    assert int(values["periods"]) == dco_post.PERIODS
    assert int(values["sub_periods"]) == dco_post.SUB_PERIODS
    steps = float(values["steps_a_period"])
    # a step of a whole fraction of the fastest period locks the ring's edges to the time grid
    assert steps > dco_post.MIN_STEPS and 0.2 < steps % 1 < 0.8


def test_deck_instantiates_each_cell_on_one_line():
    lines = [line for line in deck_lines() if line.startswith("X")]
    assert [line.split()[-1] for line in lines] == ["beta_bias", "dco_core"]
    assert lines[1].split()[1:6] == ["vdda", "0", "pd", "iref", "en"]
    assert len(lines[1].split()) == 1 + 5 + 6 + 31 + 3 + 1 + 1


# THE DECK ON BEHAVIOURAL CELLS
def run_deck(tmp_path, weights=(1, 2, 4, 8, 16, 32), base_ghz=0.5, unit_ghz=0.0013):
    """Figures of the bench's deck run on the behavioural cells of tests/cases."""
    header = ["* dco bench on behavioural cells", f".param vdd={VDD:g}",
              f".param ghz_zero={base_ghz:g} ghz_unit={unit_ghz:g}",
              ".param " + " ".join(f"coarse_weight{bit}={weight}" for bit, weight in enumerate(weights)),
              f".include {ROOT / 'tests' / 'cases' / 'dco_behavioural.spice'}", ".option method=trap"]
    (tmp_path / "run.sp").write_text("\n".join(header + deck_lines()[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    return dco_post.measure(tmp_path, VDD)[0]


def test_deck_on_a_known_tuning_line(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["f_low_ghz"] == pytest.approx(0.5, rel=2e-4)
    assert figures["f_high_ghz"] == pytest.approx(0.5 + 0.0013 * 1039, rel=2e-4)
    assert figures["overlap_min"] == pytest.approx(15 / 31, abs=0.01)
    assert figures["kdco_band"] == 33
    assert figures["kdco_mhz"] == pytest.approx(1.3, rel=0.01)
    for name, share in (("sub_step_2", 0.5), ("sub_step_1", 0.25), ("sub_step_0", 0.125), ("sub_carry", 0.125)):
        assert figures[name] == pytest.approx(share, abs=0.01)
    assert figures["dco_power_mw"] == pytest.approx(1.0, rel=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)
    assert figures["steps_min"] >= dco_post.MIN_STEPS


def test_deck_on_a_reversed_coarse_word_fails(tmp_path):
    # band 4 runs at under half of band 3's top, so its window, sized from band 3, is short
    with pytest.raises(dco_post.BenchError):
        run_deck(tmp_path, weights=(32, 16, 8, 4, 2, 1))
