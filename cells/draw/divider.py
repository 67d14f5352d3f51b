import sys

from schematic import PFET, Schematic, gate, inverter, main, tspc

FAST = dict(wn1=0.84, wp1=1.26, w2=(1.0, 1.0), w3=(1.26, 2.0))
MID = dict(wn1=0.42, wp1=0.84, w2=(0.42, 0.64), w3=(0.64, 1.0), keep2=1.0)
SYNC = dict(wn1=0.42, wp1=0.84, w2=(0.42, 0.64), w3=(0.42, 0.84))


def keeper(sheet, name, node, out):
    inverter(sheet, f"{name}I", node, out)
    inverter(sheet, f"{name}K", out, node, 0.42, 0.42, l=1.0)


def build():
    sheet = Schematic("divider", [("inout", "vdd"), ("inout", "vss"), ("in", "clk"), ("in", "p[2:0]"),
                                  ("in", "restart"), ("out", "fb")])

    sheet.group("Clock buffer, sized for seven flop clocks")
    inverter(sheet, "CK1", "clk", "clk_b", 0.84, 1.68)
    inverter(sheet, "CK2", "clk_b", "ck", 2.0, 4.0)
    sheet.wire_load("ck", "4f")

    sheet.group("Restart sync at minimum size, restart is a slow level")
    inverter(sheet, "RI", "restart", "restart_b")
    tspc(sheet, "S1", "ck", "restart_b", "s1", **SYNC)
    inverter(sheet, "S1I", "s1", "s1b")
    tspc(sheet, "S2", "ck", "s1b", "s2", **SYNC)
    inverter(sheet, "S2I", "s2", "s2b")
    tspc(sheet, "S3", "ck", "s2b", "s3", **SYNC)
    inverter(sheet, "S3I", "s3", "s3b")
    tspc(sheet, "S4", "ck", "s3b", "s4", **SYNC)
    inverter(sheet, "S4I", "s4", "s4b")
    gate(sheet, "RS", "rs", ("p", "s1b", "s4"), 0.42, 1.26)
    inverter(sheet, "RSI", "rs", "rsb")
    gate(sheet, "RA", "ra_b", ("s", "s3", "s4b"), 0.42, 0.84)
    inverter(sheet, "RAD", "ra_b", "ra", 0.42, 0.84)
    inverter(sheet, "RAE", "ra", "ra_n", 0.84, 1.68)
    sheet.wire_load("ra_n", "2f")

    sheet.group("Cell 0 at the DCO rate, widest stages for 3 GHz")
    tspc(sheet, "A0", "ck", ("s", "a0b", ("p", "x0", "sw0b"), "rsb"), "a0b", **FAST)
    inverter(sheet, "A0I", "a0b", "a0", 0.84, 1.68)
    tspc(sheet, "X0", "ck", ("s", "a0b", "x0b", "sw0"), "x0b", **FAST)
    inverter(sheet, "X0I", "x0b", "x0", 0.42, 0.84)
    gate(sheet, "EN0", "en0b", ("s", "p[0]", "rsb"), 0.42, 0.42)
    inverter(sheet, "EN0I", "en0b", "en0")
    gate(sheet, "SW0", "sw0b", ("s", "m1", "en0"), 0.84, 0.84)
    inverter(sheet, "SW0I", "sw0b", "sw0", 0.64, 1.26)
    sheet.wire_load("a0", "2f")

    sheet.group("Cell 1 at half rate and smaller, with L = 1 keepers for slow clock phases")
    tspc(sheet, "A1", "a0", ("s", "a1b", ("p", "x1", "sw1b")), "a1b", **MID)
    sheet.mos("MPA1R", PFET, "a1b", "ra_n", "vdd", 0.84)
    inverter(sheet, "A1I", "a1b", "a1", 0.84, 1.68)
    inverter(sheet, "A1K", "a1", "a1b", 0.42, 0.42, l=1.0)
    tspc(sheet, "X1", "a0", ("s", "a1b", "x1b", "sw1"), "x1b", **MID)
    sheet.mos("MPX1R", PFET, "x1b", "ra_n", "vdd", 0.84)
    keeper(sheet, "X1", "x1b", "x1")
    gate(sheet, "SW1", "sw1b", ("s", "p[1]", "m2"), 0.42, 0.42)
    inverter(sheet, "SW1I", "sw1b", "sw1")
    sheet.wire_load("a1", "1f")

    sheet.group("Cell 2 sized as cell 1, reset pull-ups overpower the keepers")
    tspc(sheet, "A2", "a1", ("s", "a2b", ("p", "x2", "p2b")), "a2b", **MID)
    sheet.mos("MPA2R", PFET, "a2b", "ra_n", "vdd", 0.84)
    keeper(sheet, "A2", "a2b", "a2")
    tspc(sheet, "X2", "a1", ("s", "a2b", "x2b", "p[2]"), "x2b", **MID)
    sheet.mos("MPX2R", PFET, "x2b", "ra_n", "vdd", 0.84)
    keeper(sheet, "X2", "x2b", "x2")
    inverter(sheet, "P2I", "p[2]", "p2b")

    sheet.group("Modulus chain, two clock periods of slack")
    gate(sheet, "M2", "m2b", ("s", "a2b", ("p", "x2", "p2b")), 0.64, 0.84)
    inverter(sheet, "M2I", "m2b", "m2", 0.64, 1.26)
    gate(sheet, "M1", "m1b", ("s", "m2", "a1b", ("p", "x1", "p1b")), 0.84, 0.84)
    inverter(sheet, "M1I", "m1b", "m1", 0.64, 1.26)
    inverter(sheet, "P1I", "p[1]", "p1b")
    inverter(sheet, "P0I", "p[0]", "p0b")
    sheet.wire_load("m1", "2f")

    sheet.group("Output flop as cell 0, fb inverter drives 10 fF")
    gate(sheet, "W", "w", ("p", "m1b", "rs"), 0.42, 0.84)
    tspc(sheet, "FB", "ck", ("s", "w", "a0b", ("p", "x0", "p0b")), "fb_n3", **FAST)
    inverter(sheet, "FBI", "fb_n3", "fb", 1.0, 2.0)
    sheet.wire_load("fb", "2f")
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
