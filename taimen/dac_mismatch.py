"""Monte Carlo of the fine DAC's cell steps at one corner and temperature.

Each die (one seed of the kit's mismatch models) holds beta_bias and
dco_core at band 1, fine 0, with the ring parked (en low). Each of the 31
unit cells and 3 sub-LSB cells is turned on alone and its step read as the
change of the header diode's (MBP) current, in units of the die's mean unit
step. The report gives the unit cells' spread about their die's mean, each
sub-LSB cell's mean and spread, and the carry from fine c with sub 7 to
fine c + 1 with sub 0 (unit c + 1 less the three sub-LSB cells), whose least
value and count below zero tell whether the DAC stays monotonic. The last
line is the entry of DAC_SPREADS in taimen/model_bench.py.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from taimen.spice_run import FAILURE_MARKERS, SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "taimen.limits.toml"
CELLS = ROOT / "build" / "cells"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

BAND = 1
UNITS = 31
SUBS = 3
MBP_CURRENT = "@m.xdco.xmbp.msky130_fd_pr__pfet_01v8_lvt[id]"


class MismatchError(RuntimeError):
    pass


# KIT HEADER
def corner_of(name):
    """(process, vdd, res, cap) of a corner of the specification."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner["process"], corner["vdd"], corner.get("res", "typ"), corner.get("cap", "typ")
    raise MismatchError(f"no corner {name} in {LIMITS}")


def library_section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise MismatchError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def kit_header(process, res, cap):
    """The kit's mismatch section of the process, with the corner's passive corner in place of nominal."""
    text = "\n".join(library_section(KIT_LIBRARY, f"{process}_mm"))
    if "MC_MM_SWITCH=1" not in text:
        raise MismatchError(f"section {process}_mm does not switch mismatch on")
    # The kit pairs its passive corners with typical transistors only
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


# DECK
def bus(name, high):
    return [f"{name}_{index}" for index in range(high, -1, -1)]


def cell_names():
    return [f"unit_{index}" for index in range(UNITS)] + [f"sub_{index}" for index in range(SUBS)]


def deck(header, seed, vdd, temp):
    codes = bus("coarse", 5) + bus("fine_th", UNITS - 1) + bus("fine_sub", SUBS - 1)
    lines = [
        f"* fine DAC mismatch, seed {seed}",
        header,
        # The draws are made as the netlist is read, so only the option sets them;
        # without it ngspice seeds from its process id.
        f".option seed={seed}",
        f".temp {temp:g}",
        f".include {CELLS / 'beta_bias.spice'}",
        f".include {CELLS / 'dco_core.spice'}",
        f"vvdd vdd 0 {vdd:g}",
        "vpd pd 0 0",
        # en low parks the ring, so the operating point has one solution
        "ven en 0 0",
        "xbias vdd 0 pd iref beta_bias",
        "xdco vdd 0 pd iref en " + " ".join(codes) + " clk dco_core",
    ]
    for net in codes:
        high = net.startswith("coarse_") and (BAND >> int(net.split("_")[1])) & 1
        lines.append(f"v{net} {net} 0 {vdd if high else 0:g}")
    lines += [".options rshunt=1e12", ".control", "set numdgt=12", "op", f"let reference = {MBP_CURRENT}",
              "print reference"]
    sources = [f"vfine_th_{index}" for index in range(UNITS)] + [f"vfine_sub_{index}" for index in range(SUBS)]
    for source, name in zip(sources, cell_names()):
        lines += [f"alter {source} dc={vdd:g}", "op", f"let {name} = {MBP_CURRENT}", f"print {name}",
                  f"alter {source} dc=0"]
    lines += ["op", f"let repeat = {MBP_CURRENT}", "print repeat", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def run_seed(folder, header, seed, vdd, temp):
    """Currents of MBP with no cell and with each cell on alone, and the run's CPU seconds."""
    path = folder / f"seed{seed}.sp"
    path.write_text(deck(header, seed, vdd, temp))
    log, messages = folder / f"seed{seed}.log", folder / f"seed{seed}.err"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice's notes on stderr landed inside printed numbers, so they go to a file of their own
    with open(log, "w") as output, open(messages, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    both = text + messages.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or any(
            marker in both for marker in FAILURE_MARKERS + ("simulation(s) aborted",)):
        raise MismatchError(f"ngspice failed on seed {seed}, see {log} and {messages}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    try:
        currents = [float(values[name]) for name in ["reference"] + cell_names() + ["repeat"]]
    except (KeyError, ValueError) as error:
        raise MismatchError(f"seed {seed} printed no current for {error}, see {log}") from None
    # Some points need gmin stepping at ss and -40 C, so the first point is
    # solved again last and must agree to 1e-4 of a fine unit
    if abs(currents[-1] - currents[0]) > 1e-4 * (currents[1] - currents[0]):
        raise MismatchError(f"seed {seed} found two operating points with no cell on, see {log}")
    return np.array(currents[:-1]), usage.ru_utime + usage.ru_stime


def die_steps(currents):
    """Each cell's step in units of the die's mean fine unit step."""
    steps = currents[1:] - currents[0]
    unit = np.mean(steps[:UNITS])
    if np.any(steps <= 0) or unit <= 0:
        raise MismatchError("a cell that does not raise the current")
    return steps / unit


# FIGURES
def figures(steps):
    """Figures over dies from an array of steps, one row a die."""
    units, subs = steps[:, :UNITS], steps[:, UNITS:]
    deviations = units - 1.0
    carries = units - np.sum(subs, axis=1, keepdims=True)
    least = np.unravel_index(np.argmin(carries), carries.shape)
    return {
        "unit_sigma": float(np.sqrt(np.sum(deviations ** 2) / (units.size - len(units)))),
        "sub_mean": [float(value) for value in np.mean(subs, axis=0)],
        "sub_sigma": [float(value) for value in np.std(subs, axis=0, ddof=1)],
        "carry_mean": float(np.mean(carries)),
        "carry_sigma": float(np.std(carries, ddof=1)),
        "carry_least": float(carries[least]),
        "carry_least_at": (int(least[0]), int(least[1])),
        "carries_below_zero": int(np.count_nonzero(carries < 0)),
    }


def report(name, process, vdd, temp, seeds, result, cpu):
    sub_mean, sub_sigma = result["sub_mean"], result["sub_sigma"]
    die, code = result["carry_least_at"]
    return "\n".join([
        f"corner {name} ({process}, {vdd:g} V), {temp:g} C, seeds {seeds[0]} to {seeds[-1]}",
        f"unit_sigma {result['unit_sigma']:.4g}",
        *(f"sub{index} mean {sub_mean[index]:.4g} sigma {sub_sigma[index]:.4g}" for index in range(SUBS)),
        f"carry mean {result['carry_mean']:.4g} sigma {result['carry_sigma']:.4g}",
        f"carry least {result['carry_least']:.4g} (seed {seeds[die]}, fine {code} to {code + 1}), "
        f"{result['carries_below_zero']} of {len(seeds) * UNITS} below 0",
        f"cpu_s {cpu:.1f}",
        f"DAC_SPREADS entry: (\"{process}\", {temp:.1f}): ({result['unit_sigma']:.4g}, "
        f"({', '.join(f'{value:.4g}' for value in sub_mean)}), "
        f"({', '.join(f'{value:.4g}' for value in sub_sigma)})),",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the fine DAC's cell steps at one condition")
    parser.add_argument("--corner", required=True, help="corner of signoff/taimen.limits.toml")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--seeds", type=int, default=60, help="seeds 1 to this")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    process, vdd, res, cap = corner_of(args.corner)
    for cell in ("beta_bias", "dco_core"):
        if not (CELLS / f"{cell}.spice").is_file():
            raise MismatchError(f"missing {CELLS / cell}.spice: run make build first")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = kit_header(process, res, cap)
    seeds = list(range(1, args.seeds + 1))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda seed: run_seed(folder, header, seed, vdd, args.temp), seeds))
    steps = np.array([die_steps(currents) for currents, _ in runs])
    cpu = sum(seconds for _, seconds in runs)

    rows = ["seed " + " ".join(cell_names())]
    rows += [f"{seed} " + " ".join(f"{value:.6f}" for value in row) for seed, row in zip(seeds, steps)]
    (folder / "steps.txt").write_text("\n".join(rows) + "\n")
    text = report(args.corner, process, vdd, args.temp, seeds, figures(steps), cpu)
    (folder / "figures.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MismatchError as error:
        sys.exit(f"dac_mismatch: {error}")
