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
               "sigma_delta", "thermometer", "sequencer", "taimen_logic", "synchroniser",
               "lock_detect", "ref_watchdog", "serial_multiplier", "count_window"]
MODULE_BENCHES = ["tdc_decode", "sigma_delta", "thermometer", "loop_gain", "pi_filter",
                  "lock_detect", "ref_watchdog", "count_window", "serial_multiplier", "code_hold"]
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


def test_lint_finds_no_undriven_or_multiply_driven_signal():
    # Icarus runs an undriven net as X without a word, and synthesis folds it away
    sources = [path for path in RTL if path.name != "taimen_cosim.sv"]
    result = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "taimen_logic",
                  *sources])
    assert result.returncode == 0, result.stderr[-3000:]
    warnings = re.findall(r"%Warning-(\w+)", result.stderr)
    assert warnings, "verilator printed no warning at all, so the lint did not run as expected"
    assert not {"UNDRIVEN", "MULTIDRIVEN", "LATCH"} & set(warnings), result.stderr[-3000:]
    assert "%Error" not in result.stderr


# COSIM WRAPPER

@pytest.mark.parametrize("arguments", [
    ["+ratio=12", "+preset_coarse=30", "+preset_fine128=2048"],
    ["+ratio=7", "+preset_coarse=30", "+preset_fine128=2048", "+preset_khat256=1280"],
    ["+ratio=12", "+preset_coarse=64", "+preset_fine128=2048", "+preset_khat256=1280"],
    ["+ratio=12", "+preset_coarse=30", "+preset_fine128=4096", "+preset_khat256=1280"],
    ["+ratio=12", "+preset_coarse=30", "+preset_fine128=2048", "+preset_khat256=0"],
    ["+ratio=12", "+preset_coarse=30", "+preset_fine128=2048", "+preset_khat256=1280", "+mode=3"],
])
def test_cosim_refuses_bad_presets(tmp_path, arguments):
    vvp = tmp_path / "taimen_cosim.vvp"
    compile_top("taimen_cosim", vvp)
    result = run(["vvp", "-n", vvp, *arguments])
    assert result.returncode != 0
    assert "taimen_cosim:" in result.stdout + result.stderr


# Bit order of the wrapper's vectors, bit 0 first
COSIM_INPUTS = ["ckr", "rst_n", "wdclk"] + [f"q{i}" for i in range(16)] + [f"count{i}" for i in range(10)]
COSIM_OUTPUTS = ([f"fine_th{i}" for i in range(31)] + [f"fine_sub{i}" for i in range(3)]
                 + [f"coarse{i}" for i in range(6)] + [f"p{i}" for i in range(3)]
                 + ["restart", "cnt_en", "cnt_clr", "dco_en", "bias_pd"])
MOMENTS = {"reset": 15e-9, "settle": 150e-9, "track": 391e-9}


def cosim_deck():
    """ngspice deck that runs the wrapper through adc_bridge, d_cosim and dac_bridge.

    q[13:0] high gives e = +6, so a reversed q field would read as saturated.
    """
    levels = {"ckr": "a_ckr", "rst_n": "a_rst_n", "wdclk": "a_wdclk"}
    levels.update({f"q{i}": "a_high" if i < 14 else "a_low" for i in range(16)})
    levels.update({f"count{i}": "a_low" for i in range(10)})
    digital_in = [f"d_{net}" for net in reversed(COSIM_INPUTS)]
    digital_out = [f"d_{net}" for net in reversed(COSIM_OUTPUTS)]
    lines = [
        "taimen_cosim bit map through d_cosim",
        "Vckr a_ckr 0 pulse(0 1.8 4.9n 100p 100p 4.9n 10n)",
        "Vwdclk a_wdclk 0 pulse(0 1.8 2n 100p 100p 19.9n 40n)",
        "Vrst a_rst_n 0 pwl(0 0 25n 0 25.1n 1.8)",
        "Vhigh a_high 0 1.8",
        "Vlow a_low 0 0",
        "Ain [" + " ".join(levels[net] for net in reversed(COSIM_INPUTS)) + "] ["
        + " ".join(digital_in) + "] to_digital",
        "Alogic [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] taimen",
        "Aout [" + " ".join(digital_out) + "] [" + " ".join(reversed(COSIM_OUTPUTS)) + "] to_analog",
        # Both thresholds at mid-supply: between them adc_bridge gives X, and
        # Verilog takes 0 to X as a rising edge.
        ".model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
        ".model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p",
        '.model taimen d_cosim simulation="ivlng" delay=10p',
        '+ sim_args=["build/logic/taimen_cosim.vvp" "+ratio=11" "+mode=2" "+preset_coarse=52"',
        '+ "+preset_fine128=2480" "+preset_khat256=1280" "+trace=./trace.txt"]',
        ".control",
        "set num_threads=1",
        "tran 0.05n 400n",
    ]
    for label, moment in MOMENTS.items():
        lines += [f"meas tran {label}_{net} find v({net}) at={moment:g}" for net in COSIM_OUTPUTS]
    lines += [
        "meas tran restart_rise when v(restart)=0.9 rise=1",
        "meas tran restart_fall when v(restart)=0.9 fall=1",
        "meas tran restart_area integ v(restart) from=0 to=400n",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice_figures(text):
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_cosim_bits_in_ngspice(tmp_path):
    (tmp_path / "build" / "logic").mkdir(parents=True)
    compile_top("taimen_cosim", tmp_path / "build" / "logic" / "taimen_cosim.vvp")
    (tmp_path / "cosim_bits.cir").write_text(cosim_deck())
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

    # presets: ratio 11, coarse 52, fine 19.375 (sub-LSB cells 1/4 and 1/8)
    for label in ("reset", "settle", "track"):
        assert word(label, "coarse", 6) == 52
        assert word(label, "p", 3) == 3
        assert [bit(label, name) for name in ("dco_en", "bias_pd", "cnt_en", "cnt_clr", "restart")] \
            == [1, 0, 0, 1, 0]
    assert word("reset", "fine_th", 31) == (1 << 19) - 1
    assert word("reset", "fine_sub", 3) == 0b011
    assert word("settle", "fine_th", 31) == (1 << 19) - 1

    # error +6 in track raises the code
    cells = word("track", "fine_th", 31)
    assert cells & (cells + 1) == 0, "fine_th is not a thermometer code"
    assert 20 <= bin(cells).count("1") <= 23

    # one restart cycle before the close
    assert figures["restart_fall"] - figures["restart_rise"] == pytest.approx(10e-9, abs=0.2e-9)
    assert figures["restart_area"] / (1.8 * 10e-9) == pytest.approx(1.0, abs=0.03)

    # trace
    lines = (tmp_path / "trace.txt").read_text().splitlines()
    assert lines[0].startswith("# cycle time_ns e sat state")
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    assert len(rows) > 30 and all(len(row) == 12 for row in rows)
    times = [row[1] for row in rows]
    assert all(abs(later - earlier - 10.0) < 0.01 for earlier, later in zip(times, times[1:]))
    states = [int(row[4]) for row in rows]
    assert states[-1] == 9 and 3 in states and 2 not in states and 4 not in states
    assert all(row[2] == 6 and row[3] == 0 for row in rows)
    closed = [row for row in rows if row[4] == 9]
    assert closed[-1][10] > 2480 + 128
