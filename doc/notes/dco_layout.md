# DCO core layout

The DCO core is drawn by one Magic Tcl script, layout/dco_core.tcl. Its first part holds the ring: the three lvt stages with their tap inverters, the header MH and its diode MBP, the vring and vbp nets and the ring's wiring. Devices come from the kit's own Magic generators (`magic::gencell_makecell` on the `sky130::..._draw` procedures) and everything else is plain rectangles. The rest of the core (bank, filter, start-up, MSTOP1 and MSTOP2, clock buffer) will extend the same script. Until then this part serves to measure the capacitance that drawing adds to each ring node, which sets the DCO's headroom load.

The drawn header does not yet match the schematic. MH is drawn with 20 fingers and MBP with 16 (5:4), where dco_core has MH at 12 and MBP at 8 fingers of 8/0.7 (3:2). The top cell has no pd, iref or en, so it cannot be extracted and compared with dco_core: the LVS match under Checks is against a hand-written netlist of the drawn devices only. The layout stays in signoff/pending as not built.

## Floorplan

```
            vdd rail over well taps                 header well, vdd
   H B H B H B H B H        row A, gates down
   ------------ vbp bar, m1 ------------
   H B H B H B H B H        row B, mirrored
            vdd rail over well taps
        |  vring straps, m2  |
            vring rail over well taps               ring well, vring
   [MP1  MTP1] [MP2  MTP2] [MP3  MTP3]
   vss | n1 | vss | n2 | vss | n3 | vss             channel, m2
   [MN1  MTN1] [MN2  MTN2] [MN3  MTN3]
            vss rail over substrate taps
```

- Each stage is an inverter with its PMOS above its NMOS, both in two fingers that share the drain, and its tap inverter to the right with the drains lined up. An li strap on the left ties the two gate bars and carries the stage's input in m1; an m1 strap through the channel joins the two drains.
- The ring and tap PMOS sit in their own nwell on vring, because their bodies are on vring in the schematic. The header's nwell is on vdd, 1.3 um away.
- The channel holds three m2 tracks of 0.36 um (n1, n2, n3) across the whole row, each between two 0.2 um vss shields 0.3 um away. The shields tie to the vss rail past the end of the row.
- MH and MBP are drawn in 2-finger units, 10 and 8, in two rows of H B H B H B H B H. The lower row is mirrored, so both rows' gate contacts sit on one vbp bar. MBP drains drop onto the bar, MH drains rise to an m2 vring bus over each row, and two m2 straps take vring down to the ring's rail.
- The cell measures 18.7 x 25.5 um, and 25.0 x 33.5 um with the header at L = 0.7.

Sizes are parameters in the table at the top of the script. `HEADER_L` lengthens MH and MBP together at the same W/L, because the mirror needs equal lengths.

| Device | Model | Finger W/L (um) | Fingers |
|---|---|---|---|
| MP1 to MP3 | pfet_01v8_lvt | 4/0.35 | 2 |
| MN1 to MN3 | nfet_01v8_lvt | 2/0.3 | 2 |
| MTP1 to MTP3 | pfet_01v8_lvt | 1/0.35 | 1 |
| MTN1 to MTN3 | nfet_01v8_lvt | 0.5/0.15 | 1 |
| MH | pfet_01v8_lvt | 4/0.35 (8/0.7 with HEADER_L=0.7) | 20 |
| MBP | pfet_01v8_lvt | 4/0.35 (8/0.7 with HEADER_L=0.7) | 16 |

Labels on metal in the top cell: n1, n2, n3 (m2 tracks), tap1, tap2, tap3 (m1 straps), vring, vss and vdd (m1 rails), vbp (m1 bar).

## Matching

The three stages use the same device cells, drawn by the same loop at a fixed pitch. Every ring node has exactly one full-width track, one drain strap and one input strap, so the feedback from n3 to stage 1 carries the same wire as n1 and n2. With the shields every track sees vss on both sides. What remains is the ends of the row: stage 1's input strap (n3) has no stage to its left, and tap3's strap has no input strap to its right. n3 therefore couples 0.3 fF less to tap3 and 0.5 fF more to vss, which leaves it 0.2 fF (2%) lighter in the weighted figure below.

MH and MBP interleave about the centre of each row, and the two rows mirror each other, so both devices share their centroid. The rows have no dummy units at their ends yet.

## Added capacitance

`make ring-cap` draws the cell (`make layout`), extracts it and runs layout/ring_cap.py. The extraction uses Magic 8.3.629 with the kit's sky130A.magicrc and the default, nominal extraction style. The cell is flattened first, with `extract no resistance`, capacitance and coupling on, and ext2spice at `cthresh 0`.

For each ring node we define the capacitance that drawing adds as

added = sum of w C + dCj - Cw

- C is each parasitic capacitor of the ext2spice output between the node and another net. w is 2 for the other two ring nodes and the node's own tap, which swing the other way during the node's edges (an upper bound), and 1 for supplies, bias and the other taps.
- dCj is the junction of the drawn drains less that of the schematic's ad/as/pd/ps. It uses the kit's tt junction parameters of the lvt devices, as the charge over a 0 to 1 V reverse swing divided by the swing. The cards set perMod 1, so the isolation edge of each finger is its PD less its W, never below zero, as the simulator takes it. The gate edges are the same drawn or not.
- Cw is the schematic's estimated wire load on the node (Cw_n1 to Cw_n3, 3 fF).

Gate capacitance is the same in both and is not counted. The DCO's headroom row is this figure plus half again, and 25 fF at least.

ring_cap.py fails, with no figure, when a file is missing, a line or value is not understood, the extraction holds no transistor or capacitor, the schematic lacks a wire load on a ring node, or a ring node connects other devices (model, length and total width, on gate and on diffusion) in the layout than in the schematic. Its tests (tests/test_ring_cap.py) run it on a hand-written extraction with known figures, on garbled copies, on that extraction with a crossed feedback, and on a copy of the layout script with stage 1 fed from n2, which must fail.

## Results

Extracted layout, nominal extraction, tt junctions, against build/cells/dco_core.spice of the same commit. The two make targets took 1.6 and 2.1 CPU-seconds.

| Run | Commit | n1 | n2 | n3 | Largest |
|---|---|---|---|---|---|
| `make ring-cap` | c34d961 | 7.02 fF | 7.01 fF | 6.82 fF | 7.02 fF (n1) |
| `make ring-cap HEADER_L=0.7` | c34d961 | 7.01 fF | 7.01 fF | 6.81 fF | 7.01 fF (n2) |

| Part, present sizes | n1 | n2 | n3 |
|---|---|---|---|
| Parasitic capacitance, all nets | 9.45 fF | 9.45 fF | 9.59 fF |
| of which to vss (shields and substrate) | 4.64 fF | 4.64 fF | 5.18 fF |
| Weighted sum | 12.12 fF | 12.11 fF | 11.92 fF |
| Drain junction, drawn against schematic | -2.10 fF | -2.10 fF | -2.10 fF |
| Estimated wire in the schematic | 3.00 fF | 3.00 fF | 3.00 fF |
| Added | 7.02 fF | 7.01 fF | 6.82 fF |

The shared drains give each node 0.58 um² of n diffusion and 1.16 um² of p diffusion with 0.58 um of isolation edge each, against 1.16 and 2.32 um² with 4.58 and 8.58 um in the schematic. A swing of 0.6 or 1.8 V moves the added figure to 6.91 or 7.17 fF on n1. Without the weighting the nodes add 4.35, 4.35 and 4.49 fF.

The largest, 7.02 fF plus half again, is 10.5 fF, so the headroom load stays at its floor of 25 fF a node. The rest of the core will add MSTOP1 and its wire on n1 and whatever is routed past the ring.

The same extraction gives vring 34 fF of wiring (45 fF at L = 0.7), mostly to vdd in the header, against the schematic's 10 fF, and vbp 23 fF (45 fF at L = 0.7) against 30 fF. tap1 and tap2 carry 2.0 fF and tap3 1.9 fF.

## Checks

- DRC: Magic's full rules report 0 errors at both header lengths (the script's own report, build/layout/dco_core.drc). The kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid) reports 0 on both GDS files (scratch runs, 3 to 4 CPU-seconds). The partial cell carries its own substrate and well taps, so it shows no tap faults.
- LVS: `signoff extract` on a scratch configuration, with this cell and a hand-written netlist of the drawn devices, reported that the circuits match uniquely at both header lengths. ring_cap.py on signoff's netlist agrees with ours within 0.01 fF on every node.

## Design failures met

- The diode units' drain extensions started 0.1 um outside the strip ends, which left 0.1 um gaps (16 met1.2 errors). They now start inside the strips.
- The input strap ended 0.03 um past its mcons (24 met1.5 errors). It now ends 0.06 um past them.
- Unshielded tracks at a 0.8 um pitch gave weighted sums of 11.1, 12.2 and 10.9 fF, because the middle track (n2) had a ring node on both sides. The vss shields brought them to 12.1, 12.1 and 11.9 fF, at a cost of 1 fF on n1 and n3.
- Extracted hierarchically, Magic gave the whole shared drain of a stage to one finger (as = 1.16, ps = 8.58 on one 4 um finger and 0 on the other) on n2 and n3 but split it on n1. Taken finger by finger, that reads 4 um more isolation edge on n2 and n3 (about 0.4 fF). The cell is now flattened before extraction, which gives each finger its share, as signoff's extraction does.
