import sys

from schematic import NFET, NFET_LVT, PFET, PFET_LVT, Schematic, main

UNIT_W = 0.42
UNIT_L = 4
CODE_LOAD = "4f"
RING_LOAD = "3f"


def build():
    sheet = Schematic("dco_core", [("inout", "vdd"), ("inout", "vss"), ("inout", "iref"), ("in", "en"),
                                   ("in", "coarse[5:0]"), ("in", "fine_th[30:0]"), ("out", "clk")])

    sheet.group("ENABLE")
    sheet.mos("MENP", PFET, "enb", "en", "vdd", 0.84, note="en inverter")
    sheet.mos("MENN", NFET, "enb", "en", "vss", 0.42)

    sheet.group("REFERENCE MIRROR")
    sheet.mos("MREF", PFET_LVT, "iref", "iref", "vdd", 4, 1, mult=2, note="Takes iref from beta_bias")
    sheet.mos("MCOPY", PFET_LVT, "nbias", "iref", "vdd", 4, 1, mult=2, note="1:1 copy")
    sheet.mos("MNB", NFET, "nbias", "nbias", "vss", UNIT_W, UNIT_L, mult=176, note="176 units at iref/176 each")
    sheet.wire_load("nbias", "20f")
    sheet.mos("MBANKEN", NFET, "bgnd", "en", "vss", 10, note="Bank tail, open when en is low")

    sheet.group("CURRENT BANK",
                "Every unit is 0.42/4, long and narrow for matching at 0.11 uA with a small drain.",
                "Each cell steers its unit into vbp or into vdd and keeps it on, to avoid kicking nbias.",
                "The two switches of a pair take opposite gate edges, and their coupling into the cell node cancels.")
    sheet.mos("MBASE", NFET, "vbp", "nbias", "bgnd", 21, UNIT_L, note="Base of 50 units sets band 0")

    sheet.group("COARSE BITS")
    for bit in range(6):
        code, inverse, cell = f"coarse[{bit}]", f"coarseb{bit}", f"dc{bit}"
        sheet.mos(f"MC{bit}", NFET, cell, "nbias", "bgnd", UNIT_W, UNIT_L, mult=16 << bit,
                  note=f"{16 << bit} units")
        sheet.mos(f"MCON{bit}", NFET, "vbp", code, cell, 0.42, mult=1 << bit,
                  note=None if bit else "bit switch")
        sheet.mos(f"MCOFF{bit}", NFET, "vdd", inverse, cell, 0.42, mult=1 << bit)
        sheet.mos(f"MCIP{bit}", PFET, inverse, code, "vdd", 0.42)
        sheet.mos(f"MCIN{bit}", NFET, inverse, code, "vss", 0.42)

    sheet.group("FINE CELLS")
    sheet.mos("MF[30:0]", NFET, "df[30:0]", "nbias", "bgnd", UNIT_W, UNIT_L, note="Fine cells, one unit each")
    sheet.mos("MFON[30:0]", NFET, "vbp", "fine_th[30:0]", "df[30:0]", 0.42)
    sheet.mos("MFOFF[30:0]", NFET, "vdd", "fineb[30:0]", "df[30:0]", 0.42)
    sheet.mos("MFIP[30:0]", PFET, "fineb[30:0]", "fine_th[30:0]", "vdd", 0.42)
    sheet.mos("MFIN[30:0]", NFET, "fineb[30:0]", "fine_th[30:0]", "vss", 0.42)
    sheet.wire_load("coarse[5:0]", CODE_LOAD)
    sheet.wire_load("fine_th[30:0]", CODE_LOAD)

    sheet.group("RING SUPPLY")
    sheet.mos("MBP", PFET_LVT, "vbp", "vbp", "vdd", 4, 0.35, mult=4, note="Diode of the ring supply")
    sheet.mos("MBPOFF", PFET, "vbp", "en", "vdd", 0.42)
    sheet.mos("MH", PFET_LVT, "vring", "vbp", "vdd", 4, 0.35, mult=5,
              note="5:4 header feeds the ring 1.25 times the bank")
    sheet.wire_load("vbp", "20f")
    sheet.wire_load("vring", "5f")

    sheet.group("RING")
    nodes = ["n3", "n1", "n2", "n3"]
    for stage in range(1, 4):
        first = stage == 1
        vin, vout, tap = nodes[stage - 1], nodes[stage], f"tap{stage}"
        sheet.mos(f"MP{stage}", PFET_LVT, vout, vin, "vring", 2, 0.35, b="vring",
                  note="lvt at its least length, so band 0 runs near 0.8 V" if first else None)
        sheet.mos(f"MN{stage}", NFET_LVT, vout, vin, "vss", 1,
                  note="L = 0.15, because at 0.3 band 63 needs more than the header leaves" if first else None)
        sheet.mos(f"MTP{stage}", PFET_LVT, tap, vout, "vring", 1, 0.35, b="vring",
                  note="Equal taps keep the stages alike, tap3 drives the buffer" if first else None)
        sheet.mos(f"MTN{stage}", NFET_LVT, tap, vout, "vss", 0.5)
        sheet.wire_load(vout, RING_LOAD)
    sheet.mos("MSTOP1", NFET, "n1", "enb", "vss", 0.42, note="Park the ring when en is low")
    sheet.mos("MSTOP2", NFET, "vring", "enb", "vss", 0.42)

    sheet.group("CLOCK BUFFER")
    sheet.mim("CC", "tap3", "ac", 5, 5, note="AC coupling, the ring swings only 0 to vring")
    sheet.res("RF", "res_xhigh_po_0p35", "ac", "b1", "vss", 35, note="200 kOhm self-bias, corner near 15 MHz")
    sheet.mos("MB1EN", PFET, "b1s", "enb", "vdd", 2, note="No bias current when en is low")
    sheet.mos("MB1P", PFET, "b1", "ac", "b1s", 1, note="Held at its trip point")
    sheet.mos("MB1N", NFET_LVT, "b1", "ac", "vss", 0.5)
    sheet.mos("MB2PA", PFET, "b2", "b1", "vdd", 2, note="NAND holds clk low when en is low")
    sheet.mos("MB2PB", PFET, "b2", "en", "vdd", 2)
    sheet.mos("MB2NA", NFET_LVT, "b2", "b1", "nx", 2)
    sheet.mos("MB2NB", NFET_LVT, "nx", "en", "vss", 2)
    sheet.mos("MB3P", PFET, "clk", "b2", "vdd", 4, note="Drives about 30 fF of fanout")
    sheet.mos("MB3N", NFET_LVT, "clk", "b2", "vss", 2)
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
