import sys

from schematic import NFET, PFET, PFET_LVT, Schematic, main


def build():
    sheet = Schematic("beta_bias", [("inout", "vdd"), ("inout", "vss"), ("in", "pd"), ("inout", "iref")])

    sheet.group("POWER DOWN")
    sheet.mos("MPDP", PFET, "pdb", "pd", "vdd", 0.84)
    sheet.mos("MPDN", NFET, "pdb", "pd", "vss", 0.42)
    sheet.mos("MOFFN", NFET, "nb", "pd", "vss", 0.42, note="Holds the core off")
    sheet.mos("MOFFP", PFET, "pb", "pdb", "vdd", 0.42)

    sheet.group("BETA MULTIPLIER")
    sheet.mos("M3", PFET_LVT, "nb", "pb", "vdd", 4, 2, note="PMOS mirror, long L against supply pull")
    sheet.mos("M4", PFET_LVT, "pb", "pb", "vdd", 4, 2)
    sheet.mos("M1", NFET, "nb", "nb", "vss", 4, 2)
    sheet.mos("M2", NFET, "pb", "nb", "ns", 4, 2, mult=4, note="K = 4")
    sheet.res("R1", "res_high_po_0p35", "ns", "vss", "vss", 7.7, note="Sets the current, about 7 kOhm")

    sheet.group("OUTPUT")
    sheet.mos("MOUT", NFET, "iref", "nb", "vss", 4, 2, mult=2, note="Sinks twice the branch current from iref")

    sheet.group("START-UP")
    sheet.mos("MSU1", PFET, "su", "pd", "vdd", 0.42, 20, note="Weak pull-up, under 1 uA")
    sheet.mos("MSU2", NFET, "su", "nb", "vss", 2, 0.5, note="Releases the kick once nb is up")
    sheet.mos("MSU3", NFET, "pb", "su", "nb", 0.42, 1, note="Kick from pb into nb")
    sheet.mos("MSU4", NFET, "su", "pd", "vss", 0.42)
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
