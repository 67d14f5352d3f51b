import sys

from schematic import NFET, Schematic, inverter, main, tspc

FLOP = dict(wn1=0.42, wp1=0.84, w2=(0.42, 0.64), w3=(0.42, 0.84), nmodel=NFET)


def build():
    sheet = Schematic("watchdog_divider", [("inout", "vdd"), ("inout", "vss"), ("in", "fb"), ("out", "wdclk")])

    sheet.group("fb buffer, one small load on fb")
    inverter(sheet, "CK1", "fb", "fb_b", 0.42, 0.84, nmodel=NFET)
    inverter(sheet, "CK2", "fb_b", "ck", 0.84, 1.68, nmodel=NFET)

    sheet.group("Two-bit counter on fb at minimum size, L = 1 keepers hold between fb pulses")
    tspc(sheet, "B0", "ck", "b0_d", "b0", **FLOP)
    inverter(sheet, "B0I", "b0", "b0_b", nmodel=NFET)
    inverter(sheet, "B0D", "b0_b", "b0_d", nmodel=NFET)
    inverter(sheet, "B0K", "b0_b", "b0", 0.42, 0.42, nmodel=NFET, l=1.0)
    tspc(sheet, "B1", "ck", ("p", ("s", "b0_d", "b1_d"), ("s", "b0_b", "b1_b")), "b1", **FLOP)
    inverter(sheet, "B1I", "b1", "b1_b", nmodel=NFET)
    inverter(sheet, "B1D", "b1_b", "b1_d", nmodel=NFET)
    inverter(sheet, "B1K", "b1_b", "b1", 0.42, 0.42, nmodel=NFET, l=1.0)

    sheet.group("wdclk driver for one logic flop")
    inverter(sheet, "OUT", "b1_b", "wdclk", 0.64, 1.26, nmodel=NFET)
    sheet.wire_load("wdclk", "2f")
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
