import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dco_top.sp"


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def count_on(tmp_path, clock):
    """The deck's own count on a source in place of the bias and core."""
    lines = ["* dco_top count on a source", ".param vdd=1.8", "Vdda vdda 0 {vdd}", f"Vclk clk 0 {clock}",
             "Rload clk 0 1k", ".save v(clk) v(vdda)", control_block(), ".end"]
    path = tmp_path / "count.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result, re.findall(r"^f_high_ghz = (\S+)\s*$", result.stdout, re.M)


def pulse(hertz, edge=20e-12):
    period = 1 / hertz
    return f"pulse(0 1.8 0 {edge:g} {edge:g} {period / 2 - edge:.6e} {period:.6e})"


@pytest.mark.parametrize("hertz", [0.9e9, 1.8e9, 2.9e9])
def test_a_known_clock_reads_its_frequency(tmp_path, hertz):
    result, found = count_on(tmp_path, pulse(hertz))
    assert result.returncode == 0, result.stdout[-2000:]
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(hertz / 1e9, rel=1e-4)


def test_a_stopped_clock_gives_no_figure_and_an_error(tmp_path):
    result, found = count_on(tmp_path, "0")
    assert not found
    assert "Error" in result.stdout + result.stderr


def test_a_clock_that_stops_during_the_count_gives_no_figure(tmp_path):
    period = 1 / 1.5e9
    edges = " ".join(f"{k * period / 2:.6e} {1.8 * (k % 2)} {k * period / 2 + 20e-12:.6e} {1.8 * ((k + 1) % 2)}"
                     for k in range(2 * 36))
    result, found = count_on(tmp_path, f"pwl(0 0 {edges})")
    assert not found
    assert "Error" in result.stdout + result.stderr


def test_the_deck_loads_each_ring_node_and_sets_band_63():
    text = DECK.read_text()
    assert text.startswith("* dco_top")
    assert re.search(r"^\.param cring=0\s*$", text, re.M)
    for node in ("n1", "n2", "n3"):
        assert re.search(rf"^C\w+ xdco\.{node} 0 \{{cring\}}\s*$", text, re.M)
    codes = dict(re.findall(r"^R([cfs]\d+) \1 (\S+) 1k\s*$", text, re.M))
    assert len(codes) == 40
    assert all(codes[f"c{bit}"] == "vdda" for bit in range(6))
    assert all(codes[f"f{index}"] == "vdda" for index in range(31))
    assert all(codes[f"s{bit}"] == "0" for bit in range(3))
