import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "cells" / "draw"
CELLS = ["beta_bias", "dco_core", "divider", "edge_counter", "tdc", "retimer", "watchdog_divider", "output_buffer"]

sys.path.insert(0, str(DRAW))
import schematic  # noqa: E402


def run(*command):
    return subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_script_writes_the_committed_schematic(cell, tmp_path):
    result = run(DRAW / f"{cell}.py", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    written = (tmp_path / f"{cell}.sch").read_bytes()
    committed = (ROOT / "cells" / f"{cell}.sch").read_bytes()
    assert written == committed, f"cells/{cell}.sch differs from cells/draw/{cell}.py, run make schematics"
    assert written.count(f"T {{Written by cells/draw/{cell}.py.".encode()) == 1


def test_every_schematic_has_a_script():
    assert sorted(path.stem for path in (ROOT / "cells").glob("*.sch")) == sorted(CELLS)


def test_dco_deck_matches_its_script():
    result = run(ROOT / "benches" / "dco_post.py", "--deck")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / "benches" / "dco.sp").read_text()
    assert result.stdout.splitlines()[1].startswith("* Written by python3 benches/dco_post.py --deck")


def test_missing_output_folder_fails(tmp_path):
    result = run(DRAW / "beta_bias.py", "--out", tmp_path / "absent")
    assert result.returncode != 0
    assert not (tmp_path / "absent").exists()


# WRITER

def pin_labels(text, device):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if f"{{name={device} " in line)
    x, y = (int(field) for field in lines[index].split()[2:4])
    labels = []
    for line in lines[index + 1:index + 5]:
        fields = line.split()
        labels.append((int(fields[2]) - x, int(fields[3]) - y, line.rsplit("lab=", 1)[1].rstrip("}")))
    return sorted(labels)


def test_labels_sit_on_the_pin_points():
    sheet = schematic.Schematic("probe", [("inout", "vdd"), ("inout", "vss"), ("in", "a"), ("out", "y")])
    sheet.group("probe")
    sheet.mos("MN1", schematic.NFET, "y", "a", "vss", 0.5)
    sheet.mos("MP1", schematic.PFET, "y", "a", "vdd", 1.0, 0.35)
    text = sheet.text()
    assert pin_labels(text, "MN1") == sorted([(20, -30, "y"), (-20, 0, "a"), (20, 30, "vss"), (20, 0, "vss")])
    assert pin_labels(text, "MP1") == sorted([(20, -30, "vdd"), (-20, 0, "a"), (20, 30, "y"), (20, 0, "vdd")])


def test_junction_areas_follow_the_width():
    sheet = schematic.Schematic("probe", [])
    sheet.group("probe")
    sheet.mos("MN1", schematic.NFET, "d", "g", "s", 2.0, mult=3)
    text = sheet.text()
    assert "W=2 L=0.15 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 " in text


@pytest.mark.parametrize("model, w, l", [(schematic.NFET_LVT, 0.36, 0.15), (schematic.PFET_LVT, 1.0, 0.15),
                                         ("nfet_03v3", 1.0, 0.5)])
def test_sizes_without_a_model_are_refused(model, w, l):
    sheet = schematic.Schematic("probe", [])
    sheet.group("probe")
    with pytest.raises(ValueError):
        sheet.mos("M1", model, "d", "g", "s", w, l)


def test_a_name_placed_twice_is_refused():
    sheet = schematic.Schematic("probe", [])
    sheet.group("probe")
    sheet.wire_load("net", "1f")
    with pytest.raises(ValueError):
        sheet.wire_load("net", "2f")
