# Closed loop

The loop bench (benches/taimen_bench.py, bench `loop` in signoff/taimen.toml) closes the loop at N = 12 on the whole macro, every leaf cell on transistors, with the logic of rtl/ in d_cosim. It runs once for each corner. After short block runs that give the presets, it starts two transient runs of the whole macro side by side, one ngspice process each, and both start in lock:

- the phase-step run, in which fb trails the reference by the TDC's middle plus 100 ps at the first closed sample;
- the frequency-step run, in which fb trails by the TDC's middle at the first closed sample and the reference runs 0.1% fast from that sample on.

Each run is counted from its first closed sample (cycle 0) and holds 62 closed cycles. Every figure that the bench prints names its run.

## Method

1. Presets. The fit's block runs (taimen/fit.py, shared with the model bench) give the DCO alone at its 30 points, with clk loaded by capacitors, and the TDC's 16 transitions. The fit's table gives the band and a first fine code for 1.2 GHz, as a stored preset would hold them. The last points come from the whole macro, six fine codes one apart in that band, with the reference held low and the loop runs' time step. When 1.2 GHz falls outside them, a second sweep of six codes moved by the measured gain follows, and the bench stops if that one misses too. The fine code is interpolated between them, and the DCO gain there gives K̂ = Kdco·Tref²/step, with the TDC step and middle from the transitions.
2. Starting voltages. A run of the whole macro holds the codes that the logic gives in reset for 80 ns, and every node of the DCO and the bias is taken at the last rising clk edge before 80 ns. The loop runs start from these, so the ring starts at its own frequency rather than from its DC balance (see the failures below). The DCO's mean frequency over 60 to 80 ns is the settled frequency at those codes (start_settled_mhz), and its change from the 20 ns before is printed as start_drift_ppm. One more fine unit then turns on, and the time the DCO takes to reach 1 - 1/e of the new frequency is the model's DAC lag (dac_tau_ps).
3. Operating point and seeded start. d_cosim gives every logic output as 0 until the logic first runs, after the operating point. Until 0.6 ns a gate in the digital domain forces each output to the value the logic gives in reset (dco_en and cnt_clr high, the preset codes on coarse, fine_th and p, the rest low). A seed run, the phase deck up to its operating point with the starting voltages as nodesets, gives every node's voltage. It stops with an error if dco_en is below 0.9·vdd or the gate line (nbias) is more than 10 mV from its value in the whole-macro preset run. Both loop runs then start from that operating point by `uic`, with the DCO and the bias at their starting voltages, and print dco_en and the gate line at their first time point. The transistors' body nodes take no `.ic` and start at 0 V. A seed that falls back on ngspice's transient search is tried again with the netlist's named nodes alone as nodesets, and then with none. With the run started this way the retimer's latches begin where the clock stood still, and one ckr pulse before the first reference edge, while the logic is in reset, is dropped from the analysis. More than one is refused.
4. Placing the reference. rst_n falls at 0.3 ns and rises half a cycle after the first reference edge. The logic runs in direct mode (mode 2): it loads the presets, computes its gains, raises restart once and closes on the preset three samples after the edge that raised restart, with no check and no slide. From the end of reference cycle 2 until the edge that raises restart the reference runs at 5 ns (see Cost), and from the next edge on, 10 ns after that one, at 10 ns again. The run stops two cycles after restart rose, 6 ns after a reference edge, when fb has divided twice in the new count. It takes fb's period from the DCO's edges over the last 6 cycles and fb's last edge, and moves the reference (an `alter` of its pulse, while it is low) so that fb trails its next edge by the TDC's middle plus the phase step, allowing for fb's drift until then. That edge is the first closed sample. With the frequency step the moved reference runs at the new period from that edge on, which is a step at the close. The analysis takes the first closed sample from the logic's trace (the sample before the first edge in track) and checks that it falls on the placed edge.
5. The runs end one cycle after the 62nd closed sample, and the raw file and the logic's trace are read.

Each logic output drives the macro through sky130_fd_sc_hd__inv_1 after a dac_bridge, and each macro output is loaded by an inv_1 input. The reference comes from a pulse source with 100 ps edges through 50 Ohm into a 300 fF pad. clk_out drives 200 fF. A 1 TOhm shunt from every node (`rshunt`) helps the whole macro's operating point where dynamic and latch nodes float at DC. It draws under 2 pA, and it moves the DCO's filtered gate line by 0.05 to 0.08 mV against no shunt at tt, ss and ff (operating points of the whole macro at the reset codes).

## Figures

| Figure | Run | Definition | Row |
|---|---|---|---|
| lock_err_steps | phase | largest abs(e) over closed cycles 30 to 61, e decoded from the q nodes at each ckr edge | lock_tt, lock_corners |
| spur_dbc | phase | reference-offset tone of the DCO's phase from its edge times over the last 40 closed cycles | spur |
| duty_pct, power_analog_mw | phase | clk_out's duty and the power from vdda and vddd over the same 40 cycles | duty, power (with the logic's share) |
| count_errors | both | fb periods over the closed cycles that do not hold N = 12 DCO periods | loop_count |
| error_mismatches | both | samples whose e decoded from the q nodes differs from the logic's own trace, from the third ckr edge after reset | loop_decode |
| code_mismatches | both | samples whose code on the fine lines lies outside the trace's code and one line step above it (the dither) | loop_code_lines |
| close_error_ratio | phase | e at the first closed sample over the applied step, 100 ps over the TDC step | loop_close_error |
| correction_ratio | phase | fine code's move at the first closed sample, positive upward, over Kp times the applied step | loop_correction |
| freq_code_ratio | both | mean code over the last 20 closed cycles of the frequency-step run less that of the phase-step run, over the code change that 0.1% needs (0.1% of 1.2 GHz over Kdco) | loop_freq_correction |
| dco_start_ppm | both | DCO frequency in reference cycle 2, whose codes must be those the logic gives in reset, against the starting run's settled frequency at the same codes | loop_start |
| kdco_run_mhz, tdc_step_run_ps | both | the DCO's gain, fb's frequency against the mean code on the fine lines over groups of 4 closed periods (lines read one DAC lag early), and the TDC step, the slope of the thresholds that the closed samples' phases and errors bracket | |
| drift_run_steps, khat_run_ratio, alpha_run | both | phase drift in TDC steps a cycle per code from those two (K̂/N by design), its ratio to the preset's K̂/N, and Kp times the drift, the loop's proportional gain against α = 0.07 | |
| loop_phase_cpu_s, loop_frequency_cpu_s, loop_s_per_cycle | both | CPU of each run and the larger CPU per 10 ns of simulated time | |
| agree_phase_pct, agree_freq_pct | both, and the model | RMS of model minus transistor phase over the 60 cycles from the first closed sample, as a percentage of the transistor response's peak | agree_phase, agree_freq |

The decode follows the architecture: a word with q[0] low and q[15] high is the falling reference edge, +8, and any other word reads by its ones count less 8. The sign of each correction is fixed by the applied step, not by the measured error. Both steps make fb late, so the code must rise, and the preset runs check that the DCO's frequency rises with the code. Kp is α·N/K̂ with α = 0.07. The close-error and correction ratios read 0.85 at ff from the TDC's quantisation alone, so they cannot see a gain error under about 25%, which the gain figures read directly. A linear loop with the pipeline's delay gives a correction ratio of 1.02 (Kp plus Ki) and a frequency code ratio of about 1.17 over cycles 42 to 61, since the integrator still carries the phase that the step built up.

Until the logic leaves reset its outputs hold the reset codes, with no dither, and these are the codes of the starting run. Cycle 2 (the reference edges at 22 and 32 ns) lies inside that stretch, so its frequency is judged against the starting run's frequency over 60 to 80 ns, which is the same circuit at the same codes once settled. The bench stops if the lines leave the reset codes anywhere in cycle 2.

## Agreement with the model

The phase is fb's rising edge less the reference's, once a cycle, less its lock value: the mean over the last 20 closed cycles of the phase-step run, taken for both transistor runs, and the model's own mean for the model. The model (`taimen_model`, in Icarus) runs in direct mode from the same preset, with:

| Setting | From |
|---|---|
| DCO table, by bank units | the whole-macro preset points, and the DCO-alone points more than 32 units from them, scaled so that the transistors' lock code (the phase-step run's mean code on the lines over its last 20 cycles) gives 1.2 GHz |
| TDC thresholds | the 16 transitions of the TDC deck |
| DAC lag | the starting run's one-unit step |
| divider delay, retimer delay | medians over the phase-step run's closed cycles of fb and of ckr after the rising clk edge before them |
| divider k | 3, the divider bench's figure at every corner |
| temperature | the corner's |

A model run without a step gives the sample on which the model closes and where fb lands there. Each stimulus then moves the model's reference from that sample on (its phase step, and the frequency step at the same edge) so that fb starts as far from its lock value as fb did on transistors, and the runs are made twice, the second time about the model's own lock value. The comparison covers cycles 0 to 59 of each run.

The analysis is tested on a synthetic sampled loop (tests/test_loop_bench.py). A working loop gives lock within one step, no mismatch and a correction ratio near 1. A dead loop (the code never moves) gives a correction ratio of 0 and a lock error of 4. A TDC word read in reverse order by the logic gives error mismatches and a lock error of 8, and a word reversed on the nodes themselves gives a close-error ratio of 2.1. A filter of the wrong sign gives a negative correction ratio. The same loop with a 5 ns reference from cycle 3 to the restart gives the same figures, and a start check against a settled frequency 40 ppm off in either direction gives 40 ppm, while lines off the reset code in cycle 2 stop the analysis. The gain figures read a synthetic DCO at 0.8, 1 and 1.25 times the gain that K̂ assumes within 1.5%, a DCO that falls with the code gives a negative alpha_run, and a dead loop stops them. The model side is tested against the model itself on a linear table: it starts 100 ps from lock after the phase step and within 2 ps of lock at the frequency step, and a model started 60 ps off fails the 20% row against it.

## Simulator settings

The decks use trap with a step limit of 16.459 ps, 50.63 steps of the locked period (see the step limit below), KLU (`.options klu`) and `set xtrtol=7` in .spiceinit, since any XSPICE device otherwise sets trtol to 1 for the whole circuit. Bypass is not used. Each setting was run once against the plain one on the same deck, at the earlier step limit of 16.7 ps: the phase-step deck at tt with the logic in reset and settle, 102 ns from the operating point (about 10 reference cycles), scratch runs on the schematic. The machine carried four to nine other runs, so the CPU times compare only roughly, and pairs that ran together are the fairest comparison.

| Setting | CPU (s) | Accepted, rejected time points | Frequency over 40 to 100 ns against plain | Cycle-to-cycle frequency |
|---|---|---|---|---|
| plain (Sparse 1.3, trtol forced to 1) | 717 | 9094, 2977 | | smooth, cycles at the same code within 25 ppm |
| KLU | 522 | 9073, 2974 | -1.6 ppm, edges within 0.14 ps | as plain |
| xtrtol = 7 | 451 | 6396, 215 | -390 ppm, edges 38 ps later after 100 ns | as plain |
| bypass after the operating point | 599 | 9086, 2950 | -444 ppm | cycles at one code scatter by ±0.1 to 0.2% |
| KLU and xtrtol = 7 | 313 | 6396, 216 | same as xtrtol alone within 0.4 ppm | as plain |
| all three | 242 | 6395, 216 | -136 ppm against KLU and xtrtol | scatter as bypass |
| KLU, xtrtol = 7, bypass, reltol = 3e-4 | 316 | 7312, 1253 | +800 ppm against KLU and xtrtol | scatter as bypass |
| KLU and xtrtol, 35 steps a period | 241 | 4670, 245 | -885 ppm against 50 steps | cycles at one code within 110 ppm |
| KLU and xtrtol, 25 steps a period | 221 | 3722, 589 | -1905 ppm against 50 steps | within 300 ppm |

- KLU changes nothing but the CPU.
- xtrtol = 7 moves the DCO's frequency by a constant -390 ppm, which is the integration error of the larger steps near the edges. The preset runs, which hold no XSPICE device, already run with trtol = 7, and the whole-macro preset run takes the loop runs' step limit, so the presets carry the same error as the loops. In the first tt run fb's period before the close was 10.0004 ns.
- Bypass makes the ring's frequency wander from one cycle to the next by 0.1 to 0.2% at one code, which is 10 to 20 ps a reference cycle, close to a TDC step. Tighter tolerances take away its gain before its error. It is not used.
- Newton takes about 4.4 iterations a time point whatever abstol (1e-10) and vntol (1e-5) say, and device evaluation is about 80% of the CPU.
- reltol does not move it either. Copies of CI's tt phase deck (commit 0753478) ran from the operating point to 70 ns side by side with reltol 1e-3, 2e-3 and 4e-3: 4.37, 4.34 and 4.28 iterations a time point, 4532, 4327 and 4311 time points, 229, 207 and 221 s of transient, and the DCO 1200.020, 1200.050 to 1200.061 and 1200.049 to 1200.055 MHz over 10 to 70 ns, +30 to +40 ppm against 1e-3. Rejected.
- The iterations belong to the analog macro and not to the logic. The starting run's deck (the same macro with the codes from sources, no XSPICE device and no kit cells around it) took 4.21 iterations a time point and 203 s for the same 70 ns. Its operating point took 20 s, and the phase deck's, with the starting voltages as `.ic` values and the logic in d_cosim, 294 s, a tenth of each loop run.

At ff we ran the starting run (the whole macro at the reset codes, 98 ns, scratch copies of CI's ff deck) at 42 and 35 steps a period beside 50:

| Steps a period | CPU (s) | Settled frequency against 50 steps | 10 ns windows at one code, 20 to 80 ns, even count, against the run's own settled frequency |
|---|---|---|---|
| 50 (every node saved) | 388 | | -102, -15.1, -2.8, -0.8, -1.3, -0.6 ppm |
| 42 | 343 | -227 ppm | +22, -32, -25, -63, +79, -12 ppm |
| 35 | 338 | -299 ppm | -209, -276, -236, -156, -0.9, -0.8 ppm |

At 42 and 35 steps the frequency at one code wanders by more than the start check's 50 ppm, for a CPU saving of 12% or less on a machine carrying other runs. Both are rejected, and every run keeps 50 steps a period.

### Step limit

At exactly 1/50 of the locked period (16.667 ps) the DCO's edges lock to the time grid, and the earlier notes took the result for the circuit. The decks now take 16.459 ps, 50.63 steps of the locked period and 50.58 after the 0.1% step. We ran the starting run at ff (band 7, fine 20.25) at six steps near 50 a period and at a quarter of the chosen one. The 16.667 ps run is the bench's own (`signoff sim signoff/taimen.toml loop --corner ff` at commit 13a1af5, stopped after its starting run), and the others are scratch copies of its deck that save clk alone. At 16.459 ps that deck is the bench's starting run at commit ca0bd79, and both give 1200.0293 MHz. All are from the schematic, at ff (1.89 V, -40 °C).

| Step limit | Steps a period | CPU (s) | Mean change between successive periods, 20 to 80 ns | Period RMS, 50 to 80 ns | Settled frequency against 4.115 ps | 10 ns windows from 20 to 80 ns against the run's own settled frequency |
|---|---|---|---|---|---|---|
| 16.667 ps | 49.99 | | 936 ppm | 495 ppm | -463.8 ppm | -44.3, -18.4, -2.1, +0.5, +0.8, +1.5 ppm |
| 16.577 ps | 50.27 | 165 | 600 ppm | 425 ppm | -473.6 ppm | -36.2, -0.4, -4.1, +10.1, +15.8, +1.9 ppm |
| 16.459 ps | 50.63 | 163 | 92 ppm | 158 ppm | -457.3 ppm | -69.8, +59.8, +71.8, -0.8, -15.6, -11.3 ppm |
| 16.354 ps | 50.96 | 193 | 424 ppm | 297 ppm | -470.9 ppm | -116.7, -9.6, +2.6, -12.0, -15.7, +46.2 ppm |
| 16.312 ps | 51.09 | 191 | 544 ppm | 361 ppm | -440.9 ppm | -165.8, -37.3, -51.6, -34.0, -43.3, +44.9 ppm |
| 16.254 ps | 51.27 | 168 | 590 ppm | 326 ppm | -459.1 ppm | -78.9, -1.0, -43.4, +36.1, +24.2, +2.3 ppm |
| 4.115 ps | 202.5 | 450 | 20 ppm | 12 ppm | | -81.6, -16.8, -3.9, -1.2, -0.4, -0.2 ppm |

- 16.459 ps leaves the least scatter from one period to the next, and is kept.
- Against the quarter step every step near 50 a period reads the settled frequency 441 to 474 ppm low. That is the integration error of trap at trtol 7, and as an absolute difference it misses the check's 50 ppm. Every run of the bench carries it, the presets included, so the loop locks at the preset's code and loop_start compares two runs at the same step. Removing it would take about 150 steps a period, since the error goes with the square of the step, or perhaps trtol 1, which read 390 ppm faster than trtol 7 at tt in the table above for about 1.6 times the CPU.
- Less that constant, the 60 to 80 ns that give start_settled_mhz lie within 16 ppm of the quarter step. From 30 to 50 ns, while the ring still settles, 16.459 ps reads 60 to 72 ppm high where the quarter step reads -17 to -4 ppm, which moves start_drift_ppm (40 to 60 ns against 60 to 80 ns) to -33.6 ppm against +2.1 ppm.
- The other half of loop_start is reference cycle 2 of the loop runs. We cut the bench's phase deck at ff (the first run on this step, commit ca0bd79, with its seed and starting voltages) after 36 ns and ran it at 16.459 and 4.115 ps (61 and 141 CPU s). At the quarter step cycle 2 reads +0.3 ppm against the quarter step's settled frequency, and at 16.459 ps -39.7 ppm against its own, which is that run's dco_start_ppm. The seeded start is therefore exact, and nearly all of the 39.7 ppm is the step's, under the check's 50 ppm but close to the row's. The loop deck reads 497 ppm slow against the quarter step where the starting run reads 457 ppm slow, likely because the reference's and the logic's breakpoints restart the time grid every cycle in the loop deck alone.

## Results

From the schematic with estimated wire loads, with `signoff sim signoff/taimen.toml loop --corner tt`. The runs are named by their output folders. sim_tt1 ran the earlier logic, held open by its hold input, from the operating point alone. sim_tt4 ran the bench with the logic in direct mode and the starting voltages, on the first DCO, before the presets came from the fit's runs and before the starting run grew from 60 to 80 ns. sim_tt6 and sim_tt7 ran the merged design, with the repaired DCO (filtered gate line, cascoded and degenerated bank, wider ring, sub-LSB cells) and the rebuilt edge counter. sim_tt6 stopped in the presets (see the failures), and sim_tt7 ran the present bench, with the fast reference before the restart. Its reference cycles simulated count 10 ns of simulated time each.

| Figure | sim_tt1 | sim_tt4 | sim_tt7 | Limit |
|---|---|---|---|---|
| Preset band, fine code, K̂ | 17, 18.578, 6.552 | 17, 18.578, 6.552 | 8, 12.1634, 12.4188 | |
| DCO gain at the preset, TDC step, TDC middle | 1.747 MHz/code, 26.66 ps, 282.6 ps | same | 3.3112 MHz/code, 26.663 ps, 282.548 ps | |
| dac_tau_ps, divider_delay_ps, retimer_delay_ps | | 2766, 178, 215 | 1077.7, 177.1, 212.9 | |
| lock_err_steps (phase) | 1 | 1 | 1 | ≤ 1 |
| close_error_steps, close_error_ratio (phase) | 4, 1.067 | 4, 1.067 | 4, 1.067 | 0.5 to 1.5 |
| correction_codes, correction_ratio (phase) | 0.500, 1.04 | 0.516, 1.07 | 0.2734, 1.078 | ≥ 0.5 |
| freq_close_error_steps, freq_err_max (frequency) | 0, 5 | 0, 4 | 0, 4 | |
| freq_code_ratio | 1.174 | 1.231 | 1.249 | 0.5 to 1.5 |
| error_mismatches, code_mismatches | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| count_errors | 0 | 0 | 0 | 0 |
| held_code_errors | | 2 | 2 | 0 |
| dco_start_ppm, dco_final_scatter_ppm | 150.6, 16.9 | 39.0, 33.3 | 20.0, not printed | ≤ 50 |
| start_settled_mhz, start_drift_ppm | | | 1199.8683, 12.9 | |
| spur_dbc (phase) | -86.0 | -66.1 | -66.77 | ≤ -30 |
| duty_pct (phase) | 46.8 | 46.8 | 47.88 | 45 to 55 (stretch) |
| power_analog_mw (phase) | 2.56 | 2.56 | 3.664 | 9 with the logic |
| agree_phase_pct, agree_freq_pct | | 4.78, 5.37 | 3.45, 4.17 | ≤ 20 |
| loop_phase_cpu_s, loop_frequency_cpu_s | 3200, 3167 | 2561, 2608 | 2554.3, 2540.8 | |
| reference cycles simulated, loop_s_per_cycle | 92.5, 34.6 | 86.2, 30.3 | 77.3, 33.06 | |
| presets_cpu_s, bench_cpu_s | | 825, 5993 | 1006.5, 6101.6 | |
| bench wall time | 61 min | 57 min | 62 min | |

sim_tt1 stopped without figures, because its start check looked for later cycles with the same codes and the dither gave none; its figures above come from the same raw files and traces read again with the present analysis. Its DCO was 1819, 417, 151 and 89 ppm fast in reference cycles 0 to 3.

In sim_tt4 the phase step starts 116 ps from lock (e reads 4), the loop is within one step from cycle 13 and undershoots to -11 ps around cycle 30 (e reads -1 from cycle 26 to 53). The frequency step peaks at 134 ps near cycle 27 (e reads 4 from cycle 13 to 42) and is still 72 ps late at cycle 59, because the integrator has to take back the phase that the step built up (the linear loop gives the same). The model, started from the transistors' own state, follows both within 5.4% of their peaks.

In sim_tt7, on the repaired DCO, the phase step again starts at e = 4, 113.5 ps from lock, and e falls to 0 by closed cycle 18 and stays within one step from there on. The frequency step peaks at 134.8 ps. Every row of the loop holds at tt except the held codes, which fail exactly as in sim_tt4 because the logic is unchanged. The model follows both runs within 4.2% of their peaks. The analog power rose from 2.56 to 3.66 mW with the wider ring.

![Both transistor runs at tt, CI's run of commit ed0613c](../img/lock_transient.png)

The held codes fail in sim_tt4: for one reference cycle after the logic leaves reset (cycles 3 and 4 from the first reference edge) the fine lines read code 0, and the DCO ran 1.5% slow for that cycle. The logic's code registers hold the filter's code, which is 0 until load, for the cycle between the end of its reset synchroniser and load. It did not move the loop's figures in sim_tt4, since fb's period was taken from cycles 7 to 22 and the start check from cycles 2 and 8 on, but the final frequency still drifted by 30 to 70 ppm over those cycles as the DCO recovered, which set dco_final_scatter_ppm (the largest residual of the start check's fit in those runs). In the present bench the cycle at code 0 is cycle 3, which lasts 5.7 ns before the fast reference begins.

### CI's run of commit 9309b69, and ff on the new step

The first CI run with the seeded start, and the first in which the loop ran at ff, with the step limit at 16.667 ps. Every loop row was met at all three corners.

| Figure | tt | ss | ff | ff, 16.459 ps |
|---|---|---|---|---|
| preset band, fine, kdco_loop_mhz, K̂ | 12, 8.496, 2.552, 9.574 | 17, 10.201, 1.720, 4.887 | 7, 20.262, 3.746, 17.563 | 7, 20.2575, 3.7636, 17.6466 |
| kdco_run_mhz, tdc_step_run_ps | | | | 3.6267, 22.256 |
| drift_run_steps, khat_run_ratio, alpha_run | | | | 1.3579, 0.9234, 0.0646 |
| lock_err_steps, freq_err_max | 1, 4 | 1, 3 | 1, 5 | 1, 5 |
| close_error_ratio, correction_ratio | 1.066, 1.068 | 1.056, 1.072 | 0.853, 0.836 | 0.853, 0.84 |
| freq_code_ratio, dco_start_ppm | 1.277, 20.1 | 1.236, 35.0 | 1.223, 37.1 | 1.234, 39.7 |
| start_settled_mhz, start_drift_ppm, dac_tau_ps | | | | 1200.0293, -33.6, 1211.3 |
| error and code mismatches, held codes, count errors | 0 | 0 | 0 | 0 |
| spur_dbc, duty_pct, power_analog_mw | -66.68, 47.89, 3.598 | -64.68, 49.73, 3.44 | -67.2, 47.31, 3.871 | -66.84, 47.25, 3.874 |
| agree_phase_pct, agree_freq_pct | 4.01, 3.81 | 2.43, 3.01 | 4.39, 7.74 | 5.84, 8.64 |
| loop_phase_cpu_s, loop_frequency_cpu_s | 2179.9, 2260.6 | 2077.8, 2063.1 | 2445.0, 2492.4 | 1344.4, 1385.5 |
| presets_cpu_s, bench_cpu_s | 852.4, 5362.0 | 828.9, 5030.7 | 938.9, 5955.9 | 415.8, 3197.5 |
| wall time of the bench | 52 minutes | 48 minutes | 58 minutes | 31 minutes |

The analog power rose by about 0.23 mW against CI's run of commit 0753478, as the DCO's start-up copy now runs all the time (doc/notes/dco_core.md). Each transistor run took 20% less CPU than in that run at tt, partly because it has no operating point of its own and partly because the machine was less loaded. At ff close_error_ratio and correction_ratio read 0.85 and 0.84, where tt and ss read 1.06 to 1.07. The TDC's quantisation alone gives that at ff, since 100 ps is 4.69 steps of 21.3 ps and e reads 4.

The last column is `signoff sim signoff/taimen.toml loop --corner ff` at commit 962793f, on the 16.459 ps step, with about six other simulations on the machine (a first run at commit ca0bd79 gave the same figures, see the failures). Every loop row holds. From the runs' own samples the DCO's gain in the loop is 3.6% under the preset's and the TDC step 4.4% over the fit's 16 ps walk, so the phase drifts 1.358 TDC steps a cycle per code against K̂/N = 1.471. The loop's gain at ff is therefore 0.923 of design, α 0.0646 against 0.07, which the close-error and correction ratios cannot show. The runs' own samples put the 3 to 4 threshold at 301.11 to 301.20 ps. Against CI's ff run at 16.667 ps, agree_phase_pct and agree_freq_pct rose from 4.39 and 7.74% to 5.84 and 8.64%, which has not been looked into. The CPU is about half of CI's, which ran 32 simulations on the 8 cores.

### tt on the present design

`signoff sim signoff/taimen.toml loop --corner tt` on commit ed0613c (TAIMEN_WORKERS = 2, TAIMEN_LOOP_WORKERS = 2, with at most four other simulations on the machine): the DCO of commit 8d796ae, the TDC with its tap wires, the 16.459 ps step and the loop's gain read with the TDC's memory (below). The same bench on commit a6c5c22 gave the same figures and stopped at the loop's gain (see The TDC's memory); CI's run of commit af9460c stopped there too.

| Figure | tt | Limit |
|---|---|---|
| preset band, fine, kdco_loop_mhz, K̂ | 13, 15.7467, 2.875, 10.6231 | |
| kdco_run_mhz, tdc_step_run_ps, tdc_hysteresis_run_ps | 3.0881, 26.525, 3.34 | |
| drift_run_steps, khat_run_ratio, alpha_run | 0.9702, 1.0959, 0.0767 | |
| lock_err_steps, freq_err_max | 0, 5 | ≤ 1 |
| close_error_ratio, correction_ratio, freq_code_ratio | 1.083, 1.096, 1.091 | 0.5 to 1.5 |
| error and code mismatches, held codes, count errors | 0, 0, 0, 0 | 0 |
| dco_start_ppm | 23.6 | ≤ 50 |
| spur_dbc, duty_pct, power_analog_mw | -73.98, 47.86, 3.749 | ≤ -30, 45 to 55 (stretch), 9 with the logic |
| agree_phase_pct, agree_freq_pct | 8.2, 7.63 | ≤ 20 |
| loop_phase_cpu_s, loop_frequency_cpu_s, presets_cpu_s, bench_cpu_s | 1069.8, 1072.5, 477.4, 2655.8 | |
| wall time of the bench | 29 minutes | |

Every loop row holds at tt; power waits for the logic's share (signoff/pending). The run on commit a6c5c22, with at most two other simulations on the machine, took 812 and 760 CPU-seconds for the two transistor runs and 397 for the presets, against 2180 to 2445 for each transistor run in CI's run with 32 jobs on 8 cores. The agreement with the model, 8.2 and 7.6%, is about twice sim_tt7's; the model's TDC has no memory, and the cause has not been looked into.

## Cost

At tt a reference cycle of the whole macro costs 30 to 35 CPU seconds with KLU and xtrtol = 7 on this machine while it carries six to nine other runs. In sim_tt4 each run simulated 86.2 cycles: 24 before the close (the logic's reset, its gains and its restart, then the shift) and 62 after it. The two runs took 2561 and 2608 CPU seconds, the block runs, the whole-macro preset run and the starting run 825, and the bench 100 CPU minutes and 57 minutes of wall time.

Before the restart nothing is judged but the held codes, and the logic counts ckr edges, not time: in direct mode it waits in settle until its gains are nearly ready and then raises restart. The bench therefore runs the reference at 5 ns from the end of cycle 2 until the edge that raises restart (the 18th fast edge, at 122.7 ns, in the scratch run below), and at 10 ns again from the next edge on, 10 ns after the restart's edge. The logic reaches its restart after the same count of ckr edges in half the time, so its state at the close is the same (the same gains, the same sigma-delta phase). From the restart's edge on the run is unchanged: the restart pulse lasts one 10 ns ckr cycle, the shift, the first closed sample and the 62 closed cycles follow as before, and the reference is never moved while it is high. Cycles 0 to 2, which carry the reset and the start check, keep 10 ns.

We checked it on a scratch run of the phase-step deck on the design, presets and starting voltages of sim_tt4, to six closed cycles:

| | sim_tt4 (10 ns throughout) | scratch run (5 ns before the restart) |
|---|---|---|
| restart's reference edge, first closed sample | 212 ns, 240.89 ns | 122.7 ns, 151.61 ns |
| fb after the reference, closed samples 0 to 4 | 384.84, 383.58, 381.58, 383.61, 377.42 ps | 384.82, 383.40, 381.44, 383.41, 377.25 ps |
| e and code at closed samples 0 to 3 | 4, 4, 4, 4 and 19.094, 19.102, 19.117 | the same |
| DCO over the 60 ns before the close | 1.199996 GHz | 1.199980 GHz |
| frequency in cycle 2, lines in cycle 2 | 1.1998904 GHz, 18.5 | the same |
| accepted time points, Newton iterations per ns | 62.5, 284 | 63.6, 293 |

The CPU follows the simulated time, so each run drops from 86.2 to 77.3 cycles, 10% less. At sim_tt4's rate a run would take about 2300 CPU seconds. In sim_tt7, on the repaired DCO, a cycle cost 33.1 CPU seconds against sim_tt4's 30.3, so the two runs took 2554 and 2541 CPU seconds, about what sim_tt4's took, the presets 1007 and the bench 102 CPU minutes and 62 minutes of wall time. The machine carried two to five other runs, and the two loop processes ran at a full core each. The scratch run took 35 minutes of wall time for its 21 cycles, on a machine short of memory (kswapd busy, ngspice at 55 to 60% of a core), so its CPU is not compared.

The bench does not meet its budget. In sim_tt7 one corner took 19 minutes of block, preset and starting runs and then 43 minutes for the two loop runs side by side, 62 minutes against 35, and at that rate the three corners take about 300 CPU minutes.

- The architecture's 11 to 13 CPU seconds a cycle at tt came with bypass, whose error here is a TDC step a cycle, on a machine with less load. Without bypass the levers give 0.44 of the plain setting's CPU on the same deck.
- Device evaluation is about 80% of the CPU and Newton takes 4.4 iterations a time point, neither of which the tolerances move. Fewer time points cost accuracy (see the settings).
- The 62 judged cycles make 80% of a run now. The two runs are the same up to the shift, about 150 ns. Running that stretch once would need a saved transient state, which the bench does not try.

In CI's run at tt (commit debc6ce) the preset runs took 12.8 minutes of wall time: 2.3 for the fit's DCO and TDC runs side by side, 5.3 for the whole-macro preset run and 5.2 for the starting run. Each loop run then took 52 minutes and about 3100 CPU seconds for 773 ns (50166 time points, 223646 Newton iterations, 2590 s of the 3123 s in matrix load). The time before the first closed sample is 152 ns of it, 20%, of which the fast stretch is 85 ns.

What was looked at and kept:

- The whole-macro preset sweep as two runs of three codes side by side, each 56 ns long against 92 ns, which would take about 2 minutes off the wall time. It was tried and taken back (see the failures).

- 35 and 42 steps a period (see the settings), rejected at ff for the scatter of the frequency at one code.
- The stretch before the close. Cycles 0 to 2 hold the reset and the start check at 10 ns, the 17 fast cycles are the logic's own count to its restart, and the three cycles after the restart are the restart pulse, the shift and the close. A faster reference before the restart (2.5 ns) would take about 40 ns off each run, 5%, and has not been tried on the TDC, the retimer and the watchdog.
- The starting run's 80 ns, which the ring needs to settle from its DC balance (the start run at ff was 102 ppm slow over 20 to 30 ns), and its 18 ns after the snapshot for the DAC lag.

The seed run takes about 85 CPU seconds (ff) and saves each loop run its own operating point, about 290 CPU seconds at tt. A corner therefore stays near an hour of wall time, against 35 minutes, and the target is not met without a faster machine, fewer devices in the macro or an accepted error on the DCO's frequency.

## Design findings

- The DCO's frequency moves the wrong way for one period after a code step. A step of one fine unit up at band 17 (starting run of sim_tt4) made the next period 0.3% slower, before the frequency rose by the expected 0.14%. The phase lost equals that of a first-order lag of 2.8 ns, which the model takes as its DAC lag, and which adds about 0.3 of a cycle to the loop's delay of 3.2 to 3.45 cycles. The switch gates' charge into the bank and the ring supply is the likely cause. On the repaired DCO a one-unit step at band 8 loses the phase of a 1.08 ns lag (starting run of sim_tt7), and its first periods after the step have not been examined.
- The sub-LSB cell does the same. With the preset's fraction the dither steps fine_sub[0] every cycle or two. A cycle whose code falls from 18.625 to 18.5 at its ckr edge ran at 1.20030 GHz, faster than either code holds still (1.19990 and 1.20017 GHz), and one whose code rises ran slower than both (sim_tt4, cycles 5 to 20). Over a cycle the step's sign is reversed.
- The logic's fine lines read code 0 for one reference cycle after it leaves reset (see Results).

### The TDC's memory

At tt the runs' samples straddled the TDC's threshold from 0 to 1 by 3.34 ps, more than the tenth of a step (2.7 ps) that the loop's gain allows, so the bench stopped there on commit a6c5c22 and in CI's run of commit af9460c. The straddle has a pattern. In the frequency run the phase rises through the threshold and reads 0 up to 290.57 ps and 1 from 301.93 ps; in the phase run it falls through it and reads 1 down to 287.24 ps and 0 from 285.93 ps. Taken apart by the word that the TDC read the cycle before, every threshold is cleanly bracketed, while thresholds 0 to 1, 2 to 3 and 4 to 5 lie 3.34, 1.08 and 1.99 ps or more higher for samples that come from below than for those that come from above. The TDC's threshold leans towards its last decision: a hysteresis of at least 0.13 of a step at tt. In the cycles either side of that threshold (phase run 21 to 25, frequency run 0 to 3) q[8] settles within 0.4 ns of fb's edge and holds until the next, 1.7 ns before ckr reads it, so the memory lies in what decides, not in a late read. Its cause has not been traced; the sense amplifiers' input drains, which float at 0.3 to 0.6 V after a decision (doc/notes/tdc.md, Design), and the output latch's load on the amplifier are the candidates. The loop bench now takes each threshold apart by the previous word, keeps the tenth of a step within each class, fits one step to both, and prints the least hysteresis shown as tdc_hysteresis_run_ps (taimen/measure.py, quantiser_figures; tests/test_measure.py covers a swept quantiser with 3 ps of memory, a TDC without memory, two words swapped and a reversed word). The model's TDC has none.

## Failures on the way, with cause and fix

- At ff the loop deck's operating point with the DCO's starting voltages as `.ic` values was not found by gmin or source stepping, and ngspice's 10 µs transient search ran the macro for over 50 CPU minutes (CI's run). Fix: the seeded start (see the operating point at ff).
- The first run of the bench with the seeded start at tt (signoff sim at tt, commit 50a1af2, the merge of the seeded start with the present logic and DCO) stopped in the analysis with a ckr edge before the first reference edge. The retimer's latches start from the seed's operating point, where the clock stands still, and ckr pulsed from 1.05 to 1.9 ns, while rst_n held the logic in reset. Fix: one such pulse is dropped and more are refused. Analysed again from that run's own raw files and trace, the run gave lock_err_steps 1, agree_phase 3.49%, agree_freq 3.04%, spur -66.54 dBc, held codes and code mismatches 0, and dco_start_ppm 26.1. Each transistor run took 2775 s of analysis on a machine carrying eight to ten other runs, with no operating point of its own.
- The whole-macro preset sweep, split into two runs of three codes, gave a wrong DCO gain where the preset fell between them. The first code of every run reads slow, since the ring still settles from its DC balance 20 ns after its kick (code 9 at band 12, tt: 1200.165 MHz as the first code of a run, 1201.273 MHz as the fourth in CI's single run), so the gain across the seam came out 1.446 MHz/code at tt against 2.553 in one run, and 3.455 against 3.767 at ff. Fix: one run again. The single run's first step is still large (3.53 against 2.5 MHz/code after it at tt), which matters only if the preset falls between its first two codes.
- The d_cosim run hung at t = 0 with no message. Cause: a .vvp older than the RTL, built before a port was added. Fix: the bench refuses a .vvp older than any file in rtl/.
- At ss and 125 °C the run failed in the model check of the kit's beta_bias PMOS (pfet 0.42/20 um, Pclm below zero). Fix: the bench's .spiceinit sets ng_nomodcheck, as signoff's does.
- The whole macro's operating point did not converge at ss, or at ff and -40 °C. Cause: the dynamic and latch nodes of the clocked blocks float at DC. Fix: 1 GOhm from each node to ground (rshunt), 2 nA at most, later raised to 1 TOhm (below).
- With the operating point found exactly, the ring sat at its DC balance point. A noiseless simulation has nothing to start it. Fix: one 50 uA, 50 ps current pulse into ring node n1 at 1.5 ns in the preset and starting runs, standing in for the noise that starts a real ring. The loop runs start from the starting voltages and need none.
- `.options bypass=1` from the start ended the whole macro's operating point in gmin stepping at a false solution (code lines at 0.9 V, 0.38 A from vddd). Applied after the operating point it converges, but it makes the ring's frequency scatter (see the settings).
- The loop deck's operating point held dco_en at 0 V, and the codes at zero, whatever the dac_bridge's out_undef said, so the DCO started 27 cycles late and the bank's gate line was kicked by 160 mV when dco_en rose. Cause: d_cosim sets every output to 0 at its initialisation, and the logic first runs after the operating point. Fix: gates force the reset values until 0.6 ns, and the run checks dco_en and the gate line at the operating point.
- With dco_en high at the operating point, the DCO was still 151 ppm fast in reference cycle 2 (sim_tt1), against 50 ppm allowed. The ring starts from its DC balance, and its frequency settles over about 40 ns (a 60 ns scratch run of the whole macro at band 17, fine 18 gave 1.20095 GHz over 5 to 10 ns and 1.19898 GHz from 45 ns on). Fix: the starting voltages. A scratch run of the settings deck with them gave 1.19899, 1.19896, 1.19899 and 1.19894 GHz in cycles 0 to 3, within 30 ppm of its final value.
- The start was first judged against later cycles with the same codes. The preset's fraction (9/16 at tt) never repeats two whole codes of 18 after the dither starts, so no cycle matched and the bench stopped. Fix: a fit over the dithered codes, linear in the codes before and after each cycle's ckr edge. The fast reference leaves no 10 ns cycles at held codes before the restart, and the fit has gone: cycle 2 holds the reset codes without dither, and the starting run gives the settled frequency at exactly those codes.
- The first trace line of the earlier logic disagreed with the q nodes, because its TDC register was held in reset until the second ckr edge after rst_n rose and the trace gave that register. The present logic's trace decodes each word itself, but writes one line of unknowns at ckr's first event at the operating point, before the logic is reset. sim_tt3, the same runs as sim_tt4, stopped on that line. Fix: lines before the reset are dropped, and every later line must read.
- The DAC lag was first taken from each period's frequency after the step, and the step was lost: the periods repeat a pattern of about ±350 ppm every few periods, which the notes then put down to the divider's switching and which the step limit of exactly 1/50 of the period gives (see the step limit). Fix: the phase lost, over whole groups of 12 periods.
- The starting run first took its snapshot at 60 ns and judged its settling over two 10 ns windows, which moved by 15 ppm against 20 allowed (sim_tt4), near the windows' own scatter. Fix: the snapshot at 80 ns and 20 ns windows.
- The whole-macro preset run took a 10 ps step limit and the loop runs 16.7 ps with trtol forced to 1, and the two differ in integration error by a few hundred ppm of frequency (see the settings). Fix: the whole-macro preset run takes the loop runs' step, and both run at trtol 7. The preset at tt moved from 18.22 (earlier bench) to 18.58, and fb's period before the close was 10.0004 ns in sim_tt1.

- With the repaired DCO, sim_tt6 stopped in the presets: band 8, fine codes 10 to 15 gave 1.1179 to 1.1347 GHz on the whole macro, against 1.2 GHz expected from the DCO alone. Cause: the 1 GOhm shunt. Every node of the DCO's new gate-line filter (four 1.7 MOhm resistors into the gate capacitor) leaks to ground through it, and the operating point of the whole macro at the reset codes put the gate line 59 mV low at tt, 73 mV at ss and 48 mV at ff against no shunt. Fix: 1 TOhm, which moves the line by 0.05 to 0.08 mV. With it the whole macro's operating point converges at tt, ss and ff (-40 °C), and so does the loop deck's, with the logic in d_cosim, at ss and at ff (operating points only, scratch runs, 1.16108 V and 1.02614 V on the gate line). Without any shunt the whole macro's operating point at the reset codes also converged at all three corners with the present cells.

- The first ff run on the 16.459 ps step (commit ca0bd79) stopped in its gain figures. A phase read at e = 2 in the frequency-step run lay 0.33 ps above one read at e = 3 in the phase-step run, and the TDC step's estimate refused any overlap. Every row's figure was printed, but the bench exited 1 and signoff took none of them. Fix: a level may reach up to a tenth of a step past the next, which a reversed word (about two steps) still fails.

## The operating point at ff

The loop deck's `.ic` values pin the ring and its buffer mid-transition (clk at half the supply), and the rest of the macro must then reach a DC solution around nodes that no DC solution holds. At tt and ss gmin stepping found one, at ff it did not.

Attempt 1 limited ngspice's transient search of the operating point to 10 ns (`optran 1 1 1 1n 10n 0`) and refused a run that used it, since the search's end point is no DC solution. That kept CI from hanging but left ff without figures.

Attempt 2 put the starting voltages into the operating point in part. These were scratch op-only copies of CI's ff phase deck, one core each, on a machine with other runs:

| Starting voltages in the operating point | Result at ff |
|---|---|
| all 159 as `.ic` (CI's deck) | gmin and source stepping fail |
| all but clk as `.ic` | still in true gmin stepping after 2.7 minutes, stopped |
| all but the ring's (vring, n1 to n3, the taps, ac to nx) and clk | still in gmin stepping after 6 minutes, stopped |
| the gate line and its filter only (nbias_d, nf1 to nf3, nbias) | converged by true gmin stepping in 64 s, gate line 0.99962 V |
| all 159 as `.nodeset` | converged by true gmin stepping in 76 s, gate line 0.99962 V |

Both that converged leave the ring at its DC balance (n1 = n2 = n3 = 0.652 V, vring 1.179 V against 0.865 V running), and a ring started from there fails the start check. The starting run at ff, which does exactly that, ran 102 ppm slow over 20 to 30 ns and 15 ppm slow over 30 to 40 ns against its settled frequency.

Attempt 3, a seeded start, is the bench's method now. A seed run finds the operating point with the starting voltages as nodesets, and the loop runs start from it by `uic`, with the starting voltages on the DCO and bias nodes. Scratch runs of CI's ff phase deck to 45 ns, against the settled frequency of a starting run with every node saved (1199.9850 MHz), gave:

| Start | Reference cycles 0, 1, 2 (even count), ppm | Cycles 0, 1, 2 (odd count), ppm |
|---|---|---|
| every node of the printed operating point, starting voltages of the netlist's nodes | -20.4, -40.0, -38.8 | -44.9, -49.3, -62.0 |
| the same, dac_bridge's undefined level set to each line's reset level | the same to 0.1 ppm | |
| every node of the seed's raw file, starting voltages with the kit resistors' own nodes | -20.0, -39.6, -35.2 | |

Each took 170 to 200 CPU seconds. In all three dco_en reads 2.03 V at the first time point and dips to 0.86 V at 35 ps, back above 0.95·vdd by 0.15 ns, and the gate line moves by 14 µV and returns. The dac_bridges are not the cause, since the second row changes nothing. ngspice refuses `.ic` on the transistors' body nodes (`IC on non-existent node`, the internal `#body` nodes), which therefore start at 0 V. The seed's operating point also converged at tt and ss (scratch runs, 70 and 81 s of wall time), with the gate line at 1.045985 V and 1.124476 V against 1.04599 V and 1.12448 V in CI's preset runs. After the seed's operating point ngspice prints `Too many iterations without convergence` once, at every corner, and the transient goes on.

In that version's first run at tt the seed with all 184 starting voltages as nodesets (the netlist's 159 nodes and the kit resistors' own nodes) passed dynamic gmin stepping once, then failed gmin and source stepping on ngspice's second pass and fell back on the transient search, which the bench refuses. The same seed converged at ff. That version's seed then tries again with the netlist's named nodes alone as nodesets, and then with none, and the second try converged at tt by true gmin stepping.

## Open points

- The three loop runs take 52 to 61 CPU minutes each and 30 to 36 minutes of wall time in CI's run of commit ed0613c, which took 53 minutes in all on 8 cores; they start after 27 other runs, in the rows' order (see Cost).
- At the step limit every run reads the DCO about 460 ppm slow at ff against a quarter of the step, and loop_start at ff reads about 40 ppm, nearly all of it the step's (see the step limit).
- CPU: see Cost.
- The held codes: the logic's reset release (see Results).
- The TDC leans towards its last decision by at least 3.34 ps at tt (see The TDC's memory); neither the TDC bench nor the model shows it, and its cause has not been traced.
- power: the logic's share comes from the flow, which is not built; the bench prints the analog part.
