import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import ring_cap  # noqa: E402

EXTRACTED = CASES / "ring_cap_extracted.spice"
SCHEMATIC = CASES / "ring_cap_schematic.spice"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/nokit"), "sky130A/libs.tech/magic/sky130A.magicrc")]


def integrated_mean(zero_bias, grading, built_in, swing):
    volts = np.linspace(0, swing, 20001)
    return np.trapezoid(zero_bias / (1 + volts / built_in) ** grading, volts) / swing


def apply(patch, source, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    target = copy / source.relative_to(ROOT)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return target


# KNOWN ANSWER
def test_mean_junction_capacitance_is_its_charge_over_the_swing():
    for card in ring_cap.JUNCTION.values():
        for zero_bias, grading, built_in in card.values():
            assert ring_cap.mean_capacitance(zero_bias, grading, built_in, 1.0) == pytest.approx(
                integrated_mean(zero_bias, grading, built_in, 1.0), rel=1e-6)


def test_hand_written_ring_gives_its_known_figures():
    _, rows = ring_cap.report(EXTRACTED, SCHEMATIC)
    n1, n2, n3 = rows

    # n1: 2 + 1 + 0.1 once, 0.5 to n2 and 0.25 to tap1 twice, junctions as drawn in the schematic
    assert n1["wiring"] == pytest.approx(3.85e-15)
    assert n1["weighted"] == pytest.approx(4.6e-15)
    assert n1["junction_delta"] == pytest.approx(0, abs=1e-21)
    assert n1["added"] == pytest.approx(1.6e-15)

    # n2: stage 2 in two fingers that share their drains
    n_card, p_card = (ring_cap.JUNCTION[f"sky130_fd_pr__{m}_01v8_lvt"] for m in ("nfet", "pfet"))
    junction = (-0.58e-12 * integrated_mean(*n_card["area"], 1.0) - 4e-6 * integrated_mean(*n_card["edge"], 1.0)
                - 1.16e-12 * integrated_mean(*p_card["area"], 1.0) - 8e-6 * integrated_mean(*p_card["edge"], 1.0))
    assert n2["weighted"] == pytest.approx(5e-15)
    assert n2["junction_delta"] == pytest.approx(junction, rel=1e-5)
    assert n2["added"] == pytest.approx(2e-15 + junction, rel=1e-5)

    # n3: a capacitor from n3 to itself is no load, 500a is 0.5 fF
    assert n3["wiring"] == pytest.approx(3e-15)
    assert n3["added"] == pytest.approx(0.5e-15)


def test_command_prints_every_node_and_the_largest(capsys):
    assert ring_cap.main([str(EXTRACTED), str(SCHEMATIC)]) == 0
    text = capsys.readouterr().out
    for node in ring_cap.NODES:
        assert f"\n{node} to " in text
    assert "largest added: n1 = 1.60 fF" in text


# MISSING OR GARBLED INPUT
def test_missing_extraction_fails(tmp_path, capsys):
    assert ring_cap.main([str(tmp_path / "none.spice"), str(SCHEMATIC)]) == 1
    assert "largest" not in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("C2 n1 n2 0.5f", "C2 n1 n2 0.5q"),
    ("C9 n3 vdd 500a", "C9 n3 vdd"),
    ("X16 vbp vbp", "R16 vbp vbp"),
    ("w=8 l=0.35", "w=8 l"),
])
def test_garbled_extraction_fails(tmp_path, capsys, old, new):
    text = EXTRACTED.read_text()
    assert old in text
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(old, new, 1))
    assert ring_cap.main([str(broken), str(SCHEMATIC)]) == 1
    assert "largest" not in capsys.readouterr().out


def test_extraction_without_capacitors_fails(tmp_path):
    broken = tmp_path / "devices.spice"
    broken.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C")))
    assert ring_cap.main([str(broken), str(SCHEMATIC)]) == 1


def test_schematic_without_a_wire_load_fails(tmp_path):
    broken = tmp_path / "schematic.spice"
    broken.write_text(SCHEMATIC.read_text().replace("Cw_n2 n2 vss 3f m=1\n", ""))
    with pytest.raises(ring_cap.NetlistError, match="estimated wire load on n2"):
        ring_cap.report(EXTRACTED, broken)


# A BROKEN RING MUST FAIL
def test_crossed_feedback_in_the_extraction_fails(tmp_path, capsys):
    broken = apply(CASES / "ring_cap_bug_crossed_feedback.patch", EXTRACTED, tmp_path)
    assert ring_cap.main([str(broken), str(SCHEMATIC)]) == 1
    assert "connects other devices" in capsys.readouterr().err


def draw_and_extract(script, folder):
    folder.mkdir()
    drawn = subprocess.run(MAGIC + [str(script)], cwd=folder, capture_output=True, text=True, timeout=300,
                           env={**os.environ, "LAYOUT_DIR": "out", "HEADER_L": ""})
    assert "total 0" in (folder / "out" / "dco_core.drc").read_text(), drawn.stdout[-2000:]
    subprocess.run(MAGIC + [str(ROOT / "layout" / "extract.tcl")], cwd=folder / "out", capture_output=True,
                   text=True, timeout=300)
    return folder / "out" / "dco_core_c.spice"


def test_drawn_ring_matches_its_schematic(tmp_path, capsys):
    extracted = draw_and_extract(ROOT / "layout" / "dco_core.tcl", tmp_path / "good")
    assert ring_cap.main([str(extracted), str(ROOT / "build" / "cells" / "dco_core.spice")]) == 0
    assert "largest added: n" in capsys.readouterr().out


def test_layout_with_crossed_feedback_fails(tmp_path, capsys):
    script = apply(CASES / "layout_bug_crossed_feedback.patch", ROOT / "layout" / "dco_core.tcl", tmp_path)
    extracted = draw_and_extract(script, tmp_path / "bad")
    assert ring_cap.main([str(extracted), str(ROOT / "build" / "cells" / "dco_core.spice")]) == 1
    assert "connects other devices" in capsys.readouterr().err
