# Taimen datasheet

Taimen is an integer-N all-digital PLL for SKY130. It multiplies a 100 MHz reference by N = 8 to 12 to give 0.8 to 1.2 GHz. A three-stage current-starved ring DCO with a 6-bit coarse band, a 31-unit fine DAC and three sub-LSB cells is locked through a three-stage 2/3 divider and a 16-stage flash TDC, and a digital PI filter at the reference rate sets the fine code. The loop starts open from stored band, fine and gain presets and closes once the divider has been aligned to the TDC's window.

This is a first-cut datasheet. Every figure below comes from the schematic with estimated wire loads, none from an extracted layout, and each names the bench that made it. Rows that are not built or not met stand in signoff/pending, and the sections below say which.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply, vdda and vddd | 1.71 to 1.89 V |
| Junction temperature | -40 to 125 °C |
| Reference | 100 MHz, square wave |
| Ratio N | 8 to 12 (the divider also divides by 13 to 15) |
| Output | 0.8 to 1.2 GHz |

## Pins of the analog macro

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | bias and DCO |
| vddd, vssd | supply | divider, counter, TDC, retimer, output buffer |
| ref | in | reference clock |
| clk_out | out | buffered DCO clock |
| bias_pd | in | high powers the bias and the DCO down, except the DCO's cascode divider, which keeps drawing about 9 µA from vdda at tt (doc/notes/dco_core.md, Ports) |
| dco_en | in | high runs the DCO |
| coarse[5:0] | in | band, binary |
| fine_th[30:0] | in | fine code, thermometer |
| fine_sub[2:0] | in | sub-LSB cells of 1/2, 1/4 and 1/8 of a fine unit |
| p[2:0] | in | divider ratio, N = 8 + p |
| restart | in | high for one reference cycle restarts the divider's count |
| cnt_en, cnt_clr | in | edge counter window and clear |
| q[15:0] | out | TDC thermometer word, held from one fb edge to the next |
| ckr | out | reference retimed by the DCO, the logic's clock |
| count[9:0] | out | edge counter |
| wdclk | out | fb divided by four, for the reference watchdog |

The logic (rtl/taimen_logic.sv) takes ratio, preset_coarse, preset_fine (5.4 bits) and preset_khat (8.8 bits), and a hold input that keeps the loop open. The register block is not built yet.

## Closed loop

The loop locks at N = 12 from presets measured at the same corner, with the logic of rtl/ in the loop. The loop bench (doc/notes/loop.md) runs the whole macro on transistors twice from lock, side by side: once after a 100 ps reference phase step and once after a 0.1% reference frequency step, 62 closed cycles each, and the behavioural model runs both steps from the same state. From the schematic, in CI's run of commit ed0613c:

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit |
|---|---|---|---|---|
| Lock error, cycles 30 to 61 after the phase step | 0 steps | 1 step | 1 step | ≤ 1 step |
| Largest error after the frequency step | 5 steps | 4 steps | 6 steps | |
| fb periods that are not N = 12 | 0 | 0 | 0 | 0 |
| Reference spur, last 40 cycles | -74.0 dBc | -66.7 dBc | -75.1 dBc | ≤ -30 dBc |
| Output duty | 47.9% | 49.7% | 47.2% | 45 to 55% (stretch) |
| Analog power at 1.2 GHz | 3.75 mW | 3.59 mW | 4.04 mW | 9 mW with the logic |
| Model against transistors, 60 cycles after each step | 8.2%, 7.6% | 7.7%, 1.8% | 7.6%, 4.5% | ≤ 20% |
| Loop gain from the runs against design | 1.096 | 0.951 | 1.094 | |
| Integrated jitter, 10 kHz to 50 MHz, an estimate (model with the DCO's noise from the schematic, noise bench) | | 14.7 ps | | ≤ 15 ps |

![Both transistor runs at tt](img/lock_transient.png)

The analog power counts vdda and vddd of the macro with the output buffer driving 200 fF. The logic's power comes from the OpenROAD flow, which is not built, so the power row of the specification is open.

## Blocks

| Figure | tt, 27 °C | ss, 125 °C | ff, -40 °C | Bench |
|---|---|---|---|---|
| DCO lowest frequency (band 0, fine 0) | 0.271 GHz | 0.255 GHz | 0.298 GHz | dco |
| DCO highest frequency (band 63, fine 31) | 2.619 GHz | 2.075 GHz | 3.085 GHz | dco |
| Least band overlap, share of a band's fine range | 0.439 | 0.403 | 0.432 | dco |
| Least sub-LSB carry, share of a fine unit | 0.229 | 0.248 | 0.197 | dco |
| Band 63 with 25 fF more on each ring node | | 1.347 GHz (1.344 at -40 °C) | | dco_top |
| DCO gain near 1.2 GHz | 2.83 MHz/code | 2.24 MHz/code | 3.63 MHz/code | dco |
| DCO and bias power near 1.2 GHz | 1.68 mW | 1.69 mW | 1.78 mW | dco |
| DCO clock duty near 1.2 GHz | 48.7% | 50.7% | 47.8% | dco |
| TDC step | 27.2 ps | 34.7 ps | 21.3 ps | tdc |
| Output rise and fall, 20 to 80% | 58 and 56 ps | 69 and 76 ps | 48 and 44 ps | output_buffer |
| Output duty | 50.5% | 50.3% | 51.0% | output_buffer |

![DCO tuning at the three corners](img/dco_tuning.png)

The plots in doc/img are written by doc/plots.py from the run folders of CI's run of commit ed0613c: the dco bench at tt, 27 °C, ss, 125 °C and ff, -40 °C, and the loop bench at tt. The rows above are from CI's run of commit ed0613c, in which every block row of the project was met. Over the eight mismatch samples of the dco bench at tt the least overlap was 0.408 and the least sub-LSB carry 0.188. The fine DAC's Monte Carlo (`make dac-mismatch`, 60 seeds at four conditions) gives a unit cell's step a spread of 3.5 to 5.7% and no carry below zero in 4 × 1860 (doc/notes/dco_core.md).

## Start-up

The bias and the DCO start from the supply alone. A start-up bypass shorts the bank's gate-line filter from power-up until a timer opens it 1.2 to 1.9 µs after a 1 µs supply ramp starts. dco_en parks only the ring, so the bias, the bank and the filtered gate line stay up while it is low. A start-up copy of the gate line's mirror and diode drives the line beside the bypass after power-up and is cut from the line on its own timer about 0.2 µs before the bypass opens. The copy keeps running into its own diode, about 0.23 mW. bias_pd empties the timer, so a power-down and release starts the bias as a supply ramp does. In CI's run of commit ed0613c (dco_start bench, schematic) the DCO near 1.2 GHz was within 0.1% of its settled frequency 0.038 to 0.124 µs after the ramp's end and 0.133 to 0.244 µs after bias_pd falls, at every corner and both temperature ends, against 0.3 µs. After en rises it was within 0.1% in 22.6 to 43.0 ns, except band 0 at -40 °C at ss (95.4 ns) and at tt (52.3 ns) (signoff/pending).

These start-up figures hold for a 1 µs supply ramp, the only ramp that the dco_start bench runs. The start-up timer runs from the supply's first rise, not from the end of the ramp, so after a slower ramp the bypass opens while the supply is still rising. The gate line then settles through the 10 MOhm filter on its time constant of about 80 µs (doc/notes/dco_core.md, Design failures met), and a 100 µs ramp leaves the DCO far outside 0.1% of its final frequency for a long time after the ramp's end. Hold the logic's rst_n low until the DCO has settled: the sequencer's preset check passes only within 2 counts of N·W, so a check made while the DCO is still more than about 0.5% off fails and the sequencer falls back to the band search while the DCO still drifts.

The sequencer starts from the presets, or falls back to a band search. In the model fitted at each corner, a preset locks in 0.82 to 0.84 µs, a cold start in 9.3 to 9.4 µs and a corrupt or stale preset in 9.8 to 10.4 µs, the worse of N = 8 and 12 (model bench in CI's run of commit ed0613c, both temperature ends at each corner; doc/notes/model.md). The lock times count from e alone, and the time at which the logic's locked bit rises is not given yet (startup_datasheet and logic_repairs in signoff/pending).

## Not yet given

- Power of the logic, which comes from the OpenROAD flow, not built yet.
- Area. The DCO core is not drawn yet.
