#!/usr/bin/env python3
"""Scratch runs of the loop bench with some leaf cells replaced by behavioural stand-ins.

Not a signoff bench. It served to close the loop on behavioural blocks first and
then to swap in each block's transistors one at a time.
"""

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from taimen import loop_bench as bench  # noqa: E402

STUBS = {
    "beta_bias": "vdd vss pd iref\nrstub iref vdd 90k",
    "edge_counter": "vdd vss clk en clr " + " ".join(f"q[{i}]" for i in range(9, -1, -1)) + "\n"
                    + "\n".join(f"rstub{i} q[{i}] vss 1k" for i in range(10)),
    "watchdog_divider": "vdd vss fb wdclk\nrstub wdclk vss 1k",
    "output_buffer": "vdd vss in out\nrstub out vss 1k",
}


def model_subckts(cells):
    """The stand-ins of models.spice for the named cells."""
    text = (HERE / "models.spice").read_text()
    blocks = {}
    for chunk in text.split(".subckt ")[1:]:
        name = chunk.split()[0]
        blocks[name] = ".subckt " + chunk.strip()
    return [blocks[cell] for cell in cells]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--behavioural", default="dco_core,divider,tdc,retimer")
    parser.add_argument("--cycles", type=int, default=bench.TRANSISTOR_CYCLES)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [cell for cell in args.behavioural.split(",") if cell]

    header = folder / "header.spice"
    temperature = {"tt": 27, "ss": 125, "ff": -40}[args.corner]
    vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[args.corner]
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {args.corner}\n"
                      f".temp {temperature}\n.param vdd={vdd}\n")
    parts = []
    for cell in bench.CELLS:
        built = ROOT / "build" / "cells" / f"{cell}.spice"
        if cell in behavioural:
            parts += model_subckts([cell])
        elif built.is_file():
            parts.append(built.read_text())
        elif cell in STUBS:
            parts.append(f".subckt {cell} {STUBS[cell]}\n.ends {cell}")
        else:
            sys.exit(f"{cell} has neither a netlist nor a stand-in")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts) + "\n")

    if "tdc" in behavioural:
        bench.tdc_characterise = lambda corner: (25e-12, 212.5e-12)
    bench_args = argparse.Namespace(folder=str(folder), header=str(header), netlist=str(netlist),
                                    vdd=vdd, corner=args.corner)
    corner = bench.Corner(bench_args)
    figures = bench.run_loop(corner, args.cycles)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"bench_cpu_s = {corner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
