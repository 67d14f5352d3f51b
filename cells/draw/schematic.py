import argparse
import sys
from pathlib import Path

NFET = "nfet_01v8"
NFET_LVT = "nfet_01v8_lvt"
PFET = "pfet_01v8"
PFET_LVT = "pfet_01v8_lvt"
PFET_HVT = "pfet_01v8_hvt"
MOS_MODELS = (NFET, NFET_LVT, PFET, PFET_LVT, PFET_HVT)

CELL_FOLDER = Path(__file__).resolve().parents[1]
HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# pin points from the instance origin, unrotated
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

# placement
ROW_WIDTH = 3400
ROW_PITCH = 180
ROOM = 160                       # least space right of a device
CHAR = 9                         # label width per character
NOTE_CHAR = 6


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


class Schematic:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.groups = []
        self.names = set()

    def group(self, heading, *notes):
        self.groups.append((heading, notes, []))

    def _place(self, name, symbol, attributes, kind, nets, note):
        if name in self.names:
            raise ValueError(f"{self.name}: {name} is placed twice")
        if not self.groups:
            raise ValueError(f"{self.name}: {name} comes before any group")
        self.names.add(name)
        pins = [(PINS[kind][pin], net) for pin, net in nets.items()]
        self.groups[-1][2].append((symbol, f"name={name} {attributes}", pins, note))

    # DEVICES

    def mos(self, name, model, d, g, s, w, l=0.15, mult=1, b=None, note=None):
        if model not in MOS_MODELS:
            raise ValueError(f"{self.name}: {name} has unknown model {model}")
        if model == NFET_LVT and (w < 0.42 or l < 0.15):
            raise ValueError(f"{self.name}: {name} is below the lvt NMOS minimum")
        if model == PFET_LVT and l < 0.35:
            raise ValueError(f"{self.name}: {name} is below the lvt PMOS minimum length")
        kind = model[:4]
        if b is None:
            b = "vss" if kind == "nfet" else "vdd"
        area = number(0.29 * w)
        perimeter = number(2 * (w + 0.29))
        attributes = (f"W={number(w)} L={number(l)} nf=1 mult={mult} ad={area} as={area} pd={perimeter} "
                      f"ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        nets = {"D": d, "G": g, "S": s, "B": b}
        self._place(name, f"sky130_fd_pr/{model}.sym", attributes, kind, nets, note)

    def res(self, name, model, p, m, b, l, mult=1, note=None):
        attributes = f"L={number(l)} model={model} spiceprefix=X mult={mult}"
        self._place(name, f"sky130_fd_pr/{model}.sym", attributes, "res", {"P": p, "M": m, "B": b}, note)

    def mim(self, name, top, bottom, w, l, note=None):
        attributes = f"model=cap_mim_m3_1 W={number(w)} L={number(l)} MF=1 spiceprefix=X"
        self._place(name, "sky130_fd_pr/cap_mim_m3_1.sym", attributes, "mim", {"c0": top, "c1": bottom}, note)

    def wire_load(self, net, value, note=None):
        self._place(f"Cw_{net}", "devices/capa.sym", f"m=1 value={value}", "capa", {"p": net, "m": "vss"}, note)

    # OUTPUT

    def text(self):
        lines = list(HEAD)
        lines.append(f"T {{Written by cells/draw/{self.name}.py. Edit the script, not this schematic.}} "
                     "-400 -160 0 0 0.3 0.3 {}")
        for index, (direction, net) in enumerate(self.ports):
            lines.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} -400 {40 * index} 0 0 "
                         f"{{name=p{index + 1} lab={net}}}")

        labels = 0
        y = 0
        for heading, notes, parts in self.groups:
            lines.append(f"T {{{heading}}} 0 {y} 0 0 0.3 0.3 {{}}")
            y += 40
            for note in notes:
                lines.append(f"T {{{note}}} 0 {y} 0 0 0.2 0.2 {{}}")
                y += 30
            y += 50
            cursor = 0
            for symbol, attributes, pins, note in parts:
                left = CHAR * max((len(net) for (dx, _), net in pins if dx < 0), default=0) + 40
                right = max(ROOM, CHAR * max(len(net) for (dx, _), net in pins if dx >= 0) + 40,
                            NOTE_CHAR * len(note or ""))
                if cursor > 0 and cursor + left + right > ROW_WIDTH:
                    cursor = 0
                    y += ROW_PITCH
                x = cursor + left
                cursor = x + right
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
                for (dx, dy), net in pins:
                    labels += 1
                    flip = 1 if dx >= 0 else 0
                    lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                                 f"{{name=l{labels} sig_type=std_logic lab={net}}}")
                if note:
                    lines.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
            y += ROW_PITCH
        return "\n".join(lines) + "\n"

    def write(self, folder):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(self.text())
        return path


# GATES

def inverter(sheet, name, a, y, wn=0.42, wp=0.84, nmodel=NFET_LVT, pmodel=PFET, l=0.15):
    sheet.mos(f"MN{name}", nmodel, y, a, "vss", wn, l=l)
    sheet.mos(f"MP{name}", pmodel, y, a, "vdd", wp, l=l)


def _dual(network):
    if isinstance(network, str):
        return network
    kind, *items = network
    return ("p" if kind == "s" else "s", *[_dual(item) for item in items])


def _network(sheet, prefix, model, network, top, bottom, width, count):
    if isinstance(network, str):
        count["device"] += 1
        sheet.mos(f"{prefix}{count['device']}", model, top, network, bottom, width)
        return
    kind, *items = network
    if kind == "p":
        for item in items:
            _network(sheet, prefix, model, item, top, bottom, width, count)
        return
    nodes = [top]
    for _ in items[1:]:
        count["node"] += 1
        nodes.append(f"{prefix[1:].lower()}_x{count['node']}")
    nodes.append(bottom)
    for index, item in enumerate(items):
        _network(sheet, prefix, model, item, nodes[index], nodes[index + 1], width, count)


def gate(sheet, name, out, pulldown, wn, wp, nmodel=NFET_LVT, pmodel=PFET, clock=None, wclock=None):
    """Static inverting gate. pulldown nests ("s", ...) for series and ("p", ...) for parallel."""
    count = {"device": 0, "node": 0}
    _network(sheet, f"MN{name}", nmodel, pulldown, out, "vss", wn, count)
    top = out
    if clock is not None:
        # The clock device sits next to the output to keep the pull-up's inner nodes from sharing charge onto it.
        top = f"{name.lower()}_head"
        sheet.mos(f"MP{name}_clock", pmodel, out, clock, top, wclock or wp)
    count["device"] = 0
    _network(sheet, f"MP{name}", pmodel, _dual(pulldown), top, "vdd", wp, count)


def tspc(sheet, name, clock, pulldown, n3, wn1, wp1, w2=(0.84, 0.84), w3=(0.84, 1.0),
         nmodel=NFET_LVT, pmodel=PFET, keep2=None):
    """Rising-edge TSPC flop whose first stage is an inverting gate. n3 takes that gate's value."""
    low = name.lower()
    n1, n2 = f"{low}_n1", f"{low}_n2"
    gate(sheet, f"{name}S1", n1, pulldown, wn1, wp1, nmodel, pmodel, clock=clock, wclock=wp1)
    sheet.mos(f"MP{name}S2", pmodel, n2, clock, "vdd", w2[1])
    sheet.mos(f"MN{name}S2a", nmodel, n2, n1, f"{low}_s2", w2[0])
    sheet.mos(f"MN{name}S2b", nmodel, f"{low}_s2", clock, "vss", w2[0])
    sheet.mos(f"MP{name}S3", pmodel, n3, n2, "vdd", w3[1])
    sheet.mos(f"MN{name}S3a", nmodel, n3, n2, f"{low}_s3", w3[0])
    sheet.mos(f"MN{name}S3b", nmodel, f"{low}_s3", clock, "vss", w3[0])
    if keep2:
        sheet.mos(f"MP{name}K2", pmodel, n2, n3, "vdd", 0.42, l=keep2)


# COMMAND LINE

def main(build, argv=None):
    parser = argparse.ArgumentParser(description="Write the cell's xschem schematic.")
    parser.add_argument("--out", type=Path, default=CELL_FOLDER, help="folder for the .sch (default cells/)")
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        print(f"no folder {args.out}", file=sys.stderr)
        return 1
    build().write(args.out)
    return 0
