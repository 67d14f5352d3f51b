import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["beta_bias", "dco_core", "divider", "edge_counter", "tdc", "retimer", "watchdog_divider", "output_buffer"]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_one_subcircuit_of_kit_devices(cell):
    netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
    assert len(re.findall(r"^\.subckt ", netlist, re.M)) == 1
    assert re.search(rf"^\.subckt {cell} ", netlist, re.M)
    devices = re.findall(r"^X\S+ .* (sky130_fd_pr__\w+) ", netlist, re.M)
    assert devices, f"{cell} has no kit device"


def test_every_schematic_is_a_listed_cell():
    assert sorted(path.stem for path in (ROOT / "cells").glob("*.sch")) == sorted(CELLS)

