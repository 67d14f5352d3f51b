# Closed loop

The loop bench (benches/taimen_bench.py, bench `loop` in signoff/taimen.toml) runs once for each corner. A reference cycle of the whole macro on transistors, with the logic in d_cosim, costs 50 to 80 CPU seconds, so the loop settles in the two runs that the specification allows when one run would take over 30 minutes a corner: a settling run on the loop model fitted at the corner (doc/notes/model.md), and a transistor run that closes the loop from the presets and runs ten reference cycles. Each figure that the bench prints belongs to one run, and the bench names them in its output.

## Method

1. Presets. The bench finds the band and fine code that a stored preset would hold for 1.2 GHz at its corner, as the factory calibration would. A survey run steps bands 0, 16, 32, 48 and 63 at fine 16 with bias and DCO alone and clk loaded by capacitors; a second run takes three bands around the target at fines 0, 16 and 31. The last points come from the whole macro, six fine codes one apart in the chosen band, with the reference held low. The fine code is interpolated to 1/16 of a code and the DCO gain there gives K̂ = Kdco·Tref²/step.
2. TDC. The tdc bench's own deck runs at the corner, beside the preset runs, and `taimen.tdc_sweep` gives the step and the offset at the middle of count 8.
3. Settling run. The logic RTL runs in Icarus around the DCO, divider, TDC and retimer models, with the six whole-macro points as the DCO table and the TDC's step and middle. It takes the schedule of the transistor run below, closes with the 100 ps phase step, takes a +0.1% reference frequency step 100 cycles after the close and ends 220 cycles after it. lock_err_steps is the largest abs(e) over cycles 30 to 59 after the close and over cycles 190 to 219 (90 to 119 after the frequency step). settle_err_close and settle_step_err_max give the error at the close and the largest error after the frequency step.
4. Transistor run. One transient of the whole macro, every leaf cell on transistors. rst_n falls at 0.3 ns and rises half a cycle after the first reference edge; the sequencer loads the presets, computes the gains (20 cycles) and settles, and its align restarts the divider. The run stops at cycle 30, reads where fb lands, and moves the reference (an `alter` of its pulse) so that fb trails it by the TDC's middle plus 100 ps, allowing for fb's drift until the loop closes. The loop closes at cycle 34 (the hold input falls half a cycle before) and the run ends ten cycles later.
5. Transistor figures. count_errors counts the fb periods inside the ten closed cycles that do not hold N = 12 clk periods. correction_codes is the fine code read from the macro's 31 code lines over the last six closed cycles, after the filter's pipeline delay, less its mean over the 16 cycles before the close, signed by the TDC error at the close, so it is positive when the code moves fb toward the TDC's middle. The preset runs check that the DCO's frequency rises with the code, so the two together give the sign of the whole loop's correction. tr_err_close and tr_err_last give the TDC error read from the q nodes at the first and last ckr edge. spur_dbc, duty_pct and power_analog_mw (vdda and vddd) come from the same ten cycles, and loop_cpu_s and loop_s_per_cycle give the run's cost.

`make loop-long` runs the transistor run with 60 closed cycles at tt (the one-run form, about two hours) and then also prints transistor_lock_err_steps, the largest abs(e) over cycles 30 to 59 after the close.

Each logic output drives the macro through sky130_fd_sc_hd__inv_1 after a dac_bridge, and each macro output is loaded by an inv_1 input, so every pin sees a kit cell on both sides.

## Results

From the schematic with estimated wire loads, in the run of `.ci/run` on a clean clone that first ran the two-run form at every corner (`signoff run -j 20`, eight cores):

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C |
|---|---|---|---|
| Preset band, fine code | 17, 18.22 | 26, 11.95 | 10, 14.92 |
| DCO gain at the preset (MHz/code) | 1.717 | 1.133 | 2.770 |
| TDC step, middle (ps) | 26.7, 282.6 | 35.2, 385.0 | 21.3, 225.7 |
| lock_err_steps (settling run) | 1 | 1 | 2 |
| settle_err_close, settle_step_err_max (settling run) | 5, 4 | 3, 3 | 5, 6 |
| count_errors | 0 | 0 | 0 |
| correction_codes | 0.479 | 0.896 | 0.396 |
| tr_err_close, tr_err_last | 3, 3 | 3, 3 | 5, 3 |
| spur_dbc | -58.8 | -64.5 | -60.6 |
| duty_pct | 46.8 | 48.7 | 45.7 |
| power_analog_mw | 2.56 | 2.40 | 2.78 |
| loop_s_per_cycle | 68.5 | 54.9 | 81.8 |
| loop_cpu_s, bench_cpu_s | 3014, 3975 | 2413, 3393 | 3601, 4625 |

At ff the settling run's error dips to -2 at cycles 47 and 48 after the close, on the tail of the phase step's overshoot, so lock_corners fails there and stands in signoff/pending. The settling run's -1 plateau after the overshoot matches the one-run transistor record below, which stayed at -1 from cycle 36 to 51 without reaching -2. At ss the TDC error stays at 3 through the ten closed cycles on transistors while the code has moved 0.9 codes, because the DCO is still settling from its start (see the failures below).

### One-run form

Before the two-run form, the loop ran as one transient on transistors at every corner, closing at cycle 34 and ending 60 cycles after the close, 94 cycles in all. From the schematic with estimated wire loads, run with `signoff sim signoff/taimen.toml loop --corner C` on the bench of that time (eight cores shared by three such runs):

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C |
|---|---|---|---|
| Preset band | 17 | 26 | 10 |
| Preset fine code | 18.22 | 11.95 | 14.92 |
| DCO gain at the preset (MHz/code) | 1.717 | 1.133 | 2.770 |
| TDC step (ps) | 26.7 | 35.2 | 21.3 |
| K̂ (TDC steps a cycle per code, times N) | 6.44 | 3.22 | 12.99 |
| Largest abs(e), cycles 30 to 59 after the close | 1 | 1 | 1 |
| spur_dbc | -71.5 | -76.7 | -73.5 |
| duty_pct | 46.8 | 48.7 | 45.7 |
| power_analog_mw | 2.56 | 2.40 | 2.78 |
| loop_s_per_cycle | 67.3 | 52.8 | 79.8 |
| bench_cpu_s | 7221 | 5835 | 8417 |

After the close the error stood at three steps for about ten cycles at tt and ss and at five steps for nine cycles at ff, and came within one step 15 to 25 cycles after the close (design review, R16).

![Lock transient at tt, one-run form](../img/lock_transient.png)


## Failures on the way, with cause and fix

- The d_cosim run hung at t = 0 with no message. Cause: a .vvp older than the RTL, built before a port was added. Fix: the bench refuses a .vvp older than any file in rtl/.
- The DCO sat at X-driven codes through the operating point. Cause: the dac_bridge drove an unknown logic value at mid-supply, which half-turned on every code switch. Fix: out_undef set so that the inverting kit driver gives a full logic level (see below for which), and rst_n that falls after t = 0, since the logic takes its reset values on a falling edge.
- A `resume` after the end of the run started a second run from t = 0. Fix: the transistor run has no stop after the close; the frequency step moved to the settling run.
- At ss and 125 °C the run failed in the model check of the kit's beta_bias PMOS (pfet 0.42/20 um, Pclm below zero). Fix: signoff's own .spiceinit skips the model check (ng_nomodcheck), and the loop bench runs its decks there too.
- The first closed runs saturated the TDC for many cycles. Cause: presets from the capacitor-loaded DCO runs were 0.1 to 0.3% off on the whole macro, and at 1.2 GHz 0.1% is 0.4 TDC steps a cycle of drift, which the align cannot absorb. Those runs also started from the false operating point described below, so part of the error may have been the bias still starting. Fix: the last preset points from the whole macro, which also carries the real clock loads.
- The whole-macro runs started with the bias dead and every kit inverter at mid-supply, and the DCO gave one clock edge in a 90 ns run. Cause: `.options bypass=1`, kept for its 35% speed-up in transient, made the macro's operating point end in gmin stepping at a false solution (code lines at 0.9 V, 0.38 A from vddd). Starting with uic from the bias and DCO voltages of the capacitor-loaded run did not serve either, because the bias then wandered for over 90 ns and the frequency with it (1.19 down to 1.03 GHz at ss). Fix: no bypass. The operating point then converges at tt (nbias 0.637 V, as in the DCO alone).
- Without bypass the operating point still failed at ss (gmin and source stepping both failed, and ngspice's transient operating point ran for over 30 minutes) and at ff, -40 °C, in the loop deck. Cause: the dynamic and latch nodes of the clocked blocks float at DC. Fix: every macro run adds 1 GOhm from each node to ground (rshunt), which draws 2 nA at most. The preset and loop decks then converge in 8 to 31 s at every corner (scratch runs of the operating point alone).
- The loop deck read the logic's unknown outputs as low at the operating point, so dco_en rose only when reset reached the logic at 0.3 ns. Raising dco_en kicks the bank gate line down by about 160 mV (0.637 to 0.476 V at tt), through the bank devices' overlap capacitance, and the DCO then starves for hundreds of ns while the line recovers. In the loop this looked like a preset 0.3 codes slow, and the error stayed at two steps for a dozen cycles after the close. Fix in the bench: each logic output reads at the operating point as its reset value (dco_en and cnt_clr high, the rest low). The kick itself is a DCO start-up hazard that the sequencer's settle must cover, and is kept as an open point of the DCO.
- With the operating point found exactly, the ring then sat at its DC balance point: the ss survey gave 3 edges in band 0. A noiseless simulation has nothing to start it. Fix: one 50 uA, 50 ps current pulse into ring node n1 at 1.5 ns in every run, standing in for the noise that starts a real ring.
- From a cold bias the DCO's bank gate line (about 20 pF of unit gates) charges from iref alone, which takes 0.3 to 0.6 us. This is the DCO's start-up time after bias_pd falls, and the sequencer's settle must allow for it.
- The integral path was first sized for peaking alone (α = 0.075, β = 6.0e-4); its 125-cycle integrator left about three steps of error 80 cycles after a 0.1% frequency step. Fix: α = 0.07 and β = 1.4e-3 (doc/notes/logic.md).

- CI did not finish within its two hours. Cause: the one-run form took 97 to 140 CPU minutes a corner, and the slowest corner set CI's length. Fix: the two-run form above. A gain divider at three quotient bits a cycle, tried to shorten the start, needed 23.8 ns against 10 ns at the slow Liberty corner (yosys and OpenSTA, scratch run), so the divider stays at one bit a cycle and the transistor run closes at cycle 34.

- The first measure of the correction was fb's delay after the reference edge at the close less its mean over the last three closed cycles. Applied to the one-run transistor records it gave +17.9 ps at tt, +0.4 ps at ss and +32.5 ps at ff. Cause of the small ss figure: the DCO is still settling from its start when the loop closes (it runs 615 MHz slow 40 ns into the run and comes within 1 MHz only after about 30 cycles, from a ring that starts at the operating point), so fb's phase and the DCO's frequency both carry that drift, one against the correction and one with it. Fix: the correction is read on the code lines, which the drift does not reach. Holding the code lines at the preset codes from the operating point did not shorten the DCO's start (a scratch run of the first 60 ns at tt: the first edges came at about 50 ns, 631 MHz slow).

- The first full transistor run of the two-run form at tt moved the reference at cycle 26 and closed at 30, and the TDC read -8 from the close on. Cause: the divider's restart rose at 263.7 ns, three cycles later than the loop model gives, because the DCO's slow start delays the first ckr edge to 49.5 ns, so fb's period was taken from the old count and the restart then moved fb by 7 ns. The bench's own check stopped the run (restart did not end before cycle 25). Fix: the shift at cycle 31 and the close at 34, as in the one-run form, where the restart ended about 16 ns before the check's edge at tt.

- In that first CI run with `-j 20` and the loop bench at raised priority, the 17 dco runs shared the five other cores, took over 30 minutes of wall time each and were stopped at the dco bench's default limit, so the dco rows gave no value. Fix: the dco bench's minutes set to 120 in signoff/taimen.toml. Its CPU time is 10 to 12 minutes a run alone, and in the second CI run, beside the other runs, it had reached 14 CPU minutes after 51 minutes of wall time, so 60 minutes was too short as well.

## Blocks swapped one at a time

The loop was first closed in scratch runs (benches/scratch/behavioural_loop.py, not a signoff bench) with XSPICE stand-ins for the DCO, divider, TDC and retimer, then with the transistor DCO and behavioural divider, TDC and retimer. With the transistor DCO the loop pulled in from TDC saturation to errors of -4, -2, 0, 0, 2 within five cycles of track (scratch run at tt, behavioural TDC of 25 ps). A ring-oscillator stand-in (d_osc) stalled the run at 63 ns; its cause was not found, and the stand-in was dropped. The scratch runs were stopped before their end, so they give no lock figure.

## Cost

A reference cycle of the whole loop on transistors takes 67 CPU seconds at tt, 53 at ss and 80 at ff without bypass, with three loop runs sharing the machine (one-run form above); with bypass it had taken 30 to 45 seconds. In scratch runs of the first 80 ns at tt, a 33 ps step limit in place of 16.7 ps saved 11%, `.options bypass=1` changed nothing, and KLU could not be used, because ngspice falls back to Sparse 1.3 with the XSPICE code models. A ten-cycle timing run at ss and 125 °C reached cycle 39 in 25 minutes before it was stopped. The transistor run is 46 cycles from reset, of which 34 go to the sequencer's start and the shift, and the settling run takes seconds. In CI, `signoff run -j 20` starts the 17 dco runs and the 3 loop runs together, and the loop bench raises its own scheduling priority (nice -10), because its runs come last in the rows' order and set CI's length.
