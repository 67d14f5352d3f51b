import sys

from schematic import NFET, NFET_LVT, PFET, Schematic, gate, inverter, main, tspc

TOGGLE = dict(wn1=0.84, wp1=1.26, w2=(0.84, 0.84), w3=(0.84, 1.26))
SYNC = dict(wn1=0.42, wp1=0.84, w2=(0.42, 0.64), w3=(0.42, 0.84))


def pass_gate(sheet, name, a, b, on, off, nmodel, wn=0.42, wp=0.64):
    sheet.mos(f"MN{name}", nmodel, b, on, a, wn)
    sheet.mos(f"MP{name}", PFET, b, off, a, wp)


def static_toggle(sheet, bit, clock, clock_b, nmodel):
    """Master-slave toggle flop on the rising edge of clock, cleared to zero."""
    q, qb = f"q[{bit}]", f"qb{bit}"
    master, master_b, master_f, slave = f"m{bit}", f"mb{bit}", f"mf{bit}", f"s{bit}"
    pass_gate(sheet, f"T{bit}A", qb, master, clock_b, clock, nmodel)
    gate(sheet, f"T{bit}M", master_b, ("s", master, "clr_b"), 0.42, 0.42, nmodel=nmodel)
    inverter(sheet, f"T{bit}F", master_b, master_f, 0.42, 0.42, nmodel=nmodel)
    pass_gate(sheet, f"T{bit}B", master_f, master, clock, clock_b, nmodel)
    pass_gate(sheet, f"T{bit}C", master_b, slave, clock, clock_b, nmodel)
    gate(sheet, f"T{bit}S", q, ("p", slave, "clr_i"), 0.42, 0.84, nmodel=nmodel)
    inverter(sheet, f"T{bit}Q", q, qb, 0.42, 0.84, nmodel=nmodel)
    pass_gate(sheet, f"T{bit}D", qb, slave, clock_b, clock, nmodel)
    return q, qb


def build():
    sheet = Schematic("edge_counter", [("inout", "vdd"), ("inout", "vss"), ("in", "clk"), ("in", "en"),
                                       ("in", "clr"), ("out", "q[9:0]")])

    sheet.group("Enable sync and gate, minimum size except the gclk driver")
    inverter(sheet, "ENI", "en", "en_b")
    tspc(sheet, "SY", "clk", "en_b", "en_s", **SYNC)
    inverter(sheet, "SYI", "en_s", "en_sb")
    inverter(sheet, "CKI", "clk", "clk_b", 0.64, 1.26)
    sheet.mos("MNLA", NFET_LVT, "latch", "clk_b", "en_sb", 0.42)
    sheet.mos("MPLA", PFET, "latch", "clk", "en_sb", 0.64)
    inverter(sheet, "LF1", "latch", "en_l")
    inverter(sheet, "LF2", "en_l", "latch_fb", 0.42, 0.42)
    sheet.mos("MNLB", NFET_LVT, "latch_fb", "clk", "latch", 0.42)
    sheet.mos("MPLB", PFET, "latch_fb", "clk_b", "latch", 0.42)
    gate(sheet, "GA", "gclk_b", ("s", "clk", "en_l"), 1.0, 1.0)
    inverter(sheet, "GB", "gclk_b", "gclk", 1.0, 2.0)
    sheet.wire_load("gclk", "1f")

    sheet.group("Clear drivers for ten bits")
    inverter(sheet, "CL1", "clr", "clr_b", 0.64, 1.26, nmodel=NFET)
    inverter(sheet, "CL2", "clr_b", "clr_i", 0.64, 1.26, nmodel=NFET)
    sheet.wire_load("clr_b", "4f")
    sheet.wire_load("clr_i", "4f")

    sheet.group("Bit 0 in TSPC sized for 3 GHz, L = 1 keeper holds it while gclk is low")
    tspc(sheet, "B0", "gclk", "qb0", "b0", **TOGGLE)
    sheet.mos("MPB0R", PFET, "b0", "clr_b", "vdd", 0.84)
    inverter(sheet, "B0I", "b0", "q[0]", 0.64, 1.26)
    inverter(sheet, "B0K", "q[0]", "b0", 0.42, 0.42, l=1.0)
    inverter(sheet, "B0Q", "q[0]", "qb0", 0.64, 1.26)

    clock, clock_b = "qb0", "q[0]"
    for bit in range(1, 10):
        sheet.group(f"Bit {bit}, static, minimum size")
        q, qb = static_toggle(sheet, bit, clock, clock_b, NFET_LVT if bit < 3 else NFET)
        clock, clock_b = qb, q
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
