# TDC

The TDC is a 16-stage flash converter on a pair of complementary delay lines. The reference is split into a true and a complement copy, which run down two identical inverter lines side by side. Sense amplifier i compares tap i of one line with tap i of the other, so every bit resolves at the point where the two taps cross, and the taps always cross at the same level. fb, buffered inside, clocks all 16 sense amplifiers at once, and a NAND latch behind each one holds its bit until the next fb edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| ref | in | buffered reference, rising edge measured. One 0.84/1.68 um inverter, about 4 fF |
| fb | in | divider output, rising edge samples. One 1/2 um inverter, about 5 fF. Must stay high for 0.22 ns or more |
| q[15:0] | out | thermometer code from q[0]. Each bit is a NAND latch output and drives a standard-cell input and its wire |

q[i] is high when the rising reference edge had passed tap i at the rising edge of fb. The count of ones rises with the delay of fb after ref, so e = ones(q) - 8 is positive when fb is late. The bits change only in the first 0.38 ns after fb rises (ss), then hold until the next fb rising edge. When the falling reference edge is inside the lines at fb, the pattern has leading zeros, and the logic reads it as saturated.

## Design

- Split. ref drives one 0.84/1.68 um inverter. Its output feeds the true line through an inverter and the complement line through an always-on pass gate of the same size, which has about the same delay. Three entry stages with weak cross-coupled inverters bring the two copies into step before tap 0. With three entry stages tap 0 of line a is the inverted copy, so bit i takes the rising tap from line a when i is odd and from line b when i is even.
- Lines. Each step is one inverter of two nfet_01v8_lvt 1.1 um and two pfet_01v8 2.64 um devices, drawn as two fingers on a shared drain. The split, the pass gate and the entry stages are the same size. Every tap pair carries two cross-coupled 0.84 um NMOS pull-downs. These hold the crossing of the two taps within 0.02 V of 0.83 V from tap 4 on at every corner (0.75 to 0.90 V at taps 0 to 3), whichever line is a few ps early. Without them, a few ps of skew between the lines moves the crossing level up at even taps and down at odd ones, and the decision time of the sense amplifier follows that level. The last nodes carry a dummy gate.
- Tap wires. Stage i of both lines sits above sense amplifier i at the amplifier's pitch of about 6 um, so each tap has about 6 um of met1 to the next stage and 10 um down to its amplifier, about 2 fF with its neighbours (Cw_tap_a, Cw_tap_b). The estimate is kept for the doubled stages, which have not been drawn. Both taps of a bit run the same length, so the lines stay in step. The last nodes carry 0.7 fF, their run to the dummy gate alone.
- Sizing. The wire and the sense amplifier's input are a fixed load, while the next stage, the pull-downs and the drain scale with the stage. Doubling the stage shrinks the wire's share, so the step falls toward the stage's self-loaded delay and the power rises with the width. The pull-downs (0.84 um) and the entry's cross-coupled inverters (0.84 um) keep about 0.4 of the stage's NMOS width, as in the first cut. The slow-to-fast ratio of the step is 1.6 rather than the 2.7 that the plan assumed, because the load varies less over corners than the drive.
- Models. The line devices are two parallel devices (mult=2) and not nf=2, because ngspice chooses the kit's model bin by total width while evaluating each finger. That gave a 5.28 um nf=2 pfet 13% less current per um than the same device at nf=1 (scratch DC run, tt, full gate drive). The junction areas on the schematic are those of the shared drain.
- Sample clock. Two inverters (1/2 um, then 4/8 um) drive the net sample across all 16 sense amplifiers (Cw_sample 15 fF for about 100 um of wire). fb to sample takes about 93 ps at tt.
- Sense amplifiers. StrongARM latches with 0.42 um input devices, to keep the line load small, and a 1 um tail. An always-on 0.42 um NMOS bridges the two input drains. The taps keep moving after the sample, so the input device of the low side can turn off and leave that side floating at 0.3 to 0.6 V. The bridge gives it a path to ground through the other input, and the decision holds.
- Output latch. A NAND latch, set by the side that falls when the reference edge has passed. q is taken from the set NAND directly, which puts one gate between the sense amplifier and q.

Scratch line decks (the cell with one reference edge, tap crossings measured directly, 2 fF tap wires, 5 ps step limit, commit 1e44b9c with the sizes changed) weighed the stage width. They read within 0.5 ps and 0.002 mW of the bench at tt, ss and ff on the first cut.

| Line stage | Pull-downs | Step at tt | Step at ss | Power at tt |
|---|---|---|---|---|
| 1.0/2.4 um (first cut) | 0.42 um | 33.1 ps | 43.0 ps | 0.200 mW |
| two 1.0/2.4 um | 0.63 um | 26.3 ps | | 0.288 mW |
| two 1.0/2.4 um | 0.84 um | 27.6 ps | 35.9 ps | 0.300 mW |
| two 1.1/2.64 um (chosen) | 0.84 um | 26.7 ps | 34.7 ps | 0.316 mW |
| two 1.2/2.88 um | 0.84 um | 25.9 ps | | 0.332 mW |

Each further 10% of width buys 0.8 to 0.9 ps for 0.016 mW. The 0.63 um pull-downs have a weaker hold on the crossing level: a 3 fF skew put on tap_b[0] left the crossings of taps 4 and 5 0.06 V apart, against 0.03 V with 0.84 um (scratch, tt). The ref inverter at its old 0.42/0.84 um would keep 2 fF on ref, but put tap 0 89 ps later at tt and 141 ps later at ss, with the crossing at tap 0 down to 0.63 V at ss.

## Bench

benches/tdc.sp runs one transient. The reference (1.8 ns period, 50% duty) and fb each come from a pulse source through sky130_fd_sc_hd__clkbuf_4, and each q drives a sky130_fd_sc_hd__inv_1. fb runs 8 ps slower per period than the reference, so its offset walks from 20 ps to 676 ps in 83 periods, past the last transition at ss (626 ps) and ahead of the first at ff (66 ps). The falling reference edge enters the lines half a period (0.9 ns) after the rising one, so it stays out of them for the whole walk, and it leaves the last tap before the next rising edge. One extra fb pulse before the walk lands at about 870 ps and sets all 16 bits, so the first step of the walk clears them all and the bench sees q fall as well as rise.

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

The rows come from the schematic with the tap wires, run with `signoff sim signoff/taimen.toml tdc --corner C` on commit 2b9137a, at each corner's own temperature, and for the crossings with `--at temp=-40` at ss and `--at temp=125 --at vdd=1.71` at ff. CPU is the user time of the whole command on the shared machine, with two runs at a time.

| Corner | Temperature | tdc_step_ps | tdc_mid_ps | tdc_dnl_max | tdc_resolve_ps | tdc_power_mw | CPU |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 27.2 | 278 | 0.18 | 283 | 0.318 | 68 s |
| ss, 1.71 V | 125 °C | 34.7 | 366 | 0.15 | 377 | 0.293 | 77 s |
| ff, 1.89 V | -40 °C | 21.3 | 226 | 0.25 | 189 | 0.350 | 76 s |
| ss, 1.71 V | -40 °C | 33.6 | 338 | 0.19 | 353 | 0.271 | 77 s |
| ff, 1.71 V | 125 °C | 26.7 | 278 | 0.20 | 270 | 0.314 | 66 s |

Every run gave a clean thermometer (no bubbles, no disorder), and every tdc row holds. The power at tt is 0.318 mW against a budget of 0.35 mW. The step deviations are within the 8 ps quantisation of the walk.

The model's fit finds each transition to 1 ps (doc/notes/model.md). In the noise run below it put the 16 transitions at ss, 125 °C at 99.6, 140.6, 172.6, 209.6, 243.6, 278.6, 312.6, 347.6, 382.6, 417.6, 451.6, 486.6, 521.6, 556.6, 590.6 and 625.6 ps, a mean step of 35.1 ps and a middle of 365.1 ps. The first step is 41 ps wide and the second 32 ps, so the transitions lie up to 4.0 ps off their straight line, which the 8 ps walk cannot see. The other steps are 34 or 35 ps.

In lock fb comes tdc_mid_ps after the reference edge, so at ss the word is ready 0.74 ns after it, and 1.00 ns with fb at the last transition. `signoff sim signoff/taimen.toml retimer --corner ss` on commit 2b9137a gave ckr_delay_min_1200 = 2.07 DCO periods (1.72 ns) against the row's 1.5 (16 CPU-s). With the divider's fb_delay_ps, a rising clk edge now sits 99 to 156 ps after the reference edge in lock, so the retimer's falling edges stay 260 ps or more from it at 1.2 GHz (doc/notes/retimer.md).

`signoff sim signoff/taimen.toml noise --corner ss` on commit 2b9137a (591 CPU-s) gave the jitter below. The figures are estimates from the model with seeded noise, and this is a development run on the present DCO core, which is being redesigned. The earlier figures are the same command on commit 93de08e, with the first-cut lines and the tap wires.

| Figure at ss, 125 °C | First-cut lines | Doubled lines |
|---|---|---|
| jitter_ps, worst of 20 lock states (limit 15) | 14.38 ps | 13.34 ps |
| jitter_least_ps, jitter_median_ps | 12.91, 13.70 ps | 11.39, 12.39 ps |
| quantisation_floor_ps, at the worst state | 11.23 ps | 9.20 ps |
| jitter_reference_ps, at the worst state | 11.53 ps | 9.39 ps |

The worst state is die 1 at lock fraction 0.786 in both runs.

## Design failures met

- A single inverter line, with each bit comparing neighbouring taps, read bits in pairs (scratch sweep, ss, 125 °C). A tap and the next one cross at the end of the input's swing, at 1.44 V for one pair and 0.18 V for the next, and at 0.18 V both input devices of the sense amplifier are off. We moved to two complementary lines and compare each tap with its complement.
- With two free-running lines, steps alternated between about 20 and 30 ps (scratch sweep, tt, 27 °C, 5 ps step limit). The complement line lagged by 5 ps, so the taps crossed at 1.06 V and 0.76 V in turn, and the sense amplifier decided about 5 ps earlier at the higher level. Tuning the split zeroed the skew at tt only (8 ps at ss). The cross-coupled pull-downs fixed it at every corner.
- Two inverters per step would have kept every tap the same polarity, but gave 45 ps per step and let the two lines drift apart (scratch line deck, tt, 27 °C). Dropped.
- The StrongARM lost decisions near a transition, leaving one output at 0.3 to 0.6 V and q unchanged (scratch deck, tt, 27 °C, offsets 250 to 262 ps). The always-on bridge between the input drains fixed it.
- Resolve took 585 ps at tt with a four-inverter fb buffer (142 ps to the sense amplifiers) and an inverter behind the SR latch (benches/tdc.sp, tt, 27 °C). Two buffer stages, the bridge and q from the set NAND brought it to 243 ps.
- With three entry stages the first assignment of inputs read every count inverted (benches/tdc.sp, ss and ff). The rising tap is now chosen by the parity of the bit.
- In the bench, ngspice's default tolerances placed the slow corner's transitions 30 to 45 ps late and made the step 10% high. The 10 ps step limit fixed it and doubled the CPU time.
- The tap wires moved the last transition at ss to about 770 ps, past the end of the walk at 724 ps, and the bench stopped with "the sweep never reached 16 ones" (signoff sim tdc at ss, 125 °C, the 1.6 ns bench). Its first pulse at 750 ps set only 15 bits. The walk was taken to 820 ps on a 1.8 ns reference, with the first pulse at 870 ps, until the lines were resized (below).
- The tap wires raised the step from 26.7/35.2/21.9 ps to 33.1/42.7/27.2 ps at tt/ss/ff (signoff sim tdc, commit 3dc388a). At ss the noise bench's quantisation floor rose from 8.95 to 11.23 ps, and jitter_ps to 14.38 ps against its 15 ps (commit 93de08e). The lines had been sized without the wire, which is a quarter of each tap's load on a 1.0/2.4 um stage. Doubling the stage, with the pull-downs, entry stages, dummy loads and ref inverter in proportion, brought the step back to 27.2/34.7/21.3 ps for 0.318 mW at tt instead of 0.202 mW, and the walk back to 676 ps.
- A .meas with param= printed its value and then "failed" on a second pass (ngspice reports insertnumber fails), which signoff counts as a failed measure. Power is computed in the control block instead.

## Open items

- The bench takes 66 to 77 s of CPU, within the two-minute aim on this machine's present load. The parameters step and count set the walk.
- Mismatch was not simulated. The input devices are at minimum size, and their offset (some tens of mV) moves a threshold by well under 1 ps at the tap slope.
- The wire from q to the logic is not in the bench. Each q has drive for a few tens of fF.
- In the closed loop at tt the threshold leans towards the TDC's last decision by at least 3.34 ps, 0.13 of a step (doc/notes/loop.md, The TDC's memory). The bench's walk reads each threshold from one side only and cannot show it. The cause has not been traced; the sense amplifiers' floating input drains (see Design) are a candidate.
