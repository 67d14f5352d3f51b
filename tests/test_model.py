import subprocess
from pathlib import Path

import numpy as np
import pytest

from taimen import logic_bench as bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
BLOCKS = ["dco", "tdc", "divider", "retimer", "counter", "watchdog_divider"]


def run(command, cwd):
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return bench.build_model(folder, ROOT)


def test_model_blocks(tmp_path):
    output = tmp_path / "tb.vvp"
    sources = [ROOT / "model" / f"{block}_model.sv" for block in BLOCKS]
    result = run(["iverilog", "-g2012", "-I", BENCHES, "-o", output, "-s", "tb_model_blocks",
                  BENCHES / "tb_model_blocks.sv", *sources], tmp_path)
    assert result.returncode == 0, result.stderr
    # 1 GHz + 1 MHz a unit, thresholds 25 ps apart about 250 ps
    (tmp_path / "dco.txt").write_text(
        "# test table\ntemp_c 27\n" + "".join(f"{x} {1e9 + 1e6 * x:.1f}\n" for x in range(1040)))
    (tmp_path / "tdc.txt").write_text("".join(f"{250 + (i - 7.5) * 25:.3f}\n" for i in range(16)))
    arguments = ["+dco_table=dco.txt", "+temp_c=27", "+divider_max_ghz=5", "+counter_max_ghz=5",
                 "+tdc_thresholds=tdc.txt", "+divider_k=3", "+divider_delay_ps=160",
                 "+retimer_delay_ps=100"]
    result = run(["vvp", "-n", output, "+dac_tau_ps=1000", *arguments], tmp_path)
    assert "PASS model_blocks" in result.stdout, result.stdout + result.stderr
    # without the DAC's lag the bench must see the step at once, and fail
    result = run(["vvp", "-n", output, "+dac_tau_ps=0", *arguments], tmp_path)
    assert "no lag" in result.stdout


def scenario_result(model, folder, **settings):
    name = settings.pop("name", "run")
    table = settings.pop("table", bench.corner("tt"))
    ratio = settings.pop("ratio", 12)
    stop_ns = settings.pop("stop_ns", 3000)
    scenario = bench.Scenario(name, table, ratio, stop_ns, **settings)
    return bench.run_scenario(model, folder, scenario)


def state_sequence(result):
    states = [int(state) for state in result.trace["state"]]
    return [state for index, state in enumerate(states) if index == 0 or states[index - 1] != state]


# SEQUENCER PATHS THROUGH THE MODEL

def test_preset_start(model, tmp_path):
    result = scenario_result(model, tmp_path, start_phase16=5)
    assert state_sequence(result) == [0, 1, 2, 3, 4, 5, 9]
    assert result.last("check_failed") == 0 and result.last("locked") == 1
    lock = result.lock_us()
    assert lock is not None and lock < 2.0
    # the trace's fb edge trails the reference by the TDC's middle in lock
    tail = slice(-100, None)
    phase = (result.trace["fb_ns"][tail] - result.trace["ref_ns"][tail]) * 1e3
    assert np.mean(phase) == pytest.approx(280.0, abs=15.0)
    assert np.all(np.abs(result.trace["e"][tail]) <= 1)


def test_direct_mode_skips_check_and_slide(model, tmp_path):
    result = scenario_result(model, tmp_path, mode=2)
    assert state_sequence(result) == [0, 1, 3, 9]
    # closes as soon as the gains are ready: reset synchroniser, load, 20 cycles
    closed = np.nonzero(result.trace["state"] == 9)[0][0]
    assert closed <= 25


def test_cold_start_searches_and_trims(model, tmp_path):
    result = scenario_result(model, tmp_path, valid=0, stop_ns=12000)
    assert state_sequence(result) == [0, 6, 7, 3, 4, 5, 8, 9]
    target = result.scenario.preset
    assert result.last("coarse") in (target["coarse"], target["coarse"] + 1)
    assert result.last("khat256") / 256 == pytest.approx(target["khat"], rel=0.10)


def test_reference_loss_holds_and_checks_again(model, tmp_path):
    result = scenario_result(model, tmp_path, stop_ns=6000, ref_stop_ns=2500, ref_stop_len_ns=1500)
    sequence = state_sequence(result)
    assert sequence[:7] == [0, 1, 2, 3, 4, 5, 9]
    assert sequence[7:] == [11, 1, 2, 3, 4, 5, 9]
    assert bench.first_event(result.events, "ref_lost", 1, 2500) < 3500
    assert result.last("locked") == 1


def test_noise_lengthens_periods(model, tmp_path):
    quiet = scenario_result(model, tmp_path / "quiet", mode=2, stop_ns=4000)
    # 1 ps on every period asks for 0.12% more frequency, about 0.84 codes at tt
    (tmp_path / "noise.txt").write_text("1000\n" * 6000)
    noisy = scenario_result(model, tmp_path / "noisy", mode=2, stop_ns=4000,
                            dco_noise=tmp_path / "noise.txt")
    shift = (np.mean(noisy.trace["fine128"][-100:]) - np.mean(quiet.trace["fine128"][-100:])) / 128
    assert 0.6 < shift < 1.1


# ASSERTIONS OF THE MODEL

def model_failure(model, folder, **changes):
    try:
        scenario_result(model, folder, **changes)
    except bench.BenchError:
        return (Path(folder) / "run" / "run.log").read_text()
    return None


def test_temperature_outside_the_fit_stops(model, tmp_path):
    log = model_failure(model, tmp_path, temp_c=125.0)
    assert log is not None and "measured at 27.0 C" in log


def test_frequency_above_the_counter_limit_stops(model, tmp_path):
    log = model_failure(model, tmp_path, valid=0, counter_max_ghz=1.5)
    assert log is not None and "above the counter" in log


def test_noise_file_that_runs_out_stops(model, tmp_path):
    (tmp_path / "noise.txt").write_text("0\n" * 100)
    log = model_failure(model, tmp_path, dco_noise=tmp_path / "noise.txt")
    assert log is not None and "ran out" in log


def test_missing_stop_time_stops(model, tmp_path):
    log = model_failure(model, tmp_path, stop_ns=-1)
    assert log is not None and "+stop_ns" in log


@pytest.mark.parametrize("text, message", [
    ("temp_c 27\n" + "".join(f"{x} {1e9 + 1e6 * x:.1f}\n" for x in range(1039)), "holds 1039 rows"),
    ("".join(f"{x} {1e9 + 1e6 * x:.1f}\n" for x in range(1040)), "temp_c"),
    ("temp_c 27\n" + "".join(f"{x} {1e9 - 1e6 * x:.1f}\n" for x in range(1040)), "does not rise"),
    ("temp_c 27\n0 1e9\n2 1.1e9\n", "row 2 where row 1"),
])
def test_bad_table_stops(model, tmp_path, text, message):
    (tmp_path / "dco.txt").write_text(text)
    (tmp_path / "tdc.txt").write_text("".join(f"{250 + (i - 7.5) * 25:.3f}\n" for i in range(16)))
    arguments = ["+dco_table=dco.txt", "+temp_c=27", "+dac_tau_ps=0", "+divider_max_ghz=5",
                 "+counter_max_ghz=5", "+tdc_thresholds=tdc.txt", "+divider_k=3",
                 "+divider_delay_ps=160", "+retimer_delay_ps=100", "+ratio=12", "+mode=0",
                 "+preset_valid=1", "+preset_coarse=20", "+preset_fine128=2048",
                 "+preset_khat256=1640", "+stop_ns=100", "+trace=trace.txt"]
    result = run(["vvp", "-n", model, *arguments], tmp_path)
    assert message in result.stdout + result.stderr


def test_thresholds_must_be_sixteen_rising(model, tmp_path):
    scenario = bench.Scenario("run", bench.corner("tt"), 12, 200)
    folder = tmp_path / "run"
    folder.mkdir()
    bench.write_table(folder / "dco.txt", scenario.table)
    (folder / "tdc.txt").write_text("".join(f"{250 - i:.1f}\n" for i in range(16)))
    result = run(["vvp", "-n", model, "+dco_table=dco.txt", "+temp_c=27", "+dac_tau_ps=0",
                  "+divider_max_ghz=5", "+counter_max_ghz=5", "+tdc_thresholds=tdc.txt",
                  "+divider_k=3", "+divider_delay_ps=160", "+retimer_delay_ps=100", "+ratio=12",
                  "+mode=0", "+preset_valid=1", "+preset_coarse=20", "+preset_fine128=2048",
                  "+preset_khat256=1640", "+stop_ns=100", "+trace=trace.txt"], folder)
    assert "must rise" in result.stdout + result.stderr


# DAC MISMATCH
def dac_errors_text(units, subs):
    return ("# unit and sub-LSB cell errors in fine units\n"
            + "".join(f"unit {k} {value:.4f}\n" for k, value in enumerate(units))
            + "".join(f"sub {j} {value:.4f}\n" for j, value in enumerate(subs)))


UNITS = [0.02 * ((k % 5) - 2) for k in range(31)]
UNITS[12] = -0.2
SUBS = [0.01, -0.02, 0.03]


@pytest.fixture(scope="module")
def mismatch_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    output = folder / "tb.vvp"
    result = run(["iverilog", "-g2012", "-I", BENCHES, "-o", output, "-s", "tb_dco_mismatch",
                  BENCHES / "tb_dco_mismatch.sv", ROOT / "model" / "dco_model.sv"], folder)
    assert result.returncode == 0, result.stderr
    return output


def run_mismatch(bench_image, folder, text, *extra):
    (folder / "dco.txt").write_text(
        "# test table\ntemp_c 27\n" + "".join(f"{x} {1e9 + 1e6 * x:.1f}\n" for x in range(1040)))
    (folder / "dac.txt").write_text(text)
    result = run(["vvp", "-n", bench_image, "+dco_table=dco.txt", "+temp_c=27", "+dac_tau_ps=0",
                  "+divider_max_ghz=5", "+counter_max_ghz=5", "+dac_errors=dac.txt", *extra],
                 folder)
    return result.stdout + result.stderr


def test_dac_errors_move_every_code(mismatch_bench, tmp_path):
    output = run_mismatch(mismatch_bench, tmp_path, dac_errors_text(UNITS, SUBS))
    assert "PASS dco_mismatch" in output, output


def test_model_reads_the_benchs_draw(mismatch_bench, tmp_path):
    from taimen import model_bench
    spread = model_bench.DAC_SPREADS[("ss", -40.0)]
    model_bench.write_dac_errors(tmp_path / "draw.txt", *model_bench.dac_errors(1, spread))
    output = run_mismatch(mismatch_bench, tmp_path, (tmp_path / "draw.txt").read_text())
    assert "PASS dco_mismatch" in output, output


def test_model_that_ignores_the_errors_fails(mismatch_bench, tmp_path):
    (tmp_path / "expected.txt").write_text(dac_errors_text(UNITS, SUBS))
    output = run_mismatch(mismatch_bench, tmp_path, dac_errors_text([0.0] * 31, [0.0] * 3),
                          "+expected_errors=expected.txt")
    assert "PASS" not in output and "the carry went the wrong way" in output, output


@pytest.mark.parametrize("units, subs, extra, message", [
    (UNITS[:30], SUBS, "", "gives 30 unit and 3 sub-LSB cells"),
    (UNITS[:30] + [0.5], SUBS, "", "outside -0.5 to 0.5"),
    (UNITS, [0.01, -0.25, 0.0], "", "outside its weight"),
    (UNITS, SUBS, "unit 3 0.01\n", "twice"),
    (UNITS, SUBS, "unit 4 x\n", "unreadable"),
    (UNITS, SUBS, "ring 0 0.01\n", "not unit or sub"),
])
def test_bad_dac_errors_stop(mismatch_bench, tmp_path, units, subs, extra, message):
    output = run_mismatch(mismatch_bench, tmp_path, dac_errors_text(units, subs) + extra)
    assert message in output and "PASS" not in output, output
