# Closed loop on transistors

The loop bench (benches/taimen_bench.py, bench `loop` in signoff/taimen.toml) runs the whole macro of spice/taimen_analog.spice, every leaf cell on transistors, with the logic of rtl/ in Icarus through ngspice's d_cosim. It runs once for each corner.

## Method

1. Presets. The bench finds the band and fine code that a stored preset would hold for 1.2 GHz at its corner, as the factory calibration would. A survey run steps bands 0, 16, 32, 48 and 63 at fine 16 with bias and DCO alone and clk loaded by capacitors; a second run takes three bands around the target at fines 0, 16 and 31. The last points come from the whole macro, six fine codes one apart in the chosen band, with the reference held low. The fine code is interpolated to 1/16 of a code and the DCO gain there gives K̂ = Kdco·Tref²/step.
2. TDC. The tdc bench's own deck runs at the corner and `taimen.tdc_sweep` gives the step and the offset at the middle of count 8.
3. Loop. One transient. rst_n falls at 0.3 ns and rises after cycle 2; the sequencer loads the presets and settles, and its align restarts the divider. The run stops at cycle 30, reads where fb lands, and moves the reference (an `alter` of its pulse) so that fb trails it by the TDC's middle plus 100 ps, allowing for fb's drift until the loop closes. The loop closes at cycle 34 (the hold input falls half a cycle before). The run ends 60 cycles after the close.
4. Figures. The TDC word is read at each ckr edge from the q nodes. lock_err_steps is the largest abs(e) over cycles 30 to 59 after the close. spur_dbc, duty_pct and power_analog_mw (vdda and vddd) come from the same 30 cycles. loop_cpu_s and loop_s_per_cycle give the run's cost.

With `--cycles` above 60 the reference also steps by 0.1% in frequency 60 cycles after the close, for the model agreement rows; signoff does not run it, and it prints step_err_max and step_err_last40, the largest error after the step and over its last 40 cycles. `make loop-step` runs it at tt with 220 cycles after the close. The z-domain model of the quantised loop (`taimen.loop_z.bench_errors`) takes about 100 cycles to bring the error back to one step after such a step, so the signed-off run ends before it.

Each logic output drives the macro through sky130_fd_sc_hd__inv_1 after a dac_bridge, and each macro output is loaded by an inv_1 input, so every pin sees a kit cell on both sides.

## Results

From the schematic with estimated wire loads, run with `signoff sim signoff/taimen.toml loop --corner C` on the bench as committed (eight cores shared by three such runs):

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C |
|---|---|---|---|
| Preset band | 17 | 26 | 10 |
| Preset fine code | 18.22 | 11.95 | 14.92 |
| DCO gain at the preset (MHz/code) | 1.717 | 1.133 | 2.770 |
| TDC step (ps) | 26.7 | 35.2 | 21.3 |
| K̂ (TDC steps a cycle per code, times N) | 6.44 | 3.22 | 12.99 |
| lock_err_steps | 1 | 1 | 1 |
| spur_dbc | -71.5 | -76.7 | -73.5 |
| duty_pct | 46.8 | 48.7 | 45.7 |
| power_analog_mw | 2.56 | 2.40 | 2.78 |
| loop_s_per_cycle | 67.3 | 52.8 | 79.8 |
| bench_cpu_s | 7221 | 5835 | 8417 |

After the close the error stood at three steps for about ten cycles at tt and ss and at five steps for nine cycles at ff, and came within one step 15 to 25 cycles after the close (design review, R16).

![Lock transient at tt](../img/lock_transient.png)


## Failures on the way, with cause and fix

- The d_cosim run hung at t = 0 with no message. Cause: a .vvp older than the RTL, built before a port was added. Fix: the bench refuses a .vvp older than any file in rtl/.
- The DCO sat at X-driven codes through the operating point. Cause: the dac_bridge drove an unknown logic value at mid-supply, which half-turned on every code switch. Fix: out_undef set so that the inverting kit driver gives a full logic level (see below for which), and rst_n that falls after t = 0, since the logic takes its reset values on a falling edge.
- A `resume` after the end of the run started a second run from t = 0. Fix: the stop for the frequency step is placed only when the run goes past it.
- At ss and 125 °C the run failed in the model check of the kit's beta_bias PMOS (pfet 0.42/20 um, Pclm below zero). Fix: signoff's own .spiceinit skips the model check (ng_nomodcheck), and the loop bench runs its decks there too.
- The first closed runs saturated the TDC for many cycles. Cause: presets from the capacitor-loaded DCO runs were 0.1 to 0.3% off on the whole macro, and at 1.2 GHz 0.1% is 0.4 TDC steps a cycle of drift, which the align cannot absorb. Those runs also started from the false operating point described below, so part of the error may have been the bias still starting. Fix: the last preset points from the whole macro, which also carries the real clock loads.
- The whole-macro runs started with the bias dead and every kit inverter at mid-supply, and the DCO gave one clock edge in a 90 ns run. Cause: `.options bypass=1`, kept for its 35% speed-up in transient, made the macro's operating point end in gmin stepping at a false solution (code lines at 0.9 V, 0.38 A from vddd). Starting with uic from the bias and DCO voltages of the capacitor-loaded run did not serve either, because the bias then wandered for over 90 ns and the frequency with it (1.19 down to 1.03 GHz at ss). Fix: no bypass. The operating point then converges at tt (nbias 0.637 V, as in the DCO alone).
- Without bypass the operating point still failed at ss (gmin and source stepping both failed, and ngspice's transient operating point ran for over 30 minutes) and at ff, -40 °C, in the loop deck. Cause: the dynamic and latch nodes of the clocked blocks float at DC. Fix: every macro run adds 1 GOhm from each node to ground (rshunt), which draws 2 nA at most. The preset and loop decks then converge in 8 to 31 s at every corner (scratch runs of the operating point alone).
- The loop deck read the logic's unknown outputs as low at the operating point, so dco_en rose only when reset reached the logic at 0.3 ns. Raising dco_en kicks the bank gate line down by about 160 mV (0.637 to 0.476 V at tt), through the bank devices' overlap capacitance, and the DCO then starves for hundreds of ns while the line recovers. In the loop this looked like a preset 0.3 codes slow, and the error stayed at two steps for a dozen cycles after the close. Fix in the bench: each logic output reads at the operating point as its reset value (dco_en and cnt_clr high, the rest low). The kick itself is a DCO start-up hazard that the sequencer's settle must cover, and is kept as an open point of the DCO.
- With the operating point found exactly, the ring then sat at its DC balance point: the ss survey gave 3 edges in band 0. A noiseless simulation has nothing to start it. Fix: one 50 uA, 50 ps current pulse into ring node n1 at 1.5 ns in every run, standing in for the noise that starts a real ring.
- From a cold bias the DCO's bank gate line (about 20 pF of unit gates) charges from iref alone, which takes 0.3 to 0.6 us. This is the DCO's start-up time after bias_pd falls, and the sequencer's settle must allow for it.
- The integral path was first sized for peaking alone (α = 0.075, β = 6.0e-4); its 125-cycle integrator left about three steps of error 80 cycles after a 0.1% frequency step. Fix: α = 0.07 and β = 1.4e-3 (doc/notes/logic.md).

## Blocks swapped one at a time

The loop was first closed in scratch runs (benches/scratch/behavioural_loop.py, not a signoff bench) with XSPICE stand-ins for the DCO, divider, TDC and retimer, then with the transistor DCO and behavioural divider, TDC and retimer. With the transistor DCO the loop pulled in from TDC saturation to errors of -4, -2, 0, 0, 2 within five cycles of track (scratch run at tt, behavioural TDC of 25 ps). A ring-oscillator stand-in (d_osc) stalled the run at 63 ns; its cause was not found, and the stand-in was dropped. The scratch runs were stopped before their end, so they give no lock figure.

## Cost

A reference cycle of the whole loop takes 67 CPU seconds at tt, 53 at ss and 80 at ff without bypass, with three loop runs sharing the machine (loop_s_per_cycle above); with bypass it had taken 30 to 45 seconds. A ten-cycle timing run at ss and 125 °C reached cycle 39 in 25 minutes before it was stopped. The signed-off run is therefore 94 cycles from reset. It takes 120 CPU minutes at tt, 97 at ss and 140 at ff in all, within the bench's limit of 300 minutes in signoff/taimen.toml, and well over the 30 minutes that CI aims at.
