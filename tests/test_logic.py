import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taimen import loop_z

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
SYNTHESISED = ["prefix_adder", "error_product", "tdc_decode", "loop_gain", "pi_filter",
               "sigma_delta", "thermometer", "sequencer", "taimen_logic"]
MODULE_BENCHES = ["tdc_decode", "sigma_delta", "thermometer", "loop_gain", "pi_filter", "sequencer",
                  "taimen_logic"]
# Codes land 0.2 to 0.45 of a cycle after the edge that takes them, three
# edges after their sample, so 3.2 to 3.45 cycles after the sample.
EDGE_DELAYS = (0.2, 0.45)


def run(command, cwd=None, timeout=600):
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


def compile_top(top, output, *benches):
    result = run(["iverilog", "-g2012", "-I", BENCHES, "-o", output, "-s", top, *benches, *RTL])
    assert result.returncode == 0, result.stderr
    return result


def compile_bench(top, directory):
    output = directory / f"{top}.vvp"
    compile_top(top, output, BENCHES / f"{top}.sv")
    return output


# MODULE BENCHES

@pytest.mark.parametrize("module", MODULE_BENCHES)
def test_module_bench(module, tmp_path):
    vvp = compile_bench(f"tb_{module}", tmp_path)
    result = run(["vvp", "-n", vvp])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output and "FATAL" not in output, output
    assert re.search(rf"^PASS {module}: [1-9][0-9]* checks$", result.stdout, re.M), output


def test_rtl_compiles_clean_for_cosim(tmp_path):
    result = compile_top("taimen_cosim", tmp_path / "taimen_cosim.vvp")
    assert result.stderr == ""


# R1: Z-DOMAIN LOOP FROM THE RTL
# Known answers from taimen.loop_z for the ideal filter (alpha 0.07, beta
# 1.4e-3) with codes landing 3.2 to 3.45 cycles after their sample: 1.975 to
# 2.027 MHz with 1.75 to 1.79 dB at nominal gain, 1.527 MHz at 0.8 and
# 2.743 MHz at 1.25. The RTL's rounded gains read up to 0.011 MHz low at
# nominal gain and 0.017 MHz low at 1.25 (N = 8, K_hat = 10), so 0.015 and
# 0.025 MHz are allowed. Kp off by 2 moves the bandwidth by 0.9 MHz or more,
# Ki off by 2 moves it by 0.08 MHz or more and the peaking by 0.3 dB, and a
# wrong sign makes the loop unstable.

@pytest.fixture(scope="module")
def response_bench(tmp_path_factory):
    return compile_bench("tb_loop_response", tmp_path_factory.mktemp("response"))


@pytest.mark.parametrize("ratio, khat256", [(8, 2560), (12, 1280), (12, 307)])
def test_rtl_loop_response(response_bench, tmp_path, ratio, khat256):
    path = tmp_path / "response.txt"
    result = run(["vvp", "-n", response_bench, f"+ratio={ratio}", f"+khat256={khat256}",
                  f"+out={path}"])
    assert result.returncode == 0, result.stdout + result.stderr
    impulse, drift = loop_z.read_response(path)
    assert drift == pytest.approx(khat256 / 256 / ratio)

    # pipeline, then Kp + Ki and Ki, at nominal K_hat
    assert impulse[:3] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert (impulse[3] - impulse[4]) * drift == pytest.approx(loop_z.ALPHA, rel=0.005)
    assert impulse[4] * drift == pytest.approx(loop_z.BETA, rel=0.01)

    low, high, peak = loop_z.sweep_delay(impulse, drift, EDGE_DELAYS)
    assert low / 1e6 == pytest.approx(1.975, abs=0.015)
    assert high / 1e6 == pytest.approx(2.027, abs=0.015)
    assert 1.65 < peak < 1.90

    slow_low, _, _ = loop_z.sweep_delay(impulse, 0.8 * drift, EDGE_DELAYS)
    _, fast_high, _ = loop_z.sweep_delay(impulse, 1.25 * drift, EDGE_DELAYS)
    assert slow_low / 1e6 == pytest.approx(1.527, abs=0.025)
    assert fast_high / 1e6 == pytest.approx(2.743, abs=0.025)


def test_response_bench_needs_its_arguments(response_bench):
    result = run(["vvp", "-n", response_bench, "+ratio=8"])
    assert result.returncode != 0


# SYNTHESIS

def test_synthesised_list_covers_the_rtl():
    assert sorted(SYNTHESISED + ["taimen_cosim"]) == sorted(path.stem for path in RTL)


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / f"{module}.sv") for module in SYNTHESISED)
    script = (f"read_slang {sources} --top taimen_logic; synth -top taimen_logic; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* "
              "t:$sr t:$_SR_*; select -assert-min 150 t:$_DFF*; stat")
    result = run(["yosys", "-p", script], cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert "ERROR" not in result.stdout


# COSIM WRAPPER

@pytest.mark.parametrize("arguments", [
    ["+ratio=12", "+coarse=30", "+fine16=256"],
    ["+ratio=7", "+coarse=30", "+fine16=256", "+khat256=1280"],
    ["+ratio=12", "+coarse=64", "+fine16=256", "+khat256=1280"],
    ["+ratio=12", "+coarse=30", "+fine16=497", "+khat256=1280"],
    ["+ratio=12", "+coarse=30", "+fine16=256", "+khat256=0"],
])
def test_cosim_refuses_bad_presets(tmp_path, arguments):
    vvp = tmp_path / "taimen_cosim.vvp"
    compile_top("taimen_cosim", vvp)
    result = run(["vvp", "-n", vvp, *arguments])
    assert result.returncode != 0
    assert "taimen_cosim:" in result.stdout + result.stderr


def ngspice_figures(text):
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_cosim_bits_in_ngspice(tmp_path):
    (tmp_path / "build" / "logic").mkdir(parents=True)
    compile_top("taimen_cosim", tmp_path / "build" / "logic" / "taimen_cosim.vvp")
    shutil.copy(BENCHES / "cosim_bits.cir", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = run(["ngspice", "-b", "cosim_bits.cir"], cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "failed" not in result.stdout
    figures = ngspice_figures(result.stdout)

    def bit(label, name):
        key = f"{label}_{name}"
        assert key in figures, f"no measure {key}"
        value = figures[key]
        assert value < 0.1 or value > 1.7, f"{key} = {value}"
        return int(value > 0.9)

    def word(label, name, width):
        return sum(bit(label, f"{name}{index}") << index for index in range(width))

    # presets: ratio 11, coarse 52, fine 19.0
    for label in ("reset", "settle", "track"):
        assert word(label, "coarse", 6) == 52
        assert word(label, "p", 3) == 3
        assert [bit(label, name) for name in ("dco_en", "bias_pd", "cnt_en", "cnt_clr", "restart")] \
            == [1, 0, 0, 1, 0]
    for label in ("reset", "settle"):
        assert word(label, "fine_th", 31) == (1 << 19) - 1

    # error +6 in track raises the code
    cells = word("track", "fine_th", 31)
    assert cells & (cells + 1) == 0, "fine_th is not a thermometer code"
    assert 20 <= bin(cells).count("1") <= 22

    # restart: one cycle, after reset synchroniser 2, load 1 and settle 20
    assert figures["restart_fall"] - figures["restart_rise"] == pytest.approx(10e-9, abs=0.2e-9)
    assert figures["restart_area"] / (1.8 * 10e-9) == pytest.approx(1.0, abs=0.03)
    assert figures["restart_rise"] == pytest.approx(255e-9, abs=0.2e-9)

    # trace
    lines = (tmp_path / "trace.txt").read_text().splitlines()
    assert lines[0].startswith("# time_ns error saturated fine integrator state")
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    assert len(rows) > 30 and all(len(row) == 6 for row in rows)
    times = [row[0] for row in rows]
    assert all(abs(later - earlier - 10.0) < 0.01 for earlier, later in zip(times, times[1:]))
    states = [int(row[5]) for row in rows]
    assert states == sorted(states) and states.count(2) == 3 and states[-1] == 3
    assert all(row[1] == 6 and row[2] == 0 for row in rows[1:])

    # the first closed-loop code comes from the sample one edge after restart
    moved = [row for row in rows if row[3] != 19.0]
    assert moved[0][0] * 1e-9 == pytest.approx(figures["restart_rise"] + 10e-9, abs=1e-9)
    integrators = [row[4] for row in rows if row[0] >= moved[0][0]]
    steps = [later - earlier for earlier, later in zip(integrators, integrators[1:])]
    # Ki = 1.4e-3 * 11 / 5, six steps a cycle
    assert all(step == pytest.approx(6 * 1.4e-3 * 11 / 5, rel=0.01) for step in steps)
