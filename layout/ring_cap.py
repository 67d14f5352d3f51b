"""Capacitance that the drawn ring adds to its nodes, from Magic's ext2spice output."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NODES = ("n1", "n2", "n3")
DRAWN = ("MP1", "MP2", "MP3", "MN1", "MN2", "MN3",
         "MTP1", "MTP2", "MTP3", "MTN1", "MTN2", "MTN3", "MH", "MBP")
SWING = 1.0  # V

# Junction capacitance at tt from the kit's BSIM4 cards of the lvt devices:
# (zero-bias capacitance, grading, built-in voltage) for the bottom in F/m2
# and for the isolation edge in F/m. The gate edge is the same drawn or not.
# The cards set perMod 1, so the isolation edge of a terminal is its perimeter
# less its width, and never below zero. Magic gives all of a node's diffusion
# to one finger, so the others read 0 and the first keeps the gate edges of
# them all; the clamp is applied finger by finger, as the simulator does.
JUNCTION = {
    "sky130_fd_pr__nfet_01v8_lvt": {"area": (1.210e-3, 0.42197, 0.7477), "edge": (3.230e-11, 0.001, 0.1)},
    "sky130_fd_pr__pfet_01v8_lvt": {"area": (7.711e-4, 0.3362, 0.6587), "edge": (9.195e-11, 0.2659, 0.7418)},
}

SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def statements(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(tokens):
    models = [i for i, token in enumerate(tokens) if "sky130_fd_pr__" in token]
    if not models:
        raise NetlistError("no kit model in: " + " ".join(tokens))
    index = models[0]
    params = {}
    for token in tokens[index + 1:]:
        key, _, text = token.partition("=")
        if not text:
            raise NetlistError(f"parameter without value: {token}")
        params[key.lower()] = value(text)
    return {"name": tokens[0][1:], "nodes": [node.lower() for node in tokens[1:index]],
            "model": tokens[index], "params": params}


def read_extracted(path):
    """Transistors and parasitic capacitors of a flat ext2spice netlist."""
    devices, capacitors = [], []
    for line in statements(Path(path).read_text()):
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind == "X":
            devices.append(device(tokens))
        elif kind == "C" and len(tokens) >= 4:
            capacitors.append((tokens[1].lower(), tokens[2].lower(), value(tokens[3])))
        elif tokens[0].lower() in (".end", ".ends") or tokens[0].lower().startswith(".subckt"):
            continue
        else:
            raise NetlistError(f"unparsed line in {path}: {line}")
    if not devices or not capacitors:
        raise NetlistError(f"{path} holds no transistor or no capacitor")
    return devices, capacitors


def read_schematic(path, cell="dco_core"):
    """The drawn devices and the estimated wire loads of the cell's schematic netlist."""
    lines = statements(Path(path).read_text())
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise NetlistError(f"{path} has no single subcircuit {cell}")
    devices, wire = [], {}
    for line in lines[starts[0] + 1:]:
        tokens = line.split()
        if tokens[0].lower() == ".ends":
            break
        if tokens[0].upper().startswith("X") and tokens[0][1:] in DRAWN:
            devices.append(device(tokens))
        elif tokens[0].lower().startswith("cw_"):
            wire[tokens[1].lower()] = value(tokens[3])
    else:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    missing = sorted(set(DRAWN) - {d["name"] for d in devices})
    if missing:
        raise NetlistError(f"{path} lacks " + ", ".join(missing))
    return devices, wire


def multiplier(params):
    return params.get("m", params.get("mult", 1.0))


def terminals(devices, node):
    """Gate width and junction area and perimeter on a node, by model and length."""
    gates, junctions = defaultdict(float), defaultdict(lambda: [0.0, 0.0, 0.0])
    for d in devices:
        if len(d["nodes"]) != 4:
            raise NetlistError(f"{d['name']} has {len(d['nodes'])} terminals, not 4")
        drain, gate, source, _ = d["nodes"]
        p, m = d["params"], multiplier(d["params"])
        key = (d["model"], round(p["l"], 3))
        if gate == node:
            gates[key] += p["w"] * m
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == node:
                junctions[d["model"]][0] += p[area] * m
                junctions[d["model"]][1] += p[perimeter] * m
                junctions[d["model"]][2] += max(p[perimeter] - p["w"], 0.0) * m
                gates[key + ("diffusion",)] += p["w"] * m
    return gates, junctions


def mean_capacitance(zero_bias, grading, built_in, swing=SWING):
    """Charge over a reverse-bias swing from 0 divided by the swing."""
    if grading == 1:
        raise ValueError("grading of 1")
    return zero_bias * built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)


def junction_capacitance(model, area, edge, swing=SWING):
    if model not in JUNCTION:
        raise NetlistError(f"no junction parameters for {model}")
    card = JUNCTION[model]
    return area * 1e-12 * mean_capacitance(*card["area"], swing) + edge * 1e-6 * mean_capacitance(*card["edge"], swing)


def node_report(node, extracted, schematic, wire_estimate, swing=SWING):
    devices, capacitors = extracted
    couplings = defaultdict(float)
    for a, b, c in capacitors:
        if a == b:
            continue
        if a == node:
            couplings[b] += c
        elif b == node:
            couplings[a] += c
    if not couplings:
        raise NetlistError(f"no parasitic capacitor on {node}")

    drawn_terminals, drawn_junctions = terminals(devices, node)
    schematic_terminals, schematic_junctions = terminals(schematic, node)
    if {k: round(v, 3) for k, v in drawn_terminals.items()} != {k: round(v, 3) for k, v in schematic_terminals.items()}:
        raise NetlistError(f"{node} connects other devices in the layout than in the schematic:\n"
                           f"  layout    {dict(drawn_terminals)}\n  schematic {dict(schematic_terminals)}")
    if node not in wire_estimate:
        raise NetlistError(f"the schematic has no estimated wire load on {node}")

    own_tap = "tap" + node[1:]
    weights = {net: 2 if net in NODES or net == own_tap else 1 for net in couplings}
    junction = {}
    for model in sorted(set(drawn_junctions) | set(schematic_junctions)):
        drawn = drawn_junctions.get(model, [0.0, 0.0, 0.0])
        intended = schematic_junctions.get(model, [0.0, 0.0, 0.0])
        delta = junction_capacitance(model, drawn[0] - intended[0], drawn[2] - intended[2], swing)
        junction[model] = (drawn, intended, delta)
    wiring = sum(couplings.values())
    weighted = sum(weights[net] * c for net, c in couplings.items())
    junction_delta = sum(entry[2] for entry in junction.values())
    added = weighted + junction_delta - wire_estimate[node]
    return {"node": node, "couplings": dict(couplings), "weights": weights, "wiring": wiring,
            "weighted": weighted, "junction": junction, "junction_delta": junction_delta,
            "estimate": wire_estimate[node], "added": added}


def report(extracted_path, schematic_path, swing=SWING):
    extracted = read_extracted(extracted_path)
    schematic, wire = read_schematic(schematic_path)
    return extracted, [node_report(node, extracted, schematic, wire, swing) for node in NODES]


def sizes(devices):
    """Drawn fingers counted by model, width and length."""
    count = defaultdict(int)
    for d in devices:
        count[(d["model"].replace("sky130_fd_pr__", ""), d["params"]["w"], d["params"]["l"])] += int(multiplier(d["params"]))
    return ", ".join(f"{model} {w:g}/{l:g} x{n}" for (model, w, l), n in sorted(count.items()))


def fF(c):
    return f"{c * 1e15:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat ext2spice netlist with parasitic capacitors")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("--swing", type=float, default=SWING, help="node swing in V for the junctions")
    args = parser.parse_args(argv)
    try:
        (devices, _), rows = report(args.extracted, args.schematic, args.swing)
    except (OSError, NetlistError, KeyError, ValueError) as error:
        print(f"ring-cap: {error}", file=sys.stderr)
        return 1

    print(f"Ring nodes of {args.extracted} against {args.schematic}")
    print(f"Drawn fingers: {sizes(devices)}")
    print(f"Couplings marked x2 swing against the node and count twice. Junctions at their mean over 0 to {args.swing:g} V.")
    for row in rows:
        parts = [f"{net} {fF(c)}{' x2' if row['weights'][net] == 2 else ''}"
                 for net, c in sorted(row["couplings"].items(), key=lambda item: -item[1])]
        print(f"{row['node']} to " + ", ".join(parts) + " fF")
    print()
    print("node  model                        area um2 drawn  schematic  perimeter um drawn  schematic"
          "  isolation edge um drawn  schematic  change fF")
    for row in rows:
        for model, (drawn, intended, delta) in row["junction"].items():
            print(f"{row['node']:4}  {model:27}  {drawn[0]:14.3f}  {intended[0]:9.3f}  {drawn[1]:18.2f}  {intended[1]:9.2f}"
                  f"  {drawn[2]:23.2f}  {intended[2]:9.2f}  {fF(delta):>9}")
    print()
    print("node  wiring fF  weighted fF  junction fF  schematic wire fF  added fF")
    for row in rows:
        print(f"{row['node']:4}  {fF(row['wiring']):>9}  {fF(row['weighted']):>11}  {fF(row['junction_delta']):>11}"
              f"  {fF(row['estimate']):>17}  {fF(row['added']):>8}")
    largest = max(rows, key=lambda row: row["added"])
    print(f"largest added: {largest['node']} = {fF(largest['added'])} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
