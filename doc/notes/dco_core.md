# DCO core

The DCO is a current-controlled ring. A current bank sums into a PMOS diode (vbp), a 3:2 header mirrors that current into a virtual supply (vring), and three lvt inverters run between vring and vss. The ring draws exactly the header current, so vring settles where the inverters carry it, and the frequency rises with the current along a smooth, monotonic, concave curve.

The bank is an NMOS mirror of iref made of equal units: a base of 24 units, a 6-bit binary coarse bank whose LSB is 16 units, 31 unit cells on a thermometer code and three sub-LSB cells of 1/2, 1/4 and 1/8 of a unit, built as stacks of two, four and eight unit devices. All units share one tail resistor, which takes about 0.23 V at tt and so cuts the gain from the bank's gate line (nbias) to the current about threefold. Each cell steers its current into vbp or into vdd through a cascode, so a code change moves neither the gate line nor the tail. The gate line sits behind a 10 MOhm poly filter, whose corner with the units' own gates lies near 3 kHz, and a start-up bypass shorts that filter from power-up, or from the fall of pd, until a timer opens it.

Each ring node drives an equal small inverter (tap) on vring, so the three stages carry the same load. Tap 3 feeds the clock buffer through a MIM capacitor. The first buffer inverter is held at its trip point by a 200 kOhm poly resistor, which restores the 0 to vring swing to a full 0 to vdd clock, and a NAND and an inverter drive clk.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vdda and vssa in the analog top |
| pd | in | power-down, active high, tied to beta_bias's pd (bias_pd in the macro). High empties the start-up timer, so the bypass and the start-up copy close again, and its fall starts the core as a power-up does |
| iref | in | drain of the core's diode-connected PMOS. beta_bias sinks about 21 uA from it at tt |
| en | in | active high. Low parks the ring and holds clk low, and the bias, the bank and the gate line stay as they are |
| coarse[5:0] | in | band, binary, coarse[0] is the LSB. Bit k adds 16·2^k units |
| fine_th[30:0] | in | thermometer fine code, fine_th[k] high turns unit cell k on. Code c is the number of ones |
| fine_sub[2:0] | in | sub-LSB cells: fine_sub[2] adds 1/2 of a unit, [1] 1/4 and [0] 1/8 (see Mismatch for what they carry) |
| clk | out | full-swing clock into about 30 fF |

The code inputs are full-swing logic levels. Each drives one local inverter and one switch gate per cell, about 1.5 fF for a fine or sub-LSB line and about 100 fF for coarse[5]. The core draws its bank, header and mirror currents whatever en is, so en never disturbs the gate line. pd turns off the bias and with it every current of the core but one: pd does not switch the cascode divider (RCASA and RCASB0 to RCASB3), which holds vcas at 0.8 vdd and keeps drawing about 9 uA at tt. No bench of the project reads the supply current with pd high.

## Design

- Bank units are nfet_01v8 0.42/4 at about 0.35 uA at tt (0.24 uA at ss, -40 °C to 0.57 uA at ff, 125 °C). Twice the length of the 0.42/2 units they replace brings one unit's mismatch from about 10% to 4.3% at tt (see Mismatch) at the same current, so the gain per code is unchanged. The whole bank takes the longer unit, because the fit's table of frequency against 16·coarse + fine assumes equal units. Larger fine cells alone (sixteen 0.42/2 devices each) were tried and carried 0.85 to 0.94 of a coarse unit, varying with the corner (see Design failures met). The cost is gate area: the units now hold 1786 um² of gate on the line, twice the old units' 893 um², and MNB and MNB2 grow alike.
- The sub-LSB cells are stacks of the unit device: two in series for a half, four for a quarter and eight for an eighth. A stack of n carries 6 to 18% less than 1/n of a unit, because its inner nodes lift the upper devices' sources, so the nominal carry from sub 7 to the next unit is 0.19 to 0.24 of a unit at the corners instead of 1/8. The error has the same sign at every corner, which keeps the DAC monotonic, and the half, quarter and eighth keep ratios of 2.09 and 2.05 to one another at tt.
- The common tail resistor (RBANK, res_high_po_5p73, L = 9.3 um) and the diode's own tail (three such segments in series under MNB, which carries a third of the bank's current) hold bank and diode at the same density at every corner. The tail takes 0.23 V at tt and 0.28 V at ss, 125 °C, 0.07 V less than with the old 13.3 um segments, because the longer units need that room (below). With the units' gm of 10.5 per volt the bank's gain from the line falls 3.4-fold.
- Cascodes are 0.42/0.5, one a unit, with their gates on vcas, a divider of vdd at 0.8 vdd (five equal xhigh_po segments, 9 uA). At band 63 each cascode keeps at least 0.23 V (ss, -40 °C, the tightest) and each unit 0.34 V against its 0.24 V saturation voltage (ss, 125 °C), from operating points of the bank.
- Each coarse bit and each fine or sub cell steers through two NMOS switches on opposite gate edges, from its own local inverter. The switches are lvt, the coarse ones 0.84 um wide and one for every 8 units. With standard-threshold 0.42 um switches the on switch ran saturated at band 63 and held the cell node about a threshold below vdd, which left the cascode 0.145 V at ss. The lvt switch keeps 0.04 V across it at band 63 (ss, 125 °C), so the cell node follows vbp.
- MCOPY gives the diode 6 times iref, and the line carries only the units' gates. MCNB, a 1000 um² gate capacitor, was removed, because the longer units' gates already slow the line's start-up (see Design failures met).
- The gate-line filter is four 2.5 MOhm xhigh_po segments (L = 300 um) from the diode (nbias_d) to the line. Its corner is 3.1 kHz at ss, 125 °C (AC run at band 17, fine 16), against 1.5 kHz with MCNB.
- The start-up bypass is a transmission gate of lvt devices across the filter. The PMOS (8/0.35, about 2 kOhm at ss, -40 °C) carries the line near its final level, where the NMOS (4/0.15) is nearly off (48 kOhm at ss, -40 °C). The NMOS charges the line while it is below the PMOS threshold and opens slowly with byp while the PMOS still conducts, so it needs no dummy. The PMOS has a half-size dummy on the line whose gate, bypd, comes from its own inverter on bypb, so the dummy turns on with the same edge that turns MBYP off.
- A start-up copy of the mirror and the diode (MCOPY2, MNB2 and RS0 to RS2, equal to MCOPY, MNB and RD0 to RD2) drives the line through a second bypass PMOS (MBYP2, 4/0.35) after power-up. MCOPY2's gate sits on iref and the copy runs all the time, so no switch carries its current or touches iref, and MNB2 keeps MNB's density. A second timer inverter on tmr (MT4, a weak 0.42/4 PMOS against an lvt 0.42/0.5 NMOS) trips below MT1, so cpyb disconnects the copy from the line about 0.2 us before the bypass opens, while MNB still holds the line through MBYP. MT5's PMOS is 0.42/16, so cpyb rises over tens of nanoseconds. With the smaller line, MBYP2 at 8/0.35 and MT5P at 0.42/8 moved the clock 0.11% as the copy let go (ss and ff, 125 °C); at 4/0.35 and 0.42/16 the excursion is under 0.08%. The copy draws 6 times iref, about 0.23 mW at tt.
- pd empties the timer through MTRST (nfet_01v8 0.42/0.15 from tmr to vss), so while pd is high byp and cpy are high and the bypass and the copy hold the line on the diodes. As pd falls the bias restarts, the line charges through both paths and the timer runs again from 0 V, as after a supply ramp.
- The header diode (MBP, 8 fingers) and header (MH, 12 fingers) are pfet_01v8_lvt 8/0.7, twice the least length, so MH follows its diode. MH carries 1.6 times the bank near 1.2 GHz at tt, 1.33 times at band 63 at ss, -40 °C and 1.09 times at band 63 at ss, 125 °C, where vring reaches 1.46 V and MH leaves saturation. At band 0 the diode is in weak inversion and MH carries 2.3 times the bank (ff, 125 °C). The old 4/0.35 pair carried 1.76 times at tt and 1.08 at ss and band 63. The larger header gate slows vbp at low currents (see DAC settling).
- Ring PMOS are pfet_01v8_lvt 8/0.35 and ring NMOS nfet_01v8_lvt 4/0.3, twice the first cut's width and the NMOS at twice its least length, so the ring draws at 1.2 GHz the current that the noise estimate asks for.
- en low pulls n1 and vring to vss (MSTOP1, MSTOP2 at 4/0.15, which takes the header current). vbp, the bank and the gate line do not move, so en never kicks the filtered line.
- Wire loads: 3 fF on each ring node, 10 fF on vring, 30 fF on vbp and on the bank tail, 20 fF on nbias_d, nbias_s and vcas, 50 fF on the gate line, 4 fF on pd and on each code input.

### Headroom for the layout

Drawing the core adds wire capacitance to the ring nodes, and an extracted ring runs at 0.45 to 0.8 of its schematic. The project row dco_top asks band 63 at fine 31 (sub 0) to reach 1.21 GHz at ss at both temperature ends with an added capacitance on each of n1, n2 and n3 (benches/dco_top.sp, parameter cring). That capacitance is 1.5 times the largest that the drawn ring adds to a node, and 25 fF at least. The drawn ring's capacitance-only extraction (branch ring, commit c34d961, `make ring-cap`, with the header at L = 0.7) adds at most 7.02 fF a node, so 1.5 times that is 10.5 fF and the row uses the 25 fF floor. On the old cell 25 fF gave 1.15 GHz at ss, -40 °C. The range now comes from current, not from more bands: the longer header no longer loses its ratio at band 63, and its 3:2 ratio gives the ring 1.33 times the bank there. The cost is range at the bottom, which the row dco_low leaves (band 0 at most 0.39 GHz), and band 63 at 3.06 to 3.09 GHz at ff, -40 °C on the schematic (dco bench and dco_top deck), just above the 3 GHz at which the counter and divider rows are checked.

## Bench

benches/dco.sp instantiates beta_bias and dco_core on one supply with en high. The clock carries 10 fF of wire, 3.2 fF for the divider and 7.4 fF for the edge counter (the clock-pin charge over the swing of those netlists at 1.2 GHz), and estimates of 3 fF for the retimer and 6 fF for the output buffer. Each code line is a source of 0 or vdd behind 1 kOhm with 80 ps edges, and the fine cells are driven in three groups, so the fine code is 0, 15, 16 or 31. A control loop steps the codes and marks each count window, and benches/dco_post.py reads each window's code back from the code lines and measures the clock.

A carry class is the set of bands b whose step to b+1 clears the same number of low ones, so the same bank cells switch at each of its steps. Along a class the overlap follows the smooth tuning curve, so the bench measures each class at its end bands, b = 0, 1, 3, 7, 15, 31, 47, 55, 59, 61 and 62, at f(b,0), f(b,31) and f(b+1,0). The full runs in Cost check this at each corner. The codes run in three transients, each from its own operating point:

| Run | Windows, in order | Start |
|---|---|---|
| a | band 0 at fine 0; band 1 at fine 15 with sub 0, 4, 2, 1 and 7, then fine 16; band 0 at fine 31; classes 0 and 1 | 20 ns |
| m | classes 3 and 7, then the search for the band at 1.2 GHz | 20 ns |
| b | classes 15, 31, 47, 55, 59, 61 and 62, then band 63 at fine 31 | 30 ns |

The search moves from the measured band whose middle lies nearest 1.2 GHz by the target's place in its fine range over 16 codes, until the target lies within about half a band of a band's middle, and then measures the next band on the target's side, which can hold it nearer its own middle.

Before each run a short transient at the run's fastest code (the top of its last class, and for run m at least 1.38 GHz for the search) reads the period at a 16.3 ps step, and the run steps at 1/54.3 of it. The short run reads up to 3% slow, so the fastest window gets 52 to 55 steps a period. Each window waits 3 ns for the DAC, or 10 ns after a jump of more than one band and before the first sub-LSB window, and then lasts two periods more than its count (3, or 12 in a sub-LSB window) of the last measured period, and 4 ns at least.

Each run restarts the deck's own .tran on its step through alterparam and reset. `delete all` drops the deck's saves with the stop points, and a run started after it kept every node (0.6 to 2 GB), so the saves are repeated before each run.

| Figure | Definition |
|---|---|
| f_low_ghz | band 0 at fine 0 |
| f_high_ghz | band 63 at fine 31 |
| overlap_min, overlap_band | least over the measured bands b of (f(b,31) - f(b+1,0)) / (f(b,31) - f(b,0)), and that b. A band whose fine range is not positive scores -1 |
| kdco_mhz, kdco_band | (f(b,31) - f(b,0)) / 31 in the measured band that holds 1.2 GHz nearest the middle of its range. Not printed when no measured band holds it |
| sub_step_0 to sub_step_2 | the step of fine_sub[0] to [2] alone, as a share of one unit's step (ideally 1/8, 1/4, 1/2) |
| sub_carry | the step from sub code 7 to the next unit, as a share of a unit (ideally 1/8) |
| dco_power_mw, power_at_ghz | bias and core supply power over the whole periods of the window nearest 1.2 GHz, and that window's frequency |
| duty_pct | share of each period that clk is above vdd/2, in the window nearest 1.2 GHz |
| window_drift_pct | largest change of the period from the first to the last counted period of a window |
| steps_min | least time steps a period over the windows (shortest period over longest step) |

The power spans whole periods because the ring's charging current swings far above its mean: the previous bench's windows, which ended part way through a period, read up to 2% off. The post script gives no figure when a run file is missing or garbled, a window has too few edges, stops early or changes code, a code is measured twice or a required code is missing, the band next to kdco's band on the target's side is missing, a window has fewer than 50 steps a period, or a fine unit does not raise the frequency. Its tests (tests/test_dco_post.py) use synthetic run files of known tuning, in which a reversed coarse word reads below -1 and a dead bank, a reversed bank and each bad input give no figures, and run the deck in ngspice on behavioural cells with a known tuning line (tests/cases/dco_behavioural.spice).

## Start-up bench

taimen/dco_start.py (bench dco_start) runs beta_bias and dco_core with the same clock load and code sources. A survey run steps bands 0, 8, 16, 24, 32, 48 and 63 at fine 16 with a 20 ps step and picks the band nearest 1.2 GHz. For band 0 fine 0, that band at fine 16 and band 63 fine 31 it then runs a reference from the operating point (final frequency, counted from 30 to 90 ns) and an en step at 5 ns with the bias up. For the 1.2 GHz code it also runs a 1 us supply ramp from 0 with pd low, and a power-down cycle: the clock runs from the operating point, pd (the bias's and the core's) rises at 30 ns, stays high for 2 us and falls. The frequency at each rising edge is the mean over the 8 periods that end there, and a figure is the time after the event (the ramp's end, pd's fall or en's edge) from which it stays within 0.1% of the final frequency.

Each code's judged runs take the code's own step limit. A first reference run, at a step from the survey's frequency of the nearest bands times 1.1, gives the period T, and the step is T / (n + 0.382), where n is the larger of 50 and T / 20 ps rounded up. A period then holds a whole number of steps plus 0.382, so the edges walk across the time grid instead of locking to it, and no code gets a larger step than the earlier 20 ps (band 0 keeps about 20 ps, see Tried and taken back). The reference is then run again at that step for the final frequency. The steps are 19.9, 16.3 to 16.6 and 6.4 to 9.6 ps for the three codes (Results).

The ramp and the power-down cycle each run in two parts. The first runs to 0.8 us into the ramp, or to 50 ns before pd falls, with the step left to the truncation error (at most 0.5 ns), because no judged window has begun. Its last point holds every node voltage, and the second part starts from them (`.ic` on every node and `uic`) with the supply or pd source shifted to its time and the code's step, and runs until 60 ns after the bypass opens. A bypass that does not open again after pd falls fails the run: the present cell without MTRST, the timer's reset, gives no figure (scratch run at tt, 27 °C). On the design of run A below at ss, 125 °C, a single ramp run at 20 ps from 0 took 430 CPU-seconds and gave the same figure (0.6154 us), the same bypass time (1.5967 us) and a frequency within 0.008% of the two-part run at every point compared from 1.0 to 1.75 us.

| Figure | Row | Limit |
|---|---|---|
| dco_start_supply_ramp_us, after the ramp's end | | |
| dco_start_power_down_us, after pd falls | | |
| dco_start_ramp_us, the worse of the two | dco_start_ramp | 0.3 us |
| dco_start_en_ns, after en's edge, worst of the three codes | dco_start_en | 50 ns |

The tests (tests/test_dco_start.py) give the settling rule known answers (an exponential from en or from a restart after pd), a clock that never settles or never restarts after pd must fail, the ramp row takes the worse of ramp and power-down in both orders, and the step rule keeps 50 steps a period and the 0.382 offset from 0.195 to 3.1 GHz.

### Cost

Nearly all of the bench's CPU goes into transient points at the 20 ps step limit, which the step control holds on 99% of the points. A reference run at tt, -40 °C took 3.9 Newton iterations a point and spent 25 of its 32 seconds in matrix load, which is mostly device evaluation (ngspice's rusage), so a run costs in proportion to its simulated time. We shortened two spans that no figure reads:

- The ramp's second part stops 60 ns after the bypass opens, not 150 ns. In CI's run of commit 0753478 the opening disturbed the clock for less than 30 ns at every corner. From 60 to 150 ns after it the largest window deviation was within 18 ppm of the largest from 30 to 60 ns, so the clock held one level there.
- An en run lasts 40 ns after en, or 24 of the code's periods where that is longer, instead of at least 80 ns. The latest settling in that CI run was 11.0 ns for the code near 1.2 GHz, 13.4 ns for band 63 and 93.1 ns for band 0 (ss, -40 °C), and every run now goes on at least 26 ns past its figure at every corner.

Before measuring we allowed 5 ns on each en figure (or one period of the code, where that is longer), 0.005 us on the ramp figure and on the bypass time, 50 ppm on a final frequency, and no change of band. Both changes only end a run earlier, so each figure equals the longer run's unless a window in the dropped tail lay outside the band. We recomputed the figures of that CI run's waveforms with every run cut at its new end. All six corners give the same figures, and ff, 125 °C still ends with no figure (its last window reads +0.108% instead of +0.124%). The new runs at tt and ss, -40 °C match the old ones point for point up to their new ends.

| Corner | Commit | CPU, bench's count | CPU, user + sys | Peak memory | dco_start_en_ns | dco_start_ramp_us |
|---|---|---|---|---|---|---|
| tt, -40 °C | a73e9b8 | 497.6 s | 500.4 s | 269 MB | 40.94 | 0.07702 |
| tt, -40 °C | 3dd9c48 | 439.7 s | 442.3 s | 269 MB | 40.94 | 0.07702 |
| ss, -40 °C | a73e9b8 | 580.5 s | 583.7 s | 269 MB | 93.11 | 0.2045 |
| ss, -40 °C | 3dd9c48 | 508.0 s | 510.9 s | 269 MB | 93.11 | 0.2045 |

Each pair ran side by side with `signoff sim signoff/taimen.toml dco_start --corner C --at temp=-40 --samples 0` and TAIMEN_START_WORKERS=1, on the schematic, at a load average of 7 to 10 on the 8 cores, the pair included. One deck took up to 60% more CPU in one run of a pair than in the other, and the old bench took 491 to 527 CPU-seconds in three runs at tt, so the totals compare only to about 7%. The final frequencies, bypass times and the other codes' en figures are unchanged as well.

The saving is 12% at tt and 12.5% at ss, well short of the 40% we aimed at. The ramp's second part must run at 20 ps from 0.8 us through the copy's turn-off and the bypass opening at 1.36 to 1.78 us, which is 0.62 to 1.04 us at the code near 1.2 GHz, and it is now 52% of the bench at tt and 60% at ss. A cut of 40% would leave the survey, the three references and the en runs almost nothing, so it needs an earlier bypass opening in the cell or a ramp row that ends before the opening.

Tried and taken back:

- The ramp's handover at 0.95 us instead of 0.8 us (commit 32104fb, the same commands, and `--corner tt --at temp=125` and `--corner ss --at temp=125`) saved about 20 CPU-seconds more at each corner, 4% of the bench. The clock after the ramp's end followed the old run within 20 to 40 ppm rms, window by window, which is the run-to-run scatter of 8-period windows at 42 steps a period. At ss, 125 °C the figure moved from 0.0623 to 0.0626 us, but at tt, 125 °C it went from 0.186 to 0.394 us. After the bypass opens there the clock peaks at +0.0992% with the old handover and at +0.1017% for three windows with the new one, so the row holds at that corner by 8 ppm, below the scatter between two equally good runs.
- Band 0's reference and en runs (a scratch change, the same commands) at 50 steps of the survey's band 0 period (49 ps at tt, -40 °C) saved about 25 CPU-seconds, but band 0's final frequency moved by +199 ppm at tt and by -768 ppm at ss, -40 °C, and its en figure by one period (40.9 to 37.5 ns and 93.1 to 88.0 ns).
- The survey was left alone, because its interpolated band at ff, -40 °C is 7.476, so a step or segment change could pick band 8.

With the power-down cycle and the per-code steps the bench costs about what it did. On the present cell it took 506, 455 and 375 CPU-seconds at ss, -40 °C, ss, 125 °C and ff, 125 °C, and 407 at ff, -40 °C (one worker, Results), against 508 to 580 CPU-seconds for the bench before at ss, -40 °C (above).

Step check. At ff, -40 °C, the fastest clock, the bench ran once as it stands and once with every judged deck at a quarter of its step, 2 ps at least (`python3 benches/taimen_bench.py dco_start --quarter-step` with --folder, --header and --netlist on scratch folders holding the corner's kit header and the netlist of commit 8d796ae, TAIMEN_START_WORKERS=1; 407 and 1228 CPU-seconds). The final frequencies moved by -0.040% (band 0, 4.98 against 19.93 ps), +0.033% (band 10 fine 16, 4.13 against 16.52 ps) and +0.088% (band 63, 2 against 6.43 ps). Over every judged 8-period window the largest difference was 0.090% (band 63 after en, the same shift as its final frequency), 0.043% after the ramp and 0.063% after pd, all under the figures' 0.1%. The figures moved from 0.0384 to 0.0368 us after the ramp, stayed at 0.133 us after pd, and band 0's en figure moved by one period (36.3 to 39.6 ns).

## Results

Every figure below comes from the schematic with estimated wire loads, on the netlist of commit 8d796ae, run one at a time with `signoff sim signoff/taimen.toml BENCH --corner C --at temp=T --samples 0` (dco_start with TAIMEN_START_WORKERS=1). CPU is the run's user time on the shared 8-core machine, at most two of our simulations at a time.

| Corner | f_low_ghz | f_high_ghz | overlap_min (band) | kdco_mhz (band) | dco_power_mw (at GHz) | duty_pct | window_drift_pct | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 0.2714 | 2.6031 | 0.438 (0) | 2.82 (13) | 1.692 (1.2005) | 48.7 | 2.47 | 166 s |
| ff, 1.89 V, 125 °C | 0.3854 | 2.7249 | 0.384 (55) | 3.89 (8) | 2.620 (1.2012) | 49.9 | 1.74 | 156 s |
| ff, 1.89 V, -40 °C | 0.2980 | 3.0603 | 0.406 (57) | 3.63 (10) | 1.754 (1.2014) | 47.8 | 2.61 | 172 s |
| ss, 1.71 V, -40 °C | 0.1704 | 2.1902 | 0.417 (58) | 1.96 (22) | 1.193 (1.2130) | 46.7 | 5.91 | 179 s |
| ss, 1.71 V, 125 °C | 0.2552 | 2.0663 | 0.410 (0) | 2.22 (16) | 1.687 (1.1957) | 50.8 | 6.39 | 173 s |

| Corner | sub_step_0 | sub_step_1 | sub_step_2 | sub_carry | DC: eighth, quarter, half, carry |
|---|---|---|---|---|---|
| tt, 27 °C | 0.085 | 0.202 | 0.443 | 0.228 | 0.107, 0.220, 0.460, 0.213 |
| ff, 125 °C | 0.107 | 0.218 | 0.452 | 0.230 | 0.104, 0.215, 0.454, 0.227 |
| ff, -40 °C | 0.101 | 0.217 | 0.457 | 0.200 | 0.112, 0.227, 0.470, 0.190 |
| ss, -40 °C | 0.060 | 0.181 | 0.438 | 0.209 | 0.111, 0.225, 0.466, 0.198 |
| ss, 125 °C | 0.089 | 0.200 | 0.434 | 0.250 | 0.103, 0.212, 0.449, 0.236 |

The DC column holds the same steps from operating points of the bank (scratch deck, band 1, fine 15, the change of MBP's current as each cell turns on), which the ring's settling does not touch. The dco bench reads the sub-LSB steps at band 1 in 3 ns windows after 10 ns for the first, and at ss the slow tail of the first step (see DAC settling) reads sub_step_0 up to 0.05 low. Every carry is positive, and every dco row holds. The closest is dco_overlap at ff, 125 °C, 0.384 at band 55, where the bench's 20 ps step gives about 20 steps a period and the overlap scatters by about 0.03 between two runs of the same cell (0.416 at band 62 on a netlist that differed only in MBYP2 and MT5P, which are off in this run). The core and bias draw 1.692 mW at tt near 1.2 GHz against the 2.2 mW budget.

Over the 8 mismatch samples at tt, 27 °C (`--samples 8 -j 2`, 1492 CPU-seconds for the nine runs) the least sub_carry is 0.187 (sample 7, largest 0.272) and the least overlap 0.410 (largest 0.436). f_low spans 0.259 to 0.285 GHz, f_high 2.54 to 2.69 GHz and kdco 2.65 to 3.06 MHz a code. The rows dco_overlap_mismatch and dco_sub_carry hold.

### Top band with the wire load

`signoff sim signoff/taimen.toml dco_top --corner tt,ss,ff --samples 0 -j 2` runs the row's combinations (cring = 25 fF, -40 and 125 °C), 151 CPU-seconds for the six runs.

| Corner | -40 °C | 125 °C |
|---|---|---|
| tt, 1.8 V | 1.624 GHz | 1.578 GHz |
| ss, 1.71 V | 1.344 GHz | 1.347 GHz |
| ff, 1.89 V | 1.962 GHz | 1.832 GHz |

The row holds with 11% to spare at ss. The cell before these changes gave 1.148 GHz at ss, -40 °C with the same load (scratch run of the same deck). At ss, band 63 with the load, the ring draws 333 uA (-40 °C) and 427 uA (125 °C) from MH, vring sits at 1.29 and 1.46 V, vbp at 0.80 and 0.91 V, and MH carries 1.33 and 1.09 times the bank. The cascodes keep 0.233 V (-40 °C) and 0.251 V (125 °C) and the units 0.384 and 0.336 V (scratch operating points at band 63, ss).

The deck counts 40 whole periods from 20 ns with a step of T / (n + 0.382), n at least 50, from a first run that gives the period T. At ff, -40 °C with no load, the fastest clock (3.085 GHz, 6.45 ps), the same deck at 2 ps (a quarter of the step is 1.6 ps) reads 0.088% higher, and counting from 40 ns instead of 20 ns moves the figure by 0.005%. At ss, -40 °C with the load it reads 0.010% higher at 2 ps (scratch runs of the deck).

### Start-up

`signoff sim signoff/taimen.toml dco_start --corner C --at temp=T --samples 0`, CPU by the bench's own count. The ff, -40 °C rows come from the normal run of the step check (Start-up bench), the same bench run through its script on signoff's kit header for that corner.

| Corner | Code | Final frequency | Step | After en | After the ramp's end | After pd falls | Bypass opens | CPU |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C | band 0 fine 0 | 0.17046 GHz | 19.93 ps | 95.4 ns | | | | 506 s |
| | band 22 fine 16 | 1.21532 GHz | 16.33 ps | 11.8 ns | 0.124 us | 0.224 us | 1.785 us, 1.008 us after pd | |
| | band 63 fine 31 | 2.19622 GHz | 9.04 ps | 14.4 ns | | | | |
| ss, 125 °C | band 0 fine 0 | 0.25521 GHz | 19.95 ps | 43.0 ns | | | | 455 s |
| | band 16 fine 16 | 1.19579 GHz | 16.60 ps | 7.8 ns | 0.111 us | 0.244 us | 1.598 us, 0.873 us after pd | |
| | band 63 fine 31 | 2.07474 GHz | 9.57 ps | 4.5 ns | | | | |
| ff, 125 °C | band 0 fine 0 | 0.38536 GHz | 19.90 ps | 22.6 ns | | | | 375 s |
| | band 8 fine 16 | 1.20616 GHz | 16.45 ps | 7.5 ns | 0.057 us | 0.139 us | 1.201 us, 0.542 us after pd | |
| | band 63 fine 31 | 2.74809 GHz | 7.22 ps | 0.0 ns | | | | |
| ff, -40 °C | band 0 fine 0 | 0.29794 GHz | 19.93 ps | 36.3 ns | | | | 407 s |
| | band 10 fine 16 | 1.20128 GHz | 16.52 ps | 7.5 ns | 0.038 us | 0.133 us | 1.362 us, 0.634 us after pd | |
| | band 63 fine 31 | 3.08513 GHz | 6.43 ps | 2.7 ns | | | | |

The ramp row, now the worse of the ramp and the power-down cycle, holds at the four corners run. After pd falls the bias takes about 60 ns to restart, the line charges from where it sank while pd was high (a few hundred millivolts), and at ss, 125 °C it overshoots its final level by about 0.6 mV near 0.2 us (scratch probe), which sets that corner's figure. The en row misses at ss, -40 °C as before (band 0, pending).

### Before these changes

The cell of commit 9309b69 (CI's run of that commit) gave f_low at most 0.744 GHz (ff, 125 °C), f_high at least 1.899 GHz (ss, -40 °C), 1.68 mW at tt near 1.2 GHz, sub_carry 0.040 at ss, -40 °C, and sample 1 of its mismatch run read a sub_carry of -0.110. The tables of the earlier cells follow.

All figures come from the schematic with estimated wire loads, run with `signoff sim signoff/taimen.toml dco --corner C --samples 0 --at temp=T`. CPU is the run's user time on a shared 8-core machine.

| Corner | Temperature | f_low_ghz | f_high_ghz | overlap_min (band) | kdco_mhz (band) | dco_power_mw (at GHz) | duty_pct | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 0.372 | 2.381 | 0.424 (0) | 2.48 (12) | 1.457 (1.216) | 48.3 | about 490 s |
| ff, 1.89 V | 125 °C | 0.744 | 2.660 | 0.387 (62) | 4.14 (4) | 2.199 (1.201) | 50.3 | 353 s |
| ss, 1.71 V | -40 °C | 0.195 | 1.899 | 0.450 (1) | 1.47 (25) | 1.037 (1.210) | 46.8 | 427 s |
| ss, 1.71 V | 125 °C | 0.346 | 1.953 | 0.424 (0) | 1.74 (17) | 1.449 (1.207) | 50.4 | 397 s |

| Corner | Temperature | sub_step_0 | sub_step_1 | sub_step_2 | sub_carry | window_drift_pct |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 0.122 | 0.255 | 0.497 | 0.113 | 1.18 (band 1 fine 0) |
| ff, 1.89 V | 125 °C | 0.118 | 0.232 | 0.469 | 0.189 | 0.78 |
| ss, 1.71 V | -40 °C | 0.097 | 0.251 | 0.503 | 0.040 | 0.95 |
| ss, 1.71 V | 125 °C | 0.114 | 0.240 | 0.499 | 0.136 | 0.77 |

Every dco figure run meets its row. The closest is dco_low at ff and 125 °C, 0.744 GHz against 0.8, which is the corner where the first DCO was closest too. Band 0 at 0.372 GHz and band 63 at 2.38 GHz meet the architecture's direct checks at tt (at most 0.55 GHz and at least 1.9 GHz). The core's power at 1.2 GHz is 1.46 mW at tt against its 2.2 mW budget, and reaches 2.20 mW at ff and 125 °C, where the bias current is highest. The duty stays within 45 to 55% at the four corners run. At ss and -40 °C the sub-LSB code 7 reaches 0.96 of a unit, so the carry to the next unit is only 0.04 of one, against 1/8 ideally. The sub-LSB cells' lengths were set from their ratio to a unit at tt, 27 °C, and the ratio does not hold at the cold, slow corner.

The start-up bench ran at tt, 27 °C (`signoff sim signoff/taimen.toml dco_start --corner tt --samples 0 --at temp=27`, 1029 CPU-seconds by the bench's own count, 28 minutes of wall time with one simulation at a time) and at ss, -40 °C (`--corner ss --samples 0 --at temp=-40`, 628 CPU-seconds, 11 minutes).

| Corner | Code | Final frequency | After en | After the ramp's end | Bypass opens |
|---|---|---|---|---|---|
| tt, 27 °C | band 0 fine 0 | 0.3718 GHz | 29.3 ns | not run | |
| | band 12 fine 16 | 1.2184 GHz | 7.5 ns | 0.184 us | 1.486 us |
| | band 63 fine 31 | 2.3809 GHz | 0 | not run | |
| ss, -40 °C | band 0 fine 0 | 0.1955 GHz | 93.1 ns | not run | |
| | band 25 fine 16 | 1.2108 GHz | 11.0 ns | 0.453 us | 1.804 us |
| | band 63 fine 31 | 1.8992 GHz | 13.4 ns | not run | |

The bypass times count from the start of the ramp. At tt both rows hold (0.184 us against 0.3 and 29.3 ns against 50), and the bypass opened without moving the clock out of its 0.1% band. At ss and -40 °C both rows fail: the code near 1.2 GHz needs 0.453 us after the ramp's end, and band 0 needs 93.1 ns after en. Band 0 is the slowest after en at both corners. Their causes and the fixes are in Design failures met, and the runs of the fixed design in Start-up after the fixes below.

The tt and ff dco runs used the deck from before the first window's guess went from 3.5 to 7 ns, which changes only the length of the band 0 windows, and the tt start-up run used the 30 to 60 ns reference count and 80 ns en runs.

The other corners and temperatures, and the mismatch samples, ran in CI (below). The noise bench ran at ss only.

#### CI's run

CI's `.ci/run` on a clean clone of commit debc6ce ran the dco bench at every corner and temperature and over the 8 mismatch samples at tt, and the start-up bench at every corner and temperature (schematic with estimated wire loads).

| Corner | Temperature | f_low_ghz | f_high_ghz | overlap_min | kdco_mhz (band) | dco_power_mw | duty_pct | ramp (us) | en (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 °C | 0.292 | 2.347 | 0.441 | 2.36 (14) | 1.234 | 47.3 | 0.212 | 40.9 |
| tt | 27 °C | 0.372 | 2.380 | 0.426 | 2.48 (12) | 1.456 | 48.4 | 0.184 | 29.3 |
| tt | 125 °C | 0.489 | 2.285 | 0.424 | 2.56 (10) | 1.786 | 50.2 | 0.137 | 18.2 |
| ss | -40 °C | 0.195 | 1.899 | 0.450 | 1.47 (25) | 1.036 | 46.8 | 0.453 | 93.1 |
| ss | 27 °C | 0.264 | 1.986 | 0.430 | 1.65 (20) | 1.209 | 48.5 | 0.364 | 21.6 |
| ss | 125 °C | 0.346 | 1.953 | 0.424 | 1.74 (17) | 1.449 | 50.4 | 0.630 | 25.9 |
| ff | -40 °C | 0.425 | 2.858 | 0.329 | 3.88 (7) | 1.495 | 47.8 | 0.087 | 30.1 |
| ff | 27 °C | 0.529 | 2.834 | 0.383 | 3.97 (6) | 1.829 | 48.5 | 0.074 | 18.6 |
| ff | 125 °C | 0.744 | 2.660 | 0.409 | 4.14 (4) | 2.227 | 50.3 | 0.066 | 11.9 |

Over the 8 mismatch samples at tt, 27 °C the least overlap was 0.380 (sample 8) and the largest 0.437; f_low spanned 0.344 to 0.388 GHz and kdco 2.33 to 2.64 MHz a code. Every dco row holds. The start-up after the ramp fails at ss at every temperature, and after en at ss and -40 °C only. The core's power at ff and 125 °C, 2.23 mW, is just above the 2.2 mW that the architecture budgets at tt.

#### Start-up after the fixes

`signoff sim signoff/taimen.toml dco_start --corner ss --at temp=T` (TAIMEN_START_WORKERS=1, two such runs at a time on the shared machine), schematic with estimated wire loads. Run A is the design with the start-up copy, MBYP at 16/0.35 and its 8/0.35 dummy on bypd. Run B adds the weak MT2 PMOS and drops the dummy. Run C, the committed design, is run A with MBYP at 8/0.35 and its dummy at 4/0.35.

| Run | Corner | Temperature | dco_start_ramp_us | dco_start_en_ns | Bypass opens | CPU |
|---|---|---|---|---|---|---|
| A | ss, 1.71 V | -40 °C | 0.192 | 93.1 (band 0) | not kept | 563 s |
| A | ss, 1.71 V | 125 °C | 0.615 | 25.8 (band 0) | 1.597 us | 504 s |
| B | ss, 1.71 V | -40 °C | 0.192 | 93.1 (band 0) | 1.810 us | 641 s |
| B | ss, 1.71 V | 125 °C | no figure | no figure | not printed | 553 s |
| C | ss, 1.71 V | -40 °C | 0.205 | 93.1 (band 0) | 1.783 us | 689 s |
| C | ss, 1.71 V | 125 °C | 0.062 | 25.8 (band 0) | 1.597 us | 643 s |
| C | tt, 1.8 V | -40 °C | 0.077 | 40.9 (band 0) | 1.546 us | 448 s (two simulations at a time) |

In run C the ramp row holds at both ends of ss: the clock near 1.2 GHz is within 0.1% 0.205 us after the ramp's end at -40 °C (band 25, fine 16, final 1.21084 GHz) and 0.062 us at 125 °C (band 17, final 1.20949 GHz), and the bypass opening no longer moves it out. The halved MBYP halves the channel charge of the opening edge, and the copy carries the line's charging, so the loss in speed is 0.013 us at -40 °C. In run A, at -40 °C the clock near 1.2 GHz (band 25, fine 16) is within 0.1% 0.19 us after the ramp's end, against 0.45 us before, and neither the copy's turn-off nor the bypass opening moves it out again. At 125 °C it is within 0.1% about 0.05 us after the ramp's end, but the bypass opening at 1.597 us drives the 8-period frequency to +0.117% for about 5 ns, and it then holds at +0.04%, so the figure is 0.615 us. Run B's slow bypb edge made this worse: the clock stayed +0.15% from final after the opening, so the run ended with no figure. After en, band 0 at -40 °C is unchanged at 93.1 ns, since the restorer was not changed. In run C the final frequencies near 1.2 GHz moved by +0.004% at -40 °C (1.21084 against 1.21079 GHz) and +0.049% at 125 °C (1.20949 against 1.20890 GHz) against CI's run of the first design (run A: +0.065% at 125 °C), because the bypass PMOS junctions now outweigh the NMOS ones and hold the line's operating point above nbias_d at 125 °C (0.4 mV in a scratch operating point of a close variant, against 0.9 mV below it before).

CPU is the bench's own count. CI's runs of the first design took 1107 CPU-seconds at ss, -40 °C and 1030 at ss, 125 °C with three simulations at a time on a busier machine, so most of the difference is not the bench's.

The dco bench ran once on run A's design (`signoff sim signoff/taimen.toml dco --corner ss --at temp=-40 --samples 0`, 533 CPU-seconds): f_low_ghz 0.1955, f_high_ghz 1.8994, overlap_min 0.450 (band 1), kdco_mhz 1.49 (band 25), dco_power_mw 1.037 at 1.2095 GHz, duty_pct 46.7, against 0.195, 1.899, 0.450, 1.47, 1.037 and 46.8 before. The start-up devices are off in steady state and only their junctions touch the line.

#### Start-up with the copy left running

`signoff sim signoff/taimen.toml dco_start --corner C --samples 0 --at temp=T` (TAIMEN_START_WORKERS=1, two simulations at a time), schematic with estimated wire loads. CPU is the bench's own count.

| Corner | Temperature | Code | Final frequency | After en | After the ramp's end | Bypass opens | CPU |
|---|---|---|---|---|---|---|---|
| ff, 1.89 V | 125 °C | band 0 fine 0 | 0.74404 GHz | 11.9 ns | not run | | 397 s |
| | | band 5 fine 16 | 1.26441 GHz | 7.1 ns | 0.012 us | 1.201 us | |
| | | band 63 fine 31 | 2.66027 GHz | 0.0 ns | not run | | |
| ss, 1.71 V | -40 °C | band 0 fine 0 | 0.19554 GHz | 93.1 ns | not run | | 537 s |
| | | band 25 fine 16 | 1.21084 GHz | 11.0 ns | 0.199 us | 1.783 us | |
| | | band 63 fine 31 | 1.89931 GHz | 13.4 ns | not run | | |
| tt, 1.8 V | 27 °C | band 0 fine 0 | 0.37182 GHz | 29.3 ns | not run | | 400 s |
| | | band 12 fine 16 | 1.21847 GHz | 7.5 ns | 0.032 us | 1.473 us | |
| | | band 63 fine 31 | 2.38093 GHz | 0.0 ns | not run | | |

The ramp row now holds at ff, 125 °C, where CI's run of commit 0753478 gave no figure, and at ss, -40 °C and tt, 27 °C. At ff, 125 °C the final frequency near 1.2 GHz is 1.26441 GHz against 1.2631 GHz in CI's run, because the operating point no longer has the leakage into iref. At tt, 27 °C the ramp figure fell from 0.184 to 0.032 us and at ss, -40 °C from 0.205 to 0.199 us, with the final frequencies unchanged to five digits. The tt change was not probed further. The en row still misses at ss, -40 °C (band 0, 93.1 ns), since the restorer is unchanged.

The dco bench ran once on this design at ff, -40 °C (`signoff sim signoff/taimen.toml dco --corner ff --samples 0 --at temp=-40`, 381 CPU-seconds): f_low_ghz 0.4254, f_high_ghz 2.8582, overlap_min 0.200 (band 59), kdco_mhz 3.87 (band 7), dco_power_mw 1.738 at 1.184 GHz and duty_pct 47.8, against 0.425, 2.858, 0.267 (band 59), 3.88, 1.495 and 47.8 in CI's run of the cell before the change. The power rises by the copy's current. The overlap misses the specification's 0.25 in this run (see Open points).

## DAC settling

Near 1.2 GHz the bank's step settles within the dco bench's 3 ns (window drift at most 0.52% at bands 8 to 22 at every corner run, most of it the 20 ps step's jitter on the window's end periods). The larger header gate (MBP and MH hold 112 um² of gate on vbp, against 50 um² before) slows vbp where the bank current is small, and band-sized steps in the lowest bands settle later than before. From band 1 fine 0 to fine 31 at ss, -40 °C (scratch step, 20 ps), the period is 8.9% long 5.4 ns after the code edge and 0.7% long at 8 ns, against 1.4% at 5.4 ns on the old cell. Both cells then share a slow tail of 0.2 to 0.05% over 30 ns, the clock restorer's recovery. In the dco bench the first period of a band 1 or 2 window reads 1 to 5% long (window_drift_pct 1.7 to 6.4), which lowers f(b,31) and with it the low bands' overlap, so it cannot hide a gap. The architecture's 3 ns settling therefore holds near 1.2 GHz and not for band-sized steps below about 0.5 GHz.

## Mismatch

`make dac-mismatch` (taimen/dac_mismatch.py) runs the fine DAC's Monte Carlo with the kit's mismatch models (the combined library's mismatch sections, MC_MM_SWITCH = 1, with the corner's passive corner; seeds 1 to 60) on the netlist of commit 8d796ae: beta_bias and dco_core at band 1, fine 0 with the ring parked, one operating point with each fine or sub-LSB cell turned on alone, each step read as the change of MBP's current. Steps are in units of the same die's mean fine unit, so the spread of iref between dies (6.8% at tt, 9.3% at ss, -40 °C) is left out. The carry is unit c + 1 less the three sub-LSB cells, the step from fine c with sub 7 to fine c + 1 with sub 0. The behavioural model carries these figures (DAC_SPREADS in taimen/model_bench.py).

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, -40 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C |
|---|---|---|---|---|
| one fine unit's step, sigma | 0.044 | 0.057 | 0.035 | 0.052 |
| fine_sub[2] step, mean and sigma | 0.462, 0.013 | 0.468, 0.017 | 0.451, 0.011 | 0.472, 0.016 |
| fine_sub[1] step, mean and sigma | 0.221, 0.005 | 0.226, 0.007 | 0.213, 0.004 | 0.229, 0.006 |
| fine_sub[0] step, mean and sigma | 0.108, 0.002 | 0.111, 0.003 | 0.103, 0.002 | 0.112, 0.003 |
| carry over all 31 codes, mean and sigma | 0.210, 0.046 | 0.195, 0.059 | 0.233, 0.036 | 0.187, 0.054 |
| least carry of 1860 (seed 25, fine 11 to 12 at each) | 0.069 | 0.009 | 0.123 | 0.019 |
| CPU of the 60 seeds | 148 s | 216 s | 153 s | 243 s |

No carry of the 4 × 1860 goes below zero.

The same method on the cell before these changes (0.42/2 units, 24 seeds at tt) gave a carry of 0.101 ± 0.096, as the earlier kit Monte Carlo did (0.121 ± 0.097). A unit of 0.42/8 gave 0.020 at tt, and 0.42/6 gave 0.027, but the longer units ran out of headroom at ss, 125 °C and slowed the line's start-up (see Design failures met). The carry's sigma at ss, -40 °C leaves the mean 3.3 sigma above zero, and at tt 4.6 sigma.

The eight mismatch samples of the dco bench are in Results.

## Gain

The tuning curve is concave, so the gain is highest in the low bands, and a corner that reaches 1.2 GHz in a lower band shows a larger gain. From the dco runs in Results:

| Corner | Band 0 | Band 8 | Band 12 | Band 32 | Band 63 | At 1.2 GHz |
|---|---|---|---|---|---|---|
| tt, 27 °C | 6.41 | 3.41 | 2.91 | 1.84 | 0.99 | 2.82 MHz, 23 ps |
| ff, 125 °C | 8.12 | 3.89 | 3.30 | 1.84 | 0.48 | 3.89 MHz, 32 ps |
| ff, -40 °C | 7.36 | 3.94 | 3.39 | 2.18 | 1.52 | 3.63 MHz, 30 ps |
| ss, -40 °C | 4.70 | 2.82 | 2.47 | 1.64 | 1.10 | 1.96 MHz, 16 ps |
| ss, 125 °C | 5.84 | 2.99 | 2.53 | 1.41 | 0.37 | 2.22 MHz, 19 ps |

The band columns are MHz a fine code. The last column gives Kdco by the rule of kdco_mhz and the drift that one fine code causes in one 10 ns reference cycle. Against the old cell the gain near 1.2 GHz rose by 14% at tt and 33% at ss, -40 °C and fell by 6% at ff, 125 °C, because the header's ratio no longer rises in weak inversion at the fast corner and no longer falls at the slow one, so the spread over the corners shrinks from 2.8 to 2.0 times. One step of fine_sub[0] is 0.10 to 0.11 of that (2.5 ps at tt, 3.4 ps at ff, 125 °C).

## Noise estimate

The estimate and the noise bench's run below are of the cell before the changes of commit 8d796ae (0.42/2 units, MCNB on the line, the 4/0.35 header). The present cell's filter corner is 3.1 kHz instead of 1.5 kHz at ss, 125 °C, and its header and units are longer; its noise has not been estimated yet.

taimen/dco_noise.py estimates the DCO's frequency noise by source, because ngspice has no periodic noise analysis and its devices are silent in transient. Paired charge kicks of opposite sign on n1, n2, n3 and vring in one transient give the impulse sensitivity function of each node. .noise at 32 bias points of the cycle gives the ring devices' noise, and .noise at the operating point gives that of the header, bank, mirror, filter and bias into vring. The kit's poly resistors are noiseless in ngspice's .noise (their body is a voltage-dependent expression), so their 4kT/R is added through their own transfer. The estimate writes a table of one-sided frequency noise by source, which the noise bench reads.

The noise bench ran once, as `signoff sim signoff/taimen.toml noise --corner ss` (schematic with estimated wire loads, ss, 1.71 V, 125 °C). It trims the loop at N = 12 to band 17, fine 10, sub 2 (1.1999 GHz), runs the estimate there and then the quantised behavioural model with seeded noise of each source alone and of all together. It took 1849 CPU-seconds by its own count (1552 in the block runs and the estimate, 297 in the model) and 23 minutes of wall time, two simulations at a time.

| Source | Devices | L(100 kHz) | L(1 MHz) | L(10 MHz) | Jitter of the table |
|---|---|---|---|---|---|
| ring_thermal | the six ring devices, white part | -75.4 | -95.4 | -115.4 | 2.79 ps |
| ring_flicker | the six ring devices, 1/f part | -69.8 | -99.4 | -128.6 | 2.24 ps |
| header | MH, MBP | -67.4 | -92.4 | -113.9 | 4.18 ps |
| bank | units, cascodes, switches, RBANK | -68.5 | -92.4 | -113.4 | 4.11 ps |
| mirror | MREF, MCOPY, MNB, bypass, RD0 to RD2, cascode divider | -95.1 | -116.0 | -143.2 | 0.24 ps |
| filter | RFILT0 to RFILT3 | -86.2 | -125.6 | -161.4 | 0.46 ps |
| bias | beta_bias | -83.8 | -128.7 | -185.4 | 1.05 ps |
| other | the rest | -115.0 | -135.8 | -151.1 | 0.04 ps |
| all | | -63.3 | -88.1 | -109.3 | 6.97 ps |

L is in dBc/Hz. The table's jitter integrates from 10 kHz to 50 MHz after an ideal first-order loop high-pass at 2 MHz. The header and the bank units set the noise, and the filter leaves the bias and its mirror at about 1 ps together. The tap inverters draw their current from vring too, but their noise is not in the estimate (their operating-point noise falls in the dropped ring group, and they are not among the cyclostationary devices).

In the model the loop gave jitter_ps = 12.46 ps against the 15 ps row. Each source alone gave the figures below, every one on top of the 8.79 ps quantisation floor, which is the noiseless run's TDC and code quantisation and is deterministic.

| Model run | jitter_ps |
|---|---|
| all sources | 12.46 |
| ring_thermal | 8.85 |
| ring_flicker | 9.76 |
| header | 11.04 |
| bank | 10.22 |
| mirror | 8.74 |
| filter | 8.91 |
| bias | 10.33 |
| other | 8.98 |
| reference | 9.10 |
| none (quantisation floor) | 8.79 |

Without the floor the random part is about 8.8 ps (the root of the difference of squares). The noise bench was not run at tt or ff.

## Cost

Nearly every time point lies on the step limit, so a run costs its simulated time over its step. The previous bench (commit 13a1af5) ran all 64 bands at fine 0 and 31 in one transient of 1.16 us at a 20 ps limit, 17.5 steps a period at the top bands at ff, -40 °C, which read 0.36 to 0.81% low with ±0.2% scatter, so band 59's overlap read 0.200 to 0.267 from run to run. This bench simulates 0.57 us at ff, -40 °C, its short runs included. CPU is user time of `ngspice -b` on signoff's decks of the runs below, both benches side by side in scratch folders, this one at commit a29a3a9 (commit f4884f7's longer short runs add about 1100 time points).

| Corner | Previous bench | This bench | Ratio | Peak memory, previous and this |
|---|---|---|---|---|
| ff, 1.89 V, -40 °C | 159 s | 111 s | 0.70 | 265, 251 MB |
| tt, 1.8 V, 27 °C | 162 s | 107 s | 0.66 | 265, 251 MB |

The bench's runs, `signoff sim signoff/taimen.toml dco --corner C --at temp=T --samples 0`, one at a time, on the schematic of the present cell (CPU is the user time of the command). The first three ran on commit a29a3a9. Commit f4884f7 lengthened the short runs after ss, -40 °C failed, and gave the same figures at ff, -40 °C (119 s); the last two ran on it and on a29a3a9 respectively.

| Corner | f_low_ghz | f_high_ghz | overlap_min (band) | kdco_mhz (band) | sub_step_0, 1, 2, sub_carry | dco_power_mw (at GHz) | duty_pct | steps_min | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ff, -40 °C | 0.4254 | 2.8777 | 0.428 (0) | 3.874 (7) | 0.134, 0.267, 0.502, 0.100 | 1.761 (1.184) | 47.78 | 52.6 | 118 s |
| tt, 27 °C | 0.3719 | 2.3917 | 0.427 (0) | 2.483 (12) | 0.126, 0.254, 0.500, 0.115 | 1.681 (1.217) | 48.27 | 52.5 | 107 s |
| ss, 125 °C | 0.3467 | 1.9604 | 0.425 (0) | 1.736 (17) | 0.111, 0.245, 0.503, 0.128 | 1.677 (1.209) | 50.57 | 52.2 | 90 s |
| ss, -40 °C | 0.1954 | 1.9024 | 0.447 (0) | 1.482 (25) | 0.098, 0.252, 0.502, 0.038 | 1.179 (1.210) | 46.68 | 53.5 | 101 s |
| ff, 125 °C | 0.7441 | 2.6805 | 0.434 (0) | 4.154 (4) | 0.110, 0.235, 0.473, 0.178 | 2.608 (1.198) | 49.91 | 52.1 | 106 s |

Every dco row holds. On the same cell the previous bench gave 0.200 (band 59), 2.8582 GHz and 1.738 mW at ff, -40 °C; the power now spans whole periods. We hold each check below to these tolerances: 0.1% on f_low_ghz, f_high_ghz and power_at_ghz (under half of one count of the frequency check), 0.01 on overlap_min (the row's margin is 0.17), 0.5% on kdco_mhz and dco_power_mw, 0.01 of a unit on the sub-LSB shares and 0.2 points on duty_pct.

**Time grid.** At ff, -40 °C the deck of commit a29a3a9 with every run at a quarter of its step or 2 ps, whichever is larger (run b at 2 ps, 174 steps a period at band 63; scratch copy, 355 CPU-seconds), against the signoff run above. The top bands read 0.07 to 0.08% low at the bench's step, trap's error at 53 steps a period, common to the bands of each overlap.

| Figure | Difference, bench less quarter step |
|---|---|
| f_low_ghz, f_high_ghz | +0.009%, -0.080% |
| overlap_min | -0.0001, and at most 0.0025 (band 47) over the class bands |
| kdco_mhz | -0.10% |
| sub-LSB shares | at most 0.004 |
| dco_power_mw, power_at_ghz | -0.26%, -0.02% |
| duty_pct | -0.02 points |

**Cut against full.** The full run is the previous bench's deck (every band at fine 0 and 31 in one transient), written by commit 13a1af5's `benches/dco_post.py --deck` with its step at 1/52.6 of band 63's period in the signoff run above, in a scratch folder on signoff's header of that corner. Its least overlap lies at band 0, an end band of class 0, at every corner.

| Corner | Full run's step, CPU | Least overlap, full and cut (band) | Largest class-band difference | Largest frequency difference | Other figures |
|---|---|---|---|---|---|
| ff, -40 °C | 6.61 ps, 382 s | 0.4287, 0.4283 (0) | +0.0044 (31) | 280 ppm | within tolerance; sub shares 0.004 |
| tt, 27 °C | 7.95 ps, 349 s | 0.4264, 0.4271 (0) | +0.0051 (31) | 350 ppm | within tolerance; sub shares 0.003 |
| ss, 125 °C | 9.70 ps, 280 s | 0.4235, 0.4251 (0) | +0.0082 (47) | 870 ppm (band 1 fine 0) | within tolerance; sub_carry 0.0086 |

The class bands right after a jump (31 and 47) differ most: 10 ns after a jump of 15 or 16 bands the clock is still 100 to 230 ppm from where the full run, one band at a time, finds it.

## Open points

- Kdco near 1.2 GHz is 1.96 MHz a code at ss, -40 °C, 2.82 at tt and 3.89 at ff, 125 °C, above the architecture's 1 to 1.5. The sub-LSB cells divide the step that the loop sees by about nine.
- The nominal sub-LSB carry is 0.19 to 0.24 of a unit, not 1/8, by the stacks' own loss (see Design). Units built as two-device stacks would shrink that loss but double the bank's device count; that has not been simulated.
- Band-sized DAC steps below about 0.5 GHz settle in about 8 ns, a nanosecond or two later than on the old cell.
- Band 63 reaches 3.06 to 3.09 GHz at ff, -40 °C on the schematic, above the 3 GHz at which the rows counter_fast and divider_ratios_fast are checked. There the counter counts right at 3.2 GHz and the divider divides to 4.375 GHz (doc/notes/edge_counter.md, doc/notes/divider.md, scratch runs). The drawn ring's wire load will lower it.
- Band 0 after en at ss, -40 °C still misses 50 ns (95.4 ns, pending after three recorded attempts; see Design failures met), and at tt, -40 °C it now takes 52.3 ns against 40.9 ns on the cell of commit 9309b69 (CI's run of commit ed0613c), not worked on. The restorer's recovery sets it, and the figure's 8-period window alone takes 47 ns there.
- Not run on this cell: the dco bench at 27 °C at ss and ff and at -40 and 125 °C at tt, the start-up bench at tt and at 27 °C, and the noise bench. The filter's corner moved from 1.5 to 3.1 kHz and the header and units changed, so the noise estimate below is of the old cell.

## Design failures met

- Band 63 at fine 31 with 25 fF on each ring node reached 1.15 GHz at ss, -40 °C on the cell of commit 13a1af5 (scratch run of the dco_top deck), against 1.21 GHz. The 4/0.35 header's ratio fell from 1.76 at tt to 1.08 at ss and band 63 (and rose to 5.8 at band 0 at ff, 125 °C, where the diode sat in weak inversion), and the minimum standard-threshold switches ran saturated at band 63, holding the cell node a threshold below vdd and the cascodes at 0.145 V. The header went to 8/0.7 at 3:2 and the switches to lvt, the coarse ones 0.84 wide: 1.34 GHz, cascodes at 0.23 V or more.
- The start-up timer never re-armed: nothing emptied tmr when pd rose, so after a power-down the bypass stayed open and the line restarted behind the 10 MOhm filter. MTRST now empties tmr while pd is high, and the start-up bench's power-down cycle judges the restart by the ramp row.
- The sub-LSB carry went backwards on some dies (kit Monte Carlo: 0.121 ± 0.097 of a unit at tt, 0.054 ± 0.120 at ss, -40 °C), because one 0.42/2 unit varies by about 10%, and the long single sub-LSB devices tracked the unit only at tt (sub_carry 0.040 at ss, -40 °C). Units of 0.42/4 and sub-LSB stacks of the unit device give 0.210 ± 0.046 at tt and 0.195 ± 0.059 at ss, -40 °C.
- Fine cells of sixteen 0.42/2 devices (four stacks of four) carried 0.85 to 0.94 of a coarse unit over the corners (operating points), which breaks the equal units that the fit's table assumes. Dropped for longer units in the whole bank.
- Units of 0.42/8 gave a carry of 0.189 ± 0.020 at tt (24 seeds), but at ss, 125 °C and band 63 the units ran in triode (0.26 V across them against 0.33 V to saturate), and the line's larger gate slowed the start-up at ss, -40 °C to 0.46 us after the ramp and 0.51 us after pd (signoff run), and 0.31 and 0.37 us with MCNB removed (scratch runs). 0.42/6 gave 0.285 us after pd. Kept: 0.42/4, the tail segments cut from 13.3 to 9.3 um, and no MCNB.
- With the smaller line, the start-up copy's release moved the clock by +0.11% at ss, 125 °C (0.36 us after the ramp, 0.64 us after pd, signoff run) and at ff, 125 °C (0.40 us after pd, scratch run). MT5P at 0.42/16 alone left 0.08% at ss and 0.11% at ff, and a 34 fF MOS capacitor on cpyb on top of that 0.100% at ff. MCNB at 300 um² gave 0.215 us after pd at ss, 125 °C but 0.252 us at ss, -40 °C. Kept: MBYP2 at 4/0.35 with MT5P at 0.42/16 (0.244 us at ss, 125 °C, 0.139 us at ff, 125 °C).
- Start-up after the supply ramp at ss (CI's run: 0.453 us at -40 °C, 0.364 us at 27 °C, 0.630 us at 125 °C, against 0.3 us). Probed in a scratch run of the ramp at ss, -40 °C: iref is final by 1.0 us, but the gate line (nbias_d and nbias together) settles with a time constant of 72 ns, because it charges through the diode's own impedance (about 3 kOhm, mostly its degeneration) and the bypass (about 3.7 kOhm, the NMOS half is 48 kOhm there) into about 12 pF. At 125 °C two more effects appear. The operating point's line sits 0.9 mV below nbias_d, because junction leakage of the lvt NMOS bypass and its dummy (about 90 pA) flows through the 10 MOhm filter, so the clock settles 0.065% above the final frequency while the bypass is closed. When the bypass opens, the fast bypb edge turns MBYP off while its dummy, on the slow byp edge, has long been on, and the NMOS dummy turns on with that fast edge, which kicked the clock by a further 0.035%.
- Second attempt: MBYP at 16/0.35 with an 8/0.35 dummy (scratch single runs at ss). At -40 °C the time constant fell to 48 ns and the clock was within 0.1% 0.32 us after the ramp. At 125 °C the leakage offset fell to 0.57 mV, because the PMOS junctions leak the other way, but the larger PMOS kicked the clock by 0.07% when the bypass opened, and the run failed.
- Third attempt, kept: no NMOS dummy, the PMOS dummy on its own inverter (bypd) so it switches with MBYP, and the start-up copy of the mirror and diode with its own earlier timer trip (see Design). Turning the copy off with the bypass edge instead gave a 0.15 to 0.3% excursion for about 10 ns at the opening (0.84 us at -40 °C and 0.64 us at 125 °C by the figure's rule). An earlier trip with a fast cpyb edge and a dummy on MBYP2 moved the excursion to the copy's turn-off, 0.107% at -40 °C, and the slow cpyb edge without the dummy brought that down to 0.05% (scratch runs). With these the ramp row held at ss, -40 °C (0.192 us) but not at ss, 125 °C (0.615 us), where the 16/0.35 main bypass's own opening still drove the clock 0.117% off for about 5 ns (signoff run A). MBYP at 8/0.35 with a 4/0.35 dummy (run C) removed that, and the row holds at both ends of ss.
- Start-up after the ramp at ff, 125 °C (CI's run of commit 0753478: no figure, the clock near 1.2 GHz 0.10 to 0.13% above the reference run from 1.0 us to the run's end). The suspected leakage of the copy's junctions into the filtered line is not the cause, because the line sits 0.115 mV below nbias_d in the operating point with or without the copy switched in. A scratch ramp from 0 (band 5 fine 16, 20 ps steps, 351 CPU-seconds), compared with the operating point, showed iref 0.76 mV low and nbias_d and the line 1.9 to 2.1 mV high from the copy's turn-off on, so the difference came through iref. The copy was then switched at its gate by a pass gate (MICN, lvt NMOS 0.42/0.15, and MICP, lvt PMOS 0.42/0.35) from iref to icp, and MIOFF (0.42/20) pulled icp to vdd once the bypass opened. In the operating point icp sat at 1.81 V and MICP, its gate at vdd, leaked 0.11 uA from icp into iref, so MCOPY's current was smaller. In the ramp icp floats near iref until the bypass opens and MIOFF has pulled it up only after about a microsecond, so the ramp settles to the line without the leak and the filter's 80 us time constant keeps it there. An operating point without MICP puts iref and nbias_d within 0.1 mV of the ramp's, and one without MICN changes nothing.
- First fix, a standard-threshold MICP (0.02 nA of leakage): ff, 125 °C gave 0.015 us, but ss, -40 °C gave 0.598 us. There iref sits at 0.83 V, so that PMOS is off and icp followed iref through MICN alone. As cpy fell ahead of cpyb, MICN let go, icp floated 0.5 mV low for about 0.1 us, and the copy drove the line and the clock up to +0.1% just before MBYP2 opened (scratch ramp).
- Second fix, a T switch (two lvt PMOS in series, their middle node pulled to vss by an NMOS on bypb once the bypass opens, 0.6 pA into iref): ff, 125 °C gave 0.016 us and ss, -40 °C 0.202 us, but at tt, 27 °C the ramp's first operating point, at vdd = 0, converged with nbias at -0.89 V and nbias_d at -0.75 V, and the ring hardly ran in the ramp, so the bench gave no figure. The operating point of the design before the copy's switch was changed, and of the kept one, converges to 0 V there. No cause in the circuit was found, so the switch was dropped.
- Kept fix: MCOPY2's gate on iref, the copy always running, and MICN, MICP and MIOFF removed (see Design and Start-up with the copy left running).
- A weak MT2 PMOS (0.42/8) with no dummy, to open the main bypass slowly as well, left the clock 0.15% off after the opening at ss, 125 °C, and was dropped.
- Start-up after en at band 0, ss, -40 °C (CI's run: 93.1 ns against 50 ns). Probed in a scratch en run: the bias nodes, vbp and vring are final within 20 ns, but the restorer's self-bias is not. While parked, ac and b1 sit near 0.31 V and tap3 at 0 V. When the ring starts, tap3's mean rises to 0.65 V and the voltage across CC has to change by 0.2 V, and the current through RF that does it flows through CC out of tap3, so out of vring. At band 0 the ring draws only about 7 uA, so the 0.1 to 0.6 uA through RF slowed the ring by up to 2.7%, decaying with RF's time constant of about 14 ns. The frequency error followed (b1 - ac) within a few percent over the whole run.
- Restorer variants in scratch en runs at band 0, ss, -40 °C (8-period windows unless said): the restorer left biased while parked, still 0.13% slow at the end of the 123 ns run (worse, ac then starts at the trip point while tap3 starts at 0); ac pulled to vss while parked, 71.6 ns (the error halves and changes sign); vring left up while parked with only n1 held low, settled at once but MSTOP1 then has to carry the whole header current, and it lost the ring at band 63 at ff, 125 °C (n1 at 0.82 V in the operating point) and needed 4 um, which slowed the ring by 3.5%; CC at 2.5 x 2.5 um with RF four times longer, 52.3 ns (26.7 ns with 2-period windows), but the clock never started from the operating point at band 25, ss, -40 °C, and neither did it with CC at 3.5 x 3.5 um and RF twice as long. The restorer was left as it was.
- Third attempt on en at band 0, ss, -40 °C, in scratch en runs on the design with the standard-threshold MICP (band 0, fine 0, 8-period windows, against a final frequency from a run of the same netlist):
  - The restorer's equilibrium is set by the ring's waveform. The header starves only the rising edges, so at band 0 n3 rises slowly and falls fast, and tap3 is high for about 92% of each period. Running, ac sits at 0.765 V and tap3's mean at 0.655 V, so CC holds 0.11 V against 0.31 V while parked. At band 25 tap3's mean is half of vring and CC holds 0.20 V. The charge for band 0 comes out of vring, and the ring itself (n1) runs 2.6% slow in its first periods.
  - ac shorted to b1 by a transmission gate for about 5 and 7 ns after en (an RC delay on en), with the NAND held by the delayed en: 98.4 and 103.5 ns. The short only puts ac at the trip point, and the equilibrium above still has to be reached through RF.
  - RF at 100 kOhm: 72.5 ns. At 50 kOhm RF's feedback swamps the coupled swing and the clock stops after 7 edges.
  - RF at 100 and 125 kOhm with ac pulled to vss while parked: 71.4 and 61.3 ns. ac starts below the swing, so the first clock edges are missed and the first window is 19 to 33% long.
  - MB1N widened from 0.5 to 1, 1.5 and 2 um, with ac pulled to vss while parked, to bring the trip point to tap3's mean at band 0: the error changes sign and peaks at +0.3 to +0.4%, about 67 to 77 ns.
  - tap3 on its own supply (vtap) from a 1 um lvt PMOS on vbp, pulled to vss while parked: the ring is within 0.04% of its final period from its third period, because the restorer's charge no longer comes from vring. The figure is 55.0 ns, because tap3 then swings only 0.35 to 0.44 V at band 0, the restorer starts toggling about 19 ns after en, and the first clock edge, when en rises, is not a ring edge. With a 2 um PMOS vtap rose to 0.81 V, above vring, and tap3 drifted for the whole run. Moving tap3 off vring also raises band 0 by 1.8% (ff, 125 °C has 7% of margin to the dco_low row) and has not been run in the dco bench, so it was not taken.
  - The ring and the restorer left running while en is low (no MSTOP1, MSTOP2 or MB1EN switching): the operating point puts the ring at its balance point, and the en run, which has no kick, starts it about 11 ns after the run begins and ends 0.38% off. The bench cannot judge this design as it stands.
  - Best figure of this attempt: 55.0 ns (tap3 on its own supply). The row stays pending with its three attempts.
- The figure's 8-period window is 41 ns long at band 0 at ss, -40 °C, so the window that holds the first clock edge after en ends about 47 ns after en whatever the ring does. Band 0 can therefore only meet 50 ns there if the ring is on frequency from its second period.
- Units of 0.47 uA (an 8:1 copy of iref into the diode, base of 30 units) put 1.2 GHz at band 8 at tt, 27 °C with 3.29 MHz a code and 1.74 mW, and at band 12 at ss, 125 °C with 2.27 MHz a code (signoff runs of that cut). The unit came down to 0.36 uA with a 6:1 copy, a base of 24 units and the tail segments lengthened from 10 to 13.3 um to keep their drop, which gave 2.48 MHz a code at band 12 and 1.46 mW at tt.
- A copy of iref on the cascode gates carried the bias's noise past the filter onto the unit drains. The gates now sit on a divider of vdd. No figure of that version is kept.
- The operating point did not converge at ss and -40 °C, because Newton steps on the 10 MOhm filter's inner nodes overflowed the kit's resistor expression. Every deck of the DCO now sets rshunt = 1e12, which moves the filtered line by about 10 uV.
- At ss and -40 °C band 0 runs at 0.195 GHz, a 5.1 ns period, which three windows did not hold. The start-up survey's first window (20 to 30 ns) found 4 edges, the start-up reference count (30 to 60 ns) found 6 of the 8 it needs, and the dco bench's first window, sized from a 3.5 ns guess, held 3 rising edges (signoff runs at ss, -40 °C). The survey now counts band 0 from 10 ns in 16 ns segments with 4 edges at least, the reference counts from 30 to 90 ns, an en run lasts 24 of the code's periods at least, and the dco bench's first guess is 7 ns.
- A dco run at ff failed with "coarse0 reads 1.89 V at band 0 fine 0", because it used a deck generated before the schedule put band 0 first. The test that compares benches/dco.sp with the generator's output catches such a deck.
- In the first bench order of this design the sub-LSB windows came first and band 0 followed a step down from band 1 at fine 16, which halves the current and settled slowest. Band 0 now comes first, and the first sub-LSB window gets 10 ns.
- A header and footer on each stage, at the rails (first DCO). Each stage's header drain and inverter source formed a charge reservoir, and at low current the ring oscillated with a small swing near mid-rail at a frequency set by the inverters, which rose as the current fell (1.56 GHz at 6.8 uA, 1.23 GHz at 20 uA, scratch sweep at tt, 27 °C). The ring has one shared header and a virtual supply.
- Source switches in the bank, with every unit drain on vbp (first DCO). vbp carried about 2.6 pF of drains and each switching source kicked the gate line, which recovered in about 50 ns, so band 63 read below band 32 in static runs 60 ns after enable (0.90 against 0.95 GHz, tt, 27 °C). The units stay on and are steered.
- Steered fine cells that dumped into vdd through a PMOS on the same gate (first DCO). The cell node swung 0.6 V and only the unit current could pull it back, so a fine step took effect 8 ns late (scratch step, tt, 27 °C) and the first full bench gave overlap_min = -102. The complementary NMOS pair with a local inverter, whose gate coupling into the cell node cancels, cut that to 2.3 ns.
- A base current from a 1 um long device carried 37 uA where the unit ratio said 57 uA, because of the length-dependent threshold (first DCO). The base uses the unit length.
- The undegenerated bank mirror of the first DCO moved the ring current by about 1% per mV of gate line, so the bias's noise reached the ring through the line's pole near 4 MHz and the first DCO's noise estimate put the bias alone at 38.6 ps (ss, 125 °C). The bank is now degenerated and its line filtered.
