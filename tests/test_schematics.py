import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["beta_bias", "dco_core", "divider", "edge_counter", "tdc", "retimer", "watchdog_divider", "output_buffer"]


def run(*command):
    return subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_one_subcircuit_of_kit_devices(cell):
    netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
    assert len(re.findall(r"^\.subckt ", netlist, re.M)) == 1
    assert re.search(rf"^\.subckt {cell} ", netlist, re.M)
    devices = re.findall(r"^X\S+ .* (sky130_fd_pr__\w+) ", netlist, re.M)
    assert devices, f"{cell} has no kit device"


def test_every_schematic_is_a_listed_cell():
    assert sorted(path.stem for path in (ROOT / "cells").glob("*.sch")) == sorted(CELLS)


def test_dco_deck_matches_its_script():
    result = run(ROOT / "benches" / "dco_post.py", "--deck")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / "benches" / "dco.sp").read_text()
    assert result.stdout.splitlines()[1].startswith("* Written by python3 benches/dco_post.py --deck")
