import sys

from schematic import NFET, NFET_LVT, PFET, Schematic, main


def inverter(sheet, name, a, y, wn, wp, nmodel=NFET_LVT, mult=1):
    sheet.mos(f"M{name}N", nmodel, y, a, "vss", wn, mult=mult)
    sheet.mos(f"M{name}P", PFET, y, a, "vdd", wp, mult=mult)


def build():
    sheet = Schematic("output_buffer", [("inout", "vdd"), ("inout", "vss"), ("in", "in"), ("out", "out")])

    sheet.group("Input stage in standard-Vt devices, switching point near mid-supply so slow edges keep their duty")
    inverter(sheet, "IN", "in", "stage1", 0.6, 1.8, nmodel=NFET)

    sheet.group("Taper")
    inverter(sheet, "TAPER1", "stage1", "stage2", 1.2, 2.4)
    inverter(sheet, "TAPER2", "stage2", "stage3", 3.0, 6.0)
    sheet.wire_load("stage3", "2f")

    sheet.group("Output in three fingers, sized for 100 ps edges into 200 fF at ss",
                "The wide PMOS evens out rise and fall.")
    inverter(sheet, "OUT", "stage3", "out", 3.2, 9.6, mult=3)
    sheet.wire_load("out", "4f")
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
