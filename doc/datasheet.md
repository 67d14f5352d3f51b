# Taimen datasheet

Taimen is an integer-N all-digital PLL for SKY130. It multiplies a 100 MHz reference by N = 8 to 12 to give 0.8 to 1.2 GHz. A three-stage current-starved ring DCO with a 6-bit coarse band and a 31-unit fine DAC is locked through a three-stage 2/3 divider and a 16-stage flash TDC, and a digital PI filter at the reference rate sets the fine code. The loop starts open from stored band, fine and gain presets and closes once the divider has been aligned to the TDC's window.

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
| bias_pd | in | high powers the bias down |
| dco_en | in | high runs the DCO |
| coarse[5:0] | in | band, binary |
| fine_th[30:0] | in | fine code, thermometer |
| p[2:0] | in | divider ratio, N = 8 + p |
| restart | in | high for one reference cycle restarts the divider's count |
| cnt_en, cnt_clr | in | edge counter window and clear |
| q[15:0] | out | TDC thermometer word, held from one fb edge to the next |
| ckr | out | reference retimed by the DCO, the logic's clock |
| count[9:0] | out | edge counter |
| wdclk | out | fb divided by four, for the reference watchdog |

The logic (rtl/taimen_logic.sv) takes ratio, preset_coarse, preset_fine (5.4 bits) and preset_khat (8.8 bits), and a hold input that keeps the loop open. The register block is not built yet.

## Closed loop

The loop locks at N = 12 from presets measured at the same corner, with the logic of rtl/ in the loop. The loop bench (doc/notes/loop.md) runs the whole macro on transistors twice from lock, side by side: once after a 100 ps reference phase step and once after a 0.1% reference frequency step, 62 closed cycles each, and the behavioural model runs both steps from the same state. From the schematic at tt, on the first DCO (run sim_tt4) and on the present design with the repaired DCO (run sim_tt7); ss and ff have not been run with this bench:

| Figure | tt, first DCO (sim_tt4) | tt, repaired DCO (sim_tt7) | Limit | Run |
|---|---|---|---|---|
| Lock error, cycles 30 to 61 after the phase step | 1 step | 1 step | ≤ 1 step | phase step, transistors |
| Largest error after the frequency step | 4 steps | 4 steps | | frequency step, transistors |
| fb periods that are not N = 12 | 0 | 0 | 0 | both, transistors |
| Reference spur, last 40 cycles | -66.1 dBc | -66.8 dBc | ≤ -30 dBc | phase step, transistors |
| Output duty | 46.8% | 47.9% | 45 to 55% (stretch) | phase step, transistors |
| Analog power at 1.2 GHz | 2.56 mW | 3.66 mW | 9 mW with the logic | phase step, transistors |
| Model against transistors, 60 cycles after each step | 4.8%, 5.4% | 3.5%, 4.2% | ≤ 20% | model and transistors |

The analog power counts vdda and vddd of the macro with the output buffer driving 200 fF. The logic's power comes from the OpenROAD flow, which is not built, so the power row of the specification is open. Lock at ss and ff is open until the bench has run there.

## Blocks

| Figure | tt, 27 °C | ss, 125 °C | ff, -40 °C | Bench |
|---|---|---|---|---|
| DCO lowest frequency (band 0, fine 0) | 0.466 GHz | 0.430 GHz | 0.524 GHz | dco |
| DCO highest frequency (band 63, fine 31) | 2.052 GHz | 1.652 GHz | 2.558 GHz | dco |
| Least band overlap, share of a band's fine range | 0.453 | 0.457 | 0.451 | dco |
| DCO gain near 1.2 GHz | 1.73 MHz/code | 1.14 MHz/code | 2.73 MHz/code | dco |
| DCO and bias power near 1.2 GHz | 0.65 mW | 0.64 mW | 0.70 mW | dco |
| TDC step | 26.7 ps | 35.2 ps | 21.9 ps | tdc |
| TDC power | 0.178 mW | 0.164 mW | 0.195 mW | tdc |
| Divider ratio errors, N = 8 to 15 at 1.2 GHz | 0 | 0 | 0 | divider |
| Divider power at 1.2 GHz | 0.40 mW | 0.37 mW | 0.43 mW | divider |
| Output rise and fall, 20 to 80% | 58 and 56 ps | 70 and 76 ps | 48 and 44 ps | output_buffer |
| Output duty | 50.4% | 50.3% | 50.3% | output_buffer |
| Output buffer power | 1.22 mW | 1.12 mW | 1.33 mW | output_buffer |

![DCO tuning at the three corners](img/dco_tuning.png)

The plots in doc/img are written by doc/plots.py from the benches' run folders. The DCO rows are from `signoff sim signoff/taimen.toml dco` at each corner and temperature; the others are from the block benches of the same names (doc/notes). Over the eight mismatch samples of the dco bench at tt the least overlap was 0.391.

## Start-up

dco_en must be high and the bias running before the presets are loaded. From a cold bias the DCO's bank line takes 0.3 to 0.6 us to charge, and raising dco_en with the bias running kicks that line down by about 160 mV, from which it takes hundreds of ns to recover (loop bench scratch runs on the schematic of the first DCO, before its gate line was filtered). The logic holds dco_en high from reset, so neither happens in normal operation once the supply is up.

## Not yet given

- Lock time from presets and by fallback, bandwidth and peaking after gain trim, and start-up both ways at every corner. They need the model, the frequency check, the band search and gain trim, which are not built.
- Integrated jitter. The noise budget is not built. A noiseless transient gives no random jitter, so none is quoted.
- Power of the logic, which comes from the OpenROAD flow, not built yet.
- Area. The DCO core is not drawn yet.
