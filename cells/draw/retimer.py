import sys

from schematic import NFET_LVT, PFET, Schematic, main

GATE_W = 0.42
BUS = "[2:0]"                     # one slice for each of the three flops


def inverter(sheet, name, a, y, wn, wp, bus=""):
    sheet.mos(f"M{name}N{bus}", NFET_LVT, y, a, "vss", wn)
    sheet.mos(f"M{name}P{bus}", PFET, y, a, "vdd", wp)


def pass_gate(sheet, name, a, y, on_high, on_low, bus=""):
    sheet.mos(f"M{name}N{bus}", NFET_LVT, a, on_high, y, GATE_W)
    sheet.mos(f"M{name}P{bus}", PFET, a, on_low, y, GATE_W)


def build():
    sheet = Schematic("retimer", [("inout", "vdd"), ("inout", "vss"), ("in", "ref"), ("in", "clk"), ("out", "ckr")])

    # INPUTS
    sheet.group("Clock buffer, one small gate on clk")
    inverter(sheet, "CLKA", "clk", "clk_b", 0.42, 0.84)
    inverter(sheet, "CLKB", "clk_b", "clk_i", 0.6, 1.2)
    sheet.wire_load("clk_b", "3f")
    sheet.wire_load("clk_i", "3f")

    sheet.group("ref buffer")
    inverter(sheet, "REFA", "ref", "ref_b", 0.42, 0.84)
    inverter(sheet, "REFB", "ref_b", "ref_i", 0.42, 0.84)

    # THREE FLOPS
    # The first flop samples on the falling edge. In lock a rising clk edge sits near
    # the ref edge, so this keeps the first sample half a period clear of it.
    data = "stage[1],stage[0],ref_i"
    rise_open, fall_open = "clk_b,clk_b,clk_i", "clk_i,clk_i,clk_b"
    sheet.group("Masters, the first one sampling on the falling edge")
    pass_gate(sheet, "MASTER", data, "master[2:0]", rise_open, fall_open, bus=BUS)
    inverter(sheet, "MASTERINV", "master[2:0]", "master_b[2:0]", 0.42, 0.84, bus=BUS)

    sheet.group("Master keepers")
    inverter(sheet, "MASTERFB", "master_b[2:0]", "master_k[2:0]", 0.42, 0.42, bus=BUS)
    pass_gate(sheet, "MASTERHOLD", "master_k[2:0]", "master[2:0]", fall_open, rise_open, bus=BUS)

    sheet.group("Slaves")
    pass_gate(sheet, "SLAVE", "master_b[2:0]", "slave[2:0]", fall_open, rise_open, bus=BUS)
    inverter(sheet, "SLAVEINV", "slave[2:0]", "stage[2:0]", 0.42, 0.84, bus=BUS)

    sheet.group("Slave keepers")
    inverter(sheet, "SLAVEFB", "stage[2:0]", "slave_k[2:0]", 0.42, 0.84, bus=BUS)
    pass_gate(sheet, "SLAVEHOLD", "slave_k[2:0]", "slave[2:0]", rise_open, fall_open, bus=BUS)

    # OUTPUT
    sheet.group("ckr driver for about 20 fF of clock tree")
    inverter(sheet, "OUT", "slave[2]", "ckr", 1.0, 2.0)
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
