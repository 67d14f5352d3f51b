import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = sorted((ROOT / "model").glob("*.sv"))
RTL = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "taimen_cosim.sv"]
BENCHES = ROOT / "tests" / "rtl"

# tt presets of the transistor loop: band 17, fine 18.28, 1.706 MHz a code, 26.7 ps steps
BAND = 17
FINE = 18.2808
KDCO = 1.7057e6
STEP_PS = 26.663
MIDDLE_PS = 282.552


def run(command, cwd):
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


def write_table(path, codes, band=BAND):
    lines = [f"band {band}"] + [f"{code} {1.2e9 + (code - FINE) * KDCO:.3f}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def loop_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    output = folder / "loop_model.vvp"
    result = run(["iverilog", "-g2012", "-o", output, "-s", "loop_model", *MODEL, *RTL], folder)
    assert result.returncode == 0, result.stderr
    return output


def settle(model, folder, table_codes, end_cycle=60, band=BAND):
    write_table(folder / "table.txt", table_codes, band)
    khat = KDCO * 1e-16 / (STEP_PS * 1e-12)
    return run(["vvp", "-n", model, "+ratio=12", f"+coarse={BAND}",
                f"+fine16={round(FINE * 16)}", f"+khat256={round(khat * 256)}",
                "+dco_table=table.txt", f"+tdc_step_ps={STEP_PS}", f"+tdc_mid_ps={MIDDLE_PS}",
                "+reset_release=0", "+shift_cycle=27", "+close_cycle=30",
                f"+step_cycle={end_cycle}", f"+end_cycle={end_cycle}", "+phase_step_ps=100",
                "+frequency_step=1e-3", "+record=record.txt"], folder)


def test_model_blocks(tmp_path):
    output = tmp_path / "tb.vvp"
    result = run(["iverilog", "-g2012", "-I", BENCHES, "-o", output, "-s", "tb_model_blocks",
                  BENCHES / "tb_model_blocks.sv", *MODEL], tmp_path)
    assert result.returncode == 0, result.stderr
    # this table is 2 MHz a code from 1.2 GHz at code 18
    (tmp_path / "table.txt").write_text(
        "band 17\n" + "".join(f"{code} {1.2e9 + 2e6 * (code - 18):.1f}\n" for code in range(14, 22)))
    result = run(["vvp", "-n", output, "+dco_table=table.txt", "+tdc_step_ps=25",
                  "+tdc_mid_ps=250"], tmp_path)
    assert "PASS model_blocks" in result.stdout, result.stdout + result.stderr


def test_phase_step_settles_within_one_step(loop_model, tmp_path):
    result = settle(loop_model, tmp_path, range(16, 22))
    assert result.returncode == 0, result.stdout + result.stderr
    record = np.loadtxt(tmp_path / "record.txt", ndmin=2)
    assert list(record[:, 0].astype(int)) == list(range(30, 91))
    assert np.all(record[:, 4] == 3)
    errors = record[:, 1].astype(int) - 8
    # 100 ps late is 3.75 steps; fb's drift from the shift to the close is
    # taken from one dithered period, which leaves some ps either way
    assert 3 <= errors[0] <= 4
    assert np.max(np.abs(errors[30:60])) <= 1
    assert record[30, 3] > FINE - 0.5


def test_code_outside_table_stops_the_run(loop_model, tmp_path):
    result = settle(loop_model, tmp_path, range(19, 22))
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "outside the fitted" in result.stdout + result.stderr


def test_wrong_band_stops_the_run(loop_model, tmp_path):
    result = settle(loop_model, tmp_path, range(16, 22), band=BAND + 1)
    assert "the table holds band" in result.stdout + result.stderr


def test_missing_table_stops_the_run(loop_model, tmp_path):
    (tmp_path / "table.txt").unlink(missing_ok=True)
    khat = KDCO * 1e-16 / (STEP_PS * 1e-12)
    result = run(["vvp", "-n", loop_model, "+ratio=12", f"+coarse={BAND}", "+fine16=292",
                  f"+khat256={round(khat * 256)}", "+dco_table=table.txt"], tmp_path)
    assert "cannot open" in result.stdout + result.stderr
