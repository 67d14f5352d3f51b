# DCO core

The DCO is a current-controlled ring. A current bank sums into a PMOS diode (vbp), a 5:4 header mirrors that current into a virtual supply (vring), and three lvt inverters run between vring and vss. The ring draws exactly the header current, so vring settles where the inverters carry it, and the frequency rises with the current along a smooth, monotonic, concave curve. The bank is an NMOS mirror of iref with a base current, a 6-bit binary coarse bank whose LSB is 16 fine units, and 31 unit fine cells on a thermometer code.

Each ring node drives an equal small inverter (tap) on vring, so the three stages carry the same load. Tap 3 feeds the clock buffer through a MIM capacitor. The first buffer inverter is held at its trip point by a 200 kOhm poly resistor, which restores the 0 to vring swing to a full 0 to vdd clock, and a NAND and an inverter drive clk.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vdda and vssa in the analog top |
| iref | in | drain of the core's diode-connected PMOS. beta_bias sinks about 20 uA from it |
| en | in | active high. Low parks the ring, opens the bank tail and holds clk low |
| coarse[5:0] | in | band, binary, coarse[0] is the LSB. Bit k adds 16·2^k fine units |
| fine_th[30:0] | in | thermometer fine code, fine_th[k] high turns unit cell k on. Code c is the number of ones |
| clk | out | full-swing clock, 20 to 80% rise of about 62 ps into 30 fF |

The code inputs are full-swing logic levels. Each drives one local inverter and one switch gate per cell, which is about 1.5 fF for a fine line and about 25 fF for coarse[5]. With en low the core still draws 43 uA at tt, the iref branch and its copy into the bank diode, because the bank gate line (nbias) must stay charged. pd of beta_bias turns that off too (44 nA left at tt).

## Design

- Bank units are nfet_01v8, 0.42/4 um. The long, narrow unit runs at 0.11 uA in moderate inversion, where the kit's mismatch models give 5 to 8% between units, and its drain adds little capacitance to vbp.
- Every cell steers its unit current either into vbp or into vdd through a pair of minimum switches on opposite gate edges. The unit itself never turns off, so the large gate line nbias (about 1300 units) is not kicked when a code changes, and the coupling of the two switch gates into the cell node cancels. Each coarse bit and each fine cell has its own inverter for the second gate.
- The base is one 21/4 um device (50 units) and is always on. It sets band 0.
- The header diode and the header are pfet_01v8_lvt, 4/0.35 um fingers, four and five of them. The header's flicker reaches the ring directly. It sits at 0.35 um, the least for that device and more than twice the kit's 0.15 um minimum, because a longer header adds gate capacitance on vbp, and vbp already sets the DAC settling.
- Ring PMOS are pfet_01v8_lvt 2/0.35 um, the least length of that device, and ring NMOS are nfet_01v8_lvt 1/0.15 um. At L = 0.3 um the NMOS needed a ring supply of about 1.7 V for 2 GHz, more than the header leaves, so the ring NMOS use the minimum length rather than twice it. The bank units and the reference mirror are long (4 um and 1 um).
- Wire loads: 3 fF on each ring node, 5 fF on vring, 20 fF on vbp and on nbias, 4 fF on each code input.

## Bench

benches/dco.sp instantiates beta_bias and dco_core on one supply and steps every band at fine 0 and at fine 31 in one transient (128 segments). benches/dco_post.py holds the schedule, writes the deck (`python3 benches/dco_post.py --deck > benches/dco.sp`) and measures the run. Each code line comes from a PWL source with 80 ps edges behind 1 kOhm. Each segment allows 3 ns to settle, then counts at least four periods at the slowest corner's frequency for that band. The run starts from the operating point with en high, and an initial condition on one ring node starts the ring.

The clock load is capacitors: 10 fF of wire, 3.2 fF for the divider and 7.4 fF for the edge counter (each the clock-pin charge over the swing of that cell's netlist at 1.2 GHz), and estimates of 3 fF for the retimer and 6 fF for the output buffer. With the real divider and edge counter in place of their capacitors, band 0 moved from 465.41 MHz to 465.18 MHz and the clk rise time from 62.0 ps to 62.2 ps (scratch run at tt, 27 °C), and the run took six times as long. The bench therefore keeps the capacitors.

The figures are:

- f_low_ghz, band 0 at fine 0, and f_high_ghz, band 63 at fine 31.
- overlap_min, the least over b = 0 to 62 of (f(b,31) - f(b+1,0)) / (f(b,31) - f(b,0)). A band whose fine range is not positive scores -1. overlap_band says which b it is.
- kdco_mhz, (f(b,31) - f(b,0)) / 31 in the band b that holds 1.2 GHz nearest the middle of its range. kdco_band says which band. If no band holds 1.2 GHz, kdco is not printed.
- dco_power_mw, the bias and core supply power in the segment nearest 1.2 GHz, and power_at_ghz, that segment's frequency.

The post script fails with no figure when the file is missing or garbled, when a segment has fewer than four rising edges or the clock stops early in its window, or when the code monitors (coarse[5] and fine_th[0]) disagree with the schedule.

## Results

All figures come from the schematic with estimated wire loads, run with `signoff sim signoff/taimen.toml dco --corner C --samples 0 --at temp=T`.

| Corner | Temperature | f_low_ghz | f_high_ghz | overlap_min (band) | kdco_mhz (band) | dco_power_mw | CPU |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 0.406 | 2.004 | 0.462 (0) | 1.62 (20) | 0.58 | 570 s |
| tt, 1.8 V | 27 °C | 0.466 | 2.052 | 0.453 (0) | 1.73 (17) | 0.65 | 712 s |
| tt, 1.8 V | 125 °C | 0.536 | 2.021 | 0.451 (0) | 1.79 (15) | 0.75 | 583 s |
| ss, 1.71 V | -40 °C | 0.328 | 1.573 | 0.470 (0) | 0.99 (36) | 0.50 | 605 s |
| ss, 1.71 V | 27 °C | 0.380 | 1.656 | 0.463 (1) | 1.09 (30) | 0.57 | 511 s |
| ss, 1.71 V | 125 °C | 0.430 | 1.652 | 0.457 (0) | 1.14 (26) | 0.64 | 661 s |
| ff, 1.89 V | -40 °C | 0.524 | 2.558 | 0.451 (0) | 2.73 (10) | 0.70 | 684 s |
| ff, 1.89 V | 27 °C | 0.588 | 2.540 | 0.450 (0) | 2.76 (9) | 0.79 | 548 s |
| ff, 1.89 V | 125 °C | 0.703 | 2.470 | 0.454 (0) | 2.88 (7) | 0.93 | 621 s |
| ff, 1.71 V | 125 °C | 0.645 | 2.251 | 0.454 (0) | 2.48 (9) | 0.77 | 547 s |

CPU is the user time of the run on a shared 8-core machine. The ff row at 1.71 V is the crossing of fast and hot at low supply (`--at vdd=1.71`). Every row of dco_low, dco_high and dco_overlap holds with margin, the closest being dco_low at ff and 125 °C (0.703 against 0.8). The architecture's direct checks hold: band 63 reaches 1.65 GHz at ss and 125 °C (at least 1.32) and band 0 stays at 0.52 GHz at ff and -40 °C (at most 0.72).

At tt and 27 °C every band at fine 16 gives the frequencies below (GHz). They come from the bench deck with fine_th[30:16] held low, run by hand on the same netlist, so its fine-31 segments read fine 16. Band 0 at fine 0 read 0.46585 GHz there, as in the registered run.

| Bands | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 to 7 | 0.534 | 0.595 | 0.650 | 0.701 | 0.748 | 0.793 | 0.835 | 0.874 |
| 8 to 15 | 0.912 | 0.948 | 0.983 | 1.017 | 1.049 | 1.080 | 1.111 | 1.140 |
| 16 to 23 | 1.168 | 1.196 | 1.223 | 1.250 | 1.275 | 1.300 | 1.325 | 1.349 |
| 24 to 31 | 1.373 | 1.395 | 1.418 | 1.440 | 1.462 | 1.483 | 1.504 | 1.525 |
| 32 to 39 | 1.545 | 1.565 | 1.585 | 1.604 | 1.623 | 1.641 | 1.660 | 1.678 |
| 40 to 47 | 1.696 | 1.713 | 1.730 | 1.747 | 1.764 | 1.781 | 1.797 | 1.813 |
| 48 to 55 | 1.829 | 1.844 | 1.860 | 1.875 | 1.890 | 1.904 | 1.919 | 1.933 |
| 56 to 63 | 1.947 | 1.961 | 1.975 | 1.988 | 2.001 | 2.014 | 2.027 | 2.040 |

## DAC settling

A scratch deck outside the repository steps the codes once at tt, 27 °C, with 30 fF on clk, and takes the period of every cycle after the step.

- Fine 8 to 24 in band 24 (1.360 to 1.383 GHz): the period falls by 12.5 ps in all, but the cycle in which the step lands is 22 ps longer, because the 16 switch gates couple into vbp. The period is within 8% of its final step 2.3 ns after the code edge and within 1.4% after 3.0 ns.
- Band 31 fine 31 to band 32 fine 0, every bit switching: within 27% after 2.0 ns and 3% after 2.7 ns.

The DAC step therefore settles in about 2.5 ns rather than 2 ns. The bench leaves 3 ns.

## Mismatch

The registered mismatch row ran once, as `signoff sim signoff/taimen.toml dco --corner tt --samples 8 --at temp=27` (schematic, tt, 27 °C, 8 samples, 5557 CPU-seconds for the nominal run and the samples together).

| Figure | Nominal | Least over 8 samples | Largest over 8 samples |
|---|---|---|---|
| overlap_min | 0.453 | 0.391 (band 15) | 0.451 |
| f_low_ghz | 0.466 | 0.391 | 0.515 |
| f_high_ghz | 2.052 | 1.937 | 2.157 |
| kdco_mhz | 1.73 | 1.50 | 1.97 |

The worst bands were the carries into coarse[5], coarse[4] and coarse[3] (bands 31, 47 and 15). Most of the spread in frequency comes from iref, which moves with the mismatch of beta_bias.

A quicker check reads the bank current in the operating point for the base, for each coarse bit alone and for each fine cell alone, and forms the overlap from currents (scratch deck, tt_mm, 27 °C). Over 30 seeds the least overlap was 0.347 and the mean of the per-seed minima 0.438, and the worst band was band 31 in 13 seeds. The fine cells differ by 5 to 8% (sigma over mean). The coarse bits carry about 1% less per unit than the fine cells, because their shared switches drop more, which widens the overlap.

## Gain

The tuning curve is concave, so the gain is highest in the low bands (band 0 covers 125 MHz at tt, band 63 covers 25 MHz), and a corner that reaches a given frequency in a lower band shows a larger gain. The table gives Kdco by the rule of kdco_mhz at three frequencies, with the drift it causes in one 10 ns reference cycle per fine code (from the runs above).

| Corner | 0.8 GHz | 1.0 GHz | 1.2 GHz |
|---|---|---|---|
| tt, 27 °C | 2.71 MHz, 34 ps | 2.07 MHz, 21 ps | 1.73 MHz, 14 ps |
| ss, 125 °C | 1.92 MHz, 24 ps | 1.46 MHz, 15 ps | 1.14 MHz, 10 ps |
| ff, -40 °C | 4.41 MHz, 55 ps | 3.31 MHz, 33 ps | 2.73 MHz, 23 ps |
| ff, 125 °C | 4.95 MHz, 62 ps | 3.68 MHz, 37 ps | 2.88 MHz, 24 ps |

With a 15 ps TDC step at ff, G reaches about 4 at 0.8 GHz. A fine unit that scales with the band current, or a ring load whose capacitance grows with vring, would flatten the gain. Neither is in this design.

## Open points

- Kdco near 1.2 GHz is 1.73 MHz per code at tt and spans 0.99 to 2.88 over the corners run, against about 1 to 1.5 in the architecture, and G at ff is well above the architecture's range of 0.1 to 1.3 (see Gain).
- DAC settling is about 2.5 ns, against 2 ns.
- The full bench takes 10 to 12 CPU-minutes a run, so the 17 runs of the dco rows cost about three CPU-hours.

## Design failures met

- A header and footer on each stage, at the rails. Each stage's header drain and inverter source formed a charge reservoir, and at low current the ring oscillated with a small swing near mid-rail at a frequency set by the inverters. At tt, 27 °C the frequency went up as the current went down (1.56 GHz at 6.8 uA, 1.23 GHz at 20 uA, scratch sweep). The ring now has one shared header and a virtual supply.
- The starving devices moved next to the output, with the inverter switches at the rails. The switch drop degenerated the current sources and the ring saturated at 0.77 GHz (scratch sweep, tt, 27 °C). Dropped.
- A ring NMOS at L = 0.3 um. With an ideal current into vring at tt, 27 °C (scratch sweep), the ring gave 1.73 GHz at vring = 1.48 V, against 2.07 GHz at 1.38 V with 0.15 um. The NMOS is now 0.15 um.
- Source switches in the bank, with every unit drain on vbp. vbp carried about 2.6 pF of drains and settled in tens of nanoseconds, and each switching source kicked nbias, which recovers in about 50 ns. Static runs 60 ns after enable put band 63 below band 32 (0.90 against 0.95 GHz, tt, 27 °C). The units now stay on and are steered.
- The steered fine cells first dumped into vdd through a PMOS on the same gate. The cell node swung 0.6 V and only the 0.11 uA unit current could pull it back, so a fine step took effect 8 ns late (scratch step, tt, 27 °C), and the first full bench gave overlap_min = -102. A dump node near the cascode level cut that to 3 ns, and the complementary NMOS pair with a local inverter to 2.3 ns, because the gate coupling into the cell node then cancels.
- The base current from a 1 um long device carried 37 uA where the unit ratio said 57 uA, because of the length-dependent threshold. The base now uses the unit length.
