#!/usr/bin/env python3
"""Datasheet plots from bench run folders: DCO tuning curves and the loop's lock transient."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco_post  # noqa: E402
import matplotlib  # noqa: E402

from taimen import loop_bench  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = ROOT / "doc" / "img"


def tuning(runs, vdd_of):
    """The bands that the dco bench measures at fine 0 and 31, one pair of curves a run."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for label, folder in runs:
        _, table = dco_post.measure(Path(folder), vdd_of[label])
        bands = np.array(sorted(table))
        low = np.array([table[band][0] for band in bands]) / 1e9
        high = np.array([table[band][1] for band in bands]) / 1e9
        line, = axis.plot(bands, low, lw=1, marker=".", label=f"{label}, fine 0")
        axis.plot(bands, high, lw=1, ls="--", marker=".", color=line.get_color(), label=f"{label}, fine 31")
    axis.axhspan(0.8, 1.2, color="0.9", zorder=0)
    axis.set_xlabel("band (coarse code)")
    axis.set_ylabel("DCO frequency (GHz)")
    axis.set_title("DCO tuning, schematic, dco bench")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "dco_tuning.png")


def lock(folder, corner):
    """TDC error and fine code of both transistor runs, from the logic's traces.

    Cycles count from the first closed sample; before it the logic holds the
    preset while it computes its gains and restarts the divider, and fb,
    just restarted, reads early.
    """
    folder = Path(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=110, sharex=True)
    for name, label in (("phase", "100 ps phase step"), ("frequency", "0.1% frequency step")):
        trace = loop_bench.read_trace(folder / f"{name}_trace.txt")
        tracking = np.flatnonzero(trace.state == loop_bench.TRACK_STATE)
        if tracking.size == 0:
            raise SystemExit(f"{name}: the logic never reached track")
        cycles = np.arange(trace.time.size) - (tracking[0] - 1)
        shown = cycles >= -5
        top.step(cycles[shown], trace.error[shown], where="post", lw=1, label=label)
        bottom.step(cycles[shown], trace.code[shown], where="post", lw=1, label=label)
    top.set_ylabel("TDC error e (steps)")
    top.set_title(f"Closed loop on transistors, {corner}, N = 12 (loop bench, schematic)")
    top.set_ylim(-9, 9)
    top.grid(alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_xlabel("reference cycle from the first closed sample")
    bottom.set_ylabel("fine code after the edge")
    bottom.grid(alpha=0.3)
    for axis in (top, bottom):
        axis.axvline(0, color="0.5", ls=":")
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dco", nargs="+", metavar="LABEL=FOLDER:VDD",
                        help="dco bench run folders, for example tt=build/...:1.8")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--loop-corner", default="tt")
    args = parser.parse_args()
    OUT.mkdir(exist_ok=True)
    if args.dco:
        runs, vdd_of = [], {}
        for item in args.dco:
            label, _, rest = item.partition("=")
            folder, _, vdd = rest.rpartition(":")
            runs.append((label, folder))
            vdd_of[label] = float(vdd)
        tuning(runs, vdd_of)
    if args.loop:
        lock(args.loop, args.loop_corner)


if __name__ == "__main__":
    main()
