import sys

from schematic import NFET_LVT, PFET, Schematic, main

LINE_N, LINE_P = 1.0, 2.4


def inverter(sheet, name, a, y, wn, wp, bus=""):
    sheet.mos(f"M{name}N{bus}", NFET_LVT, y, a, "vss", wn)
    sheet.mos(f"M{name}P{bus}", PFET, y, a, "vdd", wp)


def build():
    sheet = Schematic("tdc", [("inout", "vdd"), ("inout", "vss"), ("in", "ref"), ("in", "fb"), ("out", "q[15:0]")])

    # REFERENCE SPLIT
    sheet.group("ref input, one small gate")
    inverter(sheet, "REF", "ref", "ref_b", 0.42, 0.84)

    sheet.group("True and complement, the pass gate matching the inverter delay")
    inverter(sheet, "SPLIT", "ref_b", "split_a", LINE_N, LINE_P)
    sheet.mos("MPASSN", NFET_LVT, "ref_b", "vdd", "split_b", LINE_N)
    sheet.mos("MPASSP", PFET, "ref_b", "vss", "split_b", LINE_P)

    sheet.group("Three entry stages so the lines reach tap 0 in step")
    inverter(sheet, "PREA", "pre_a2,pre_a1,split_a", "tap_a[0],pre_a2,pre_a1", LINE_N, LINE_P, bus="[2:0]")
    inverter(sheet, "PREB", "pre_b2,pre_b1,split_b", "tap_b[0],pre_b2,pre_b1", LINE_N, LINE_P, bus="[2:0]")

    sheet.group("Weak cross-coupled inverters on the entry stages")
    inverter(sheet, "PREXA", "pre_a2,pre_a1", "pre_b2,pre_b1", 0.42, 0.42, bus="[1:0]")
    inverter(sheet, "PREXB", "pre_b2,pre_b1", "pre_a2,pre_a1", 0.42, 0.42, bus="[1:0]")

    # DELAY LINES
    sheet.group("Delay lines, 27 ps a step at tt")
    inverter(sheet, "LINEA", "tap_a[15:0]", "tap_a[16:1]", LINE_N, LINE_P, bus="[15:0]")
    inverter(sheet, "LINEB", "tap_b[15:0]", "tap_b[16:1]", LINE_N, LINE_P, bus="[15:0]")

    sheet.group("Cross pull-downs keep every tap pair crossing at one level, so odd and even bits match")
    sheet.mos("MCROSSA[16:0]", NFET_LVT, "tap_b[16:0]", "tap_a[16:0]", "vss", 0.42)
    sheet.mos("MCROSSB[16:0]", NFET_LVT, "tap_a[16:0]", "tap_b[16:0]", "vss", 0.42)

    sheet.group("Last nodes carry a gate like the others")
    sheet.mos("MENDA", NFET_LVT, "vss", "tap_a[16]", "vss", LINE_N)
    sheet.mos("MENDB", NFET_LVT, "vss", "tap_b[16]", "vss", LINE_N)

    # SAMPLE CLOCK
    sheet.group("fb buffer, two stages to keep the resolve time short")
    inverter(sheet, "FB", "fb", "fb_b", 1.0, 2.0)
    inverter(sheet, "SAMPLE", "fb_b", "sample", 4.0, 8.0)
    sheet.wire_load("sample", "15f")

    # SENSE AMPLIFIERS
    rising = ",".join(f"tap_a[{i}]" if i % 2 else f"tap_b[{i}]" for i in range(15, -1, -1))
    falling = ",".join(f"tap_b[{i}]" if i % 2 else f"tap_a[{i}]" for i in range(15, -1, -1))
    sheet.group("Sense amplifiers, input pair at minimum to spare the line")
    sheet.mos("MTAIL[15:0]", NFET_LVT, "tail[15:0]", "sample", "vss", 1.0)
    sheet.mos("MINA[15:0]", NFET_LVT, "drain_a[15:0]", rising, "tail[15:0]", 0.42)
    sheet.mos("MINB[15:0]", NFET_LVT, "drain_b[15:0]", falling, "tail[15:0]", 0.42)

    sheet.group("Always-on bridge holds the low side after the taps swap")
    sheet.mos("MBRIDGE[15:0]", NFET_LVT, "drain_a[15:0]", "vdd", "drain_b[15:0]", 0.42)

    sheet.group("Regeneration")
    sheet.mos("MREGNA[15:0]", NFET_LVT, "sense_a[15:0]", "sense_b[15:0]", "drain_a[15:0]", 0.6)
    sheet.mos("MREGNB[15:0]", NFET_LVT, "sense_b[15:0]", "sense_a[15:0]", "drain_b[15:0]", 0.6)
    sheet.mos("MREGPA[15:0]", PFET, "sense_a[15:0]", "sense_b[15:0]", "vdd", 0.6)
    sheet.mos("MREGPB[15:0]", PFET, "sense_b[15:0]", "sense_a[15:0]", "vdd", 0.6)

    sheet.group("Precharge")
    sheet.mos("MRESETA[15:0]", PFET, "sense_a[15:0]", "sample", "vdd", 0.42)
    sheet.mos("MRESETB[15:0]", PFET, "sense_b[15:0]", "sample", "vdd", 0.42)

    # OUTPUT LATCHES
    sheet.group("NAND latch, q taken straight from the set side")
    sheet.mos("MSETP1[15:0]", PFET, "q[15:0]", "sense_a[15:0]", "vdd", 0.6)
    sheet.mos("MSETP2[15:0]", PFET, "q[15:0]", "latch[15:0]", "vdd", 0.6)
    sheet.mos("MSETN1[15:0]", NFET_LVT, "q[15:0]", "sense_a[15:0]", "stack_a[15:0]", 0.6)
    sheet.mos("MSETN2[15:0]", NFET_LVT, "stack_a[15:0]", "latch[15:0]", "vss", 0.6)
    sheet.mos("MCLRP1[15:0]", PFET, "latch[15:0]", "sense_b[15:0]", "vdd", 0.6)
    sheet.mos("MCLRP2[15:0]", PFET, "latch[15:0]", "q[15:0]", "vdd", 0.6)
    sheet.mos("MCLRN1[15:0]", NFET_LVT, "latch[15:0]", "sense_b[15:0]", "stack_b[15:0]", 0.6)
    sheet.mos("MCLRN2[15:0]", NFET_LVT, "stack_b[15:0]", "q[15:0]", "vss", 0.6)
    return sheet


if __name__ == "__main__":
    sys.exit(main(build))
