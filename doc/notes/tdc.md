# TDC

The TDC is a 16-stage flash converter on a pair of complementary delay lines. The reference is split into a true and a complement copy, which run down two identical inverter lines side by side. Sense amplifier i compares tap i of one line with tap i of the other, so every bit resolves at the point where the two taps cross, and the taps always cross at the same level. fb, buffered inside, clocks all 16 sense amplifiers at once, and a NAND latch behind each one holds its bit until the next fb edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| ref | in | buffered reference, rising edge measured. One 0.42/0.84 um inverter, about 2 fF |
| fb | in | divider output, rising edge samples. One 1/2 um inverter, about 5 fF. Must stay high for 0.22 ns or more |
| q[15:0] | out | thermometer code from q[0]. Each bit is a NAND latch output and drives a standard-cell input and its wire |

q[i] is high when the rising reference edge had passed tap i at the rising edge of fb. The count of ones rises with the delay of fb after ref, so e = ones(q) - 8 is positive when fb is late. The bits change only in the first 0.43 ns after fb rises (ss), then hold until the next fb rising edge. When the falling reference edge is inside the lines at fb, the pattern has leading zeros, and the logic reads it as saturated.

## Design

- Split. ref drives one small inverter. Its output feeds the true line through an inverter and the complement line through an always-on pass gate of the same size, which has about the same delay. Three entry stages with weak cross-coupled inverters bring the two copies into step before tap 0. With three entry stages tap 0 of line a is the inverted copy, so bit i takes the rising tap from line a when i is odd and from line b when i is even.
- Lines. Each step is one inverter (nfet_01v8_lvt 1.0 um, pfet_01v8 2.4 um). Every tap pair carries two cross-coupled 0.42 um NMOS pull-downs. These hold the crossing of the two taps at about 0.83 V at every tap and corner, whichever line is a few ps early. Without them, a few ps of skew between the lines moves the crossing level up at even taps and down at odd ones, and the decision time of the sense amplifier follows that level. The last nodes carry a dummy gate.
- Tap wires. Stage i of both lines sits above sense amplifier i at the amplifier's pitch of about 6 um, so each tap has about 6 um of met1 to the next stage and 10 um down to its amplifier, about 2 fF with its neighbours (Cw_tap_a, Cw_tap_b). Both taps of a bit run the same length, so the lines stay in step. The last nodes carry 0.7 fF, their run to the dummy gate alone.
- The step is 33 ps at tt, 43 ps at ss and 27 ps at ff with the tap wires, against 27, 35 and 22 ps without them. The line load is mostly gate capacitance of the next stage and the pull-downs, with the 2 fF of wire about a quarter of it, which varies less over corners than the drive, so the slow-to-fast ratio is 1.6 rather than the 2.7 that the plan assumed.
- Sample clock. Two inverters (1/2 um, then 4/8 um) drive the net sample across all 16 sense amplifiers (Cw_sample 15 fF for about 100 um of wire). fb to sample takes about 93 ps at tt.
- Sense amplifiers. StrongARM latches with 0.42 um input devices, to keep the line load small, and a 1 um tail. An always-on 0.42 um NMOS bridges the two input drains. The taps keep moving after the sample, so the input device of the low side can turn off and leave that side floating at 0.3 to 0.6 V. The bridge gives it a path to ground through the other input, and the decision holds.
- Output latch. A NAND latch, set by the side that falls when the reference edge has passed. q is taken from the set NAND directly, which puts one gate between the sense amplifier and q.

## Bench

benches/tdc.sp runs one transient. The reference (1.8 ns period, 50% duty) and fb each come from a pulse source through sky130_fd_sc_hd__clkbuf_4, and each q drives a sky130_fd_sc_hd__inv_1. fb runs 8 ps slower per period than the reference, so its offset walks from 20 ps to 820 ps in 101 periods, past the last transition at ss (about 770 ps). The falling reference edge enters the lines half a period (0.9 ns) after the rising one, so it stays out of them for the whole walk, and it leaves the last tap before the next rising edge. One extra fb pulse before the walk lands at about 870 ps and sets all 16 bits, so the first step of the walk clears them all and the bench sees q fall as well as rise.

taimen/tdc_sweep.py reads the pin waveforms (wrdata file tdc_sweep.txt). For each fb edge it takes the offset from the nearest reference edge, both at mid-supply on the cell pins, and the ones count of q 20 ps before the next fb edge. Offsets are taken from a straight line through the measured ones, which removes the scatter of interpolating sparse time points. The transition to k ones lies half-way between the last sample below k and the first at k or more.

| Figure | Meaning |
|---|---|
| tdc_step_ps | mean step, (transition 16 - transition 1)/15 |
| tdc_mid_ps | fb minus ref at the middle of count 8, half-way between the 7-to-8 and 8-to-9 transitions |
| tdc_dnl_max | largest step deviation, in LSB |
| tdc_resolve_ps | fb rising edge to the last crossing of any q, worst sample |
| tdc_edge01_ps to tdc_edge16_ps | the 16 transitions, for the model fit |
| tdc_bubbles, tdc_disorder | samples that are not a thermometer, and samples out of order with the offset |
| tdc_power_mw | energy of one reference cycle times 100 MHz |

The transient has a 10 ps step limit. With ngspice's default tolerances the transitions at ss came 30 to 45 ps late (checked against runs with reltol = 1e-4 and with the 10 ps limit, which agree within 0.2 ps). The walk steps 8 ps, so a single transition is placed within ±4 ps, and tdc_dnl_max carries up to 0.3 LSB of that quantisation at tt (0.37 at ff). The mean step is good to about 0.5 ps.

## Results

The rows come from the schematic with the tap wires, run with `signoff sim signoff/taimen.toml tdc --corner C` on commit 3dc388a, each at its corner's own temperature. CPU is the user time of the whole command on the shared machine.

| Corner | Temperature | tdc_step_ps | tdc_mid_ps | tdc_dnl_max | tdc_resolve_ps | tdc_power_mw | CPU |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 33.1 | 335 | 0.21 | 273 | 0.202 | 81 s |
| ss, 1.71 V | 125 °C | 42.7 | 453 | 0.13 | 427 | 0.185 | 74 s |
| ff, 1.89 V | -40 °C | 27.2 | 266 | 0.18 | 211 | 0.222 | 79 s |

Every run gave a clean thermometer (no bubbles, no disorder), and every tdc row holds. The step deviations are within the 8 ps quantisation of the walk. The power budget is 0.35 mW at tt.

The model's fit finds each transition to 1 ps (doc/notes/model.md). Its run at ss, 125 °C (a scratch call of taimen.fit.tdc_thresholds with signoff's ss header and the cell netlists, commit 8f0c71e) put the 16 transitions at 124.5, 173.5, 213.5, 258.5, 300.5, 343.5, 386.5, 429.5, 472.5, 515.5, 558.5, 600.5, 643.5, 687.5, 729.5 and 772.5 ps. That is a mean step of 43.2 ps and a middle of 451.0 ps, with real step errors up to 3.7 ps off the straight line (the first step is 49 ps wide, the second 40 ps), which the 8 ps walk cannot see.

In lock fb comes tdc_mid_ps after the reference edge, so at ss the word is ready 0.88 ns after it, and 1.2 ns with fb at the last transition. The retimer's row holds ckr to at least 1.5 DCO periods (1.25 ns at 1.2 GHz) after the reference edge (doc/notes/retimer.md).

Without the tap wires, scratch copies of the 1.6 ns bench gave these figures. The crossings have not been run again with the wires.

| Corner | Temperature | tdc_step_ps | tdc_mid_ps | tdc_dnl_max | tdc_resolve_ps | tdc_power_mw |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 26.7 | 283 | 0.20 | 243 | 0.178 |
| ss, 1.71 V | 125 °C | 35.2 | 385 | 0.14 | 404 | 0.164 |
| ff, 1.89 V | -40 °C | 21.9 | 226 | 0.27 | 204 | 0.195 |
| ss, 1.71 V | -40 °C | 33.1 | 352 | 0.21 | 349 | 0.151 |
| ff, 1.71 V | 125 °C | 26.7 | 279 | 0.20 | 250 | 0.174 |

A scratch walk at ss in 2.5 ps steps over transitions 13 to 15 (without the wires), with reltol = 1e-4, gave steps of 35.2 and 35.0 ps, and a scratch run at ss, 125 °C with fb high for 0.22 ns gave the same counts as the bench over a 24 ps walk, and a resolve time of 364 ps.

## Design failures met

- A single inverter line, with each bit comparing neighbouring taps, read bits in pairs (scratch sweep, ss, 125 °C). A tap and the next one cross at the end of the input's swing, at 1.44 V for one pair and 0.18 V for the next, and at 0.18 V both input devices of the sense amplifier are off. We moved to two complementary lines and compare each tap with its complement.
- With two free-running lines, steps alternated between about 20 and 30 ps (scratch sweep, tt, 27 °C, 5 ps step limit). The complement line lagged by 5 ps, so the taps crossed at 1.06 V and 0.76 V in turn, and the sense amplifier decided about 5 ps earlier at the higher level. Tuning the split zeroed the skew at tt only (8 ps at ss). The cross-coupled pull-downs fixed it at every corner.
- Two inverters per step would have kept every tap the same polarity, but gave 45 ps per step and let the two lines drift apart (scratch line deck, tt, 27 °C). Dropped.
- The StrongARM lost decisions near a transition, leaving one output at 0.3 to 0.6 V and q unchanged (scratch deck, tt, 27 °C, offsets 250 to 262 ps). The always-on bridge between the input drains fixed it.
- Resolve took 585 ps at tt with a four-inverter fb buffer (142 ps to the sense amplifiers) and an inverter behind the SR latch (benches/tdc.sp, tt, 27 °C). Two buffer stages, the bridge and q from the set NAND brought it to 243 ps.
- With three entry stages the first assignment of inputs read every count inverted (benches/tdc.sp, ss and ff). The rising tap is now chosen by the parity of the bit.
- In the bench, ngspice's default tolerances placed the slow corner's transitions 30 to 45 ps late and made the step 10% high. The 10 ps step limit fixed it and doubled the CPU time.
- The tap wires moved the last transition at ss to about 770 ps, past the end of the walk at 724 ps, and the bench stopped with "the sweep never reached 16 ones" (signoff sim tdc at ss, 125 °C, the 1.6 ns bench). Its first pulse at 750 ps set only 15 bits. The walk now runs to 820 ps on a 1.8 ns reference, and the first pulse lands at 870 ps.
- A .meas with param= printed its value and then "failed" on a second pass (ngspice reports insertnumber fails), which signoff counts as a failed measure. Power is computed in the control block instead.

## Open items

- The bench takes 74 to 81 s of CPU with the wires, within the two-minute aim on this machine's present load. The parameters step and count set the walk.
- Mismatch was not simulated. The input devices are at minimum size, and their offset (some tens of mV) moves a threshold by well under 1 ps at the tap slope.
- The wire from q to the logic is not in the bench. Each q has drive for a few tens of fF.
