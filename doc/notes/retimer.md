# Retimer

The retimer resamples the reference on the DCO clock with three static master-slave flops in a row and drives the logic clock ckr from the last one. The first flop samples on the falling edge of clk and the other two on rising edges. ckr therefore rises one and a half to two and a half clk periods after the reference edge, plus the latency of the flops. The first flop can go metastable, and the second and third give it two periods to settle.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| ref | in | buffered reference. One 0.42/0.84 um inverter, about 2 fF |
| clk | in | DCO clock, full swing. One 0.42/0.84 um inverter, about 2 fF |
| ckr | out | logic clock, same polarity as ref. 1/2 um inverter, sized for about 20 fF of clock tree |

## Design

- Clock buffer. Two inverters make clk_b and clk_i, each with 3 fF of estimated wire across the three flops. The transmission gates are 0.42 um on both sides, so the clock lines carry about 8 fF each and the cell draws 0.14 mW at 1.2 GHz.
- Flops. Each is a transmission-gate master-slave flop with an inverter and a gated keeper on both latches, so every node is static and ckr holds if clk stops.
- Placement. In lock a rising clk edge leaves the divider about 100 to 210 ps before fb (the divider's fb_delay_ps), and fb lands at tdc_mid_ps after the reference edge. That puts a rising clk edge 99 to 156 ps after the reference edge at every corner (doc/notes/tdc.md). A first flop on rising edges would sample right there. The first flop samples on the falling edges instead, which in lock sit 240 ps or more from the reference edge at 1.2 GHz and more at 0.8 GHz.
- ckr is driven from the slave node of the third flop through one inverter, to keep the output latency short.

## Bench

benches/retimer.sp runs two copies, one with clk at 0.8 GHz and one at 1.2 GHz. clk and ref each come from a pulse source through sky130_fd_sc_hd__clkbuf_4, and ckr drives two sky130_fd_sc_hd__clkbuf_16 and 5 fF of wire (about 20 fF). The reference period is 4 ns plus 1/12 of a clk period, so 12 reference edges walk once across the clk period. For each edge the control block measures the time from ref to ckr at mid-supply on the pins, in clk periods, and stops with an error if a reference edge has no ckr edge. Edges in the first 4 ns are skipped, because the flops power up in any state.

| Figure | Meaning |
|---|---|
| ckr_delay_min_800, ckr_delay_max_800 | least and greatest delay from ref to ckr over the 12 phases, in clk periods at 0.8 GHz |
| ckr_delay_min_1200, ckr_delay_max_1200 | the same at 1.2 GHz |
| retimer_power_mw | supply power of the 1.2 GHz copy, with the reference at 250 MHz |

## Results

Figures come from the schematic with estimated wire loads, run with benches/retimer.sp (20 ps step limit) as scratch copies with the kit's combined library and the locked passive corners. The tt row was repeated through signoff sim.

| Corner | Temperature | ckr_delay_min_800 | ckr_delay_max_800 | ckr_delay_min_1200 | ckr_delay_max_1200 | retimer_power_mw |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 1.75 | 2.61 | 1.83 | 2.71 | 0.136 |
| ss, 1.71 V | 125 °C | 1.83 | 2.69 | 2.07 | 2.95 | 0.125 |
| ff, 1.89 V | -40 °C | 1.70 | 2.57 | 1.76 | 2.65 | 0.149 |
| ss, 1.71 V | -40 °C | 1.81 | 2.68 | 2.04 | 2.92 | 0.117 |
| ff, 1.71 V | 125 °C | 1.74 | 2.60 | 1.81 | 2.70 | 0.132 |

A 10 ps step limit at ss moved no figure by more than 0.01 period. The power budget is 0.15 mW at tt.

A scratch copy of the 1.2 GHz walk at tt gave the delay against the position of the next rising clk edge after the reference edge.

| Next rising clk edge after ref | ckr after ref |
|---|---|
| 0.07 period (55 ps) | 2.36 periods |
| 0.18 period (151 ps) | 2.48 periods |
| 0.30 period (249 ps) | 2.60 periods |
| 0.46 period (385 ps) | 2.76 periods |
| 0.53 period (443 ps) | 1.83 periods |
| 0.76 period (637 ps) | 2.06 periods |

In lock the clk edge falls 99 to 156 ps after the reference edge, so at tt ckr rises about 2.4 to 2.5 periods (2 ns) after it. The resized TDC has resolved 0.74 ns after the reference edge at ss (tdc_mid_ps plus tdc_resolve_ps), and 1.00 ns with fb at its last transition, against ckr at 2.07 periods (1.72 ns) at the least. `signoff sim signoff/taimen.toml retimer --corner ss` on commit 2b9137a repeated the ss row above (16 CPU-s).

A scratch copy with clk at 0.5 GHz and 2 GHz at tt gave one ckr edge for every reference edge, with delays of 1.69 to 2.61 and 2.10 to 3.01 periods.

## Design failures met

- The first version used three rising-edge flops. ckr came 2.3 to 3.3 periods after the reference edge (benches/retimer.sp, tt, 27 °C), and in lock the first flop would sample at the clk edge that sits next to the reference edge. The first flop now samples on the falling edge.
- The first clock buffer (0.6/1.2 and 0.84/1.68 um) drew 0.147 mW at tt. The smaller buffer draws 0.136 mW.
- The flops power up in any state, and the bench saw an extra ckr edge before the first reference edge. The measurement now skips the first 4 ns.

## Open items

- Over every phase the delay spans 1.7 to 3.0 periods, not 2 to 3. The window of 2 to 3 periods holds in lock, where the clk edge sits near the reference edge.
- Metastability was not simulated. The second flop has a full clk period to resolve.
