Design review
=============

The plan was reviewed before design work by reading and calculation, with small discrete-time loop models; no circuit was simulated in the review. A second reading of the plan and the specification added R11 to R13, and R14 to R16 come from the block and loop runs. R17 to R33 come from a reading of the first closed loop (netlists, RTL, model, measurement code and waveforms, backed by short simulations) and of the revised plan. R34 to R55 come from a reading of the loop that met its rows on the schematic, backed by runs at ss and ff, and of the third plan. Each fault below is kept with the test or run that covers it today. "Covered" means that a test or a bench in CI exercises the failing case, "partly covered" that only part of it is run, and "planned" that the part it concerns is not built yet and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gains sized in continuous time, with no loop delay, give 2.3 MHz nominal and 2.6 MHz with K̂ 10% low, outside 1.5 to 2.5 MHz.
     - high
     - Gains sized on the sampled loop with its delay. With codes landing 3.2 to 3.45 cycles after their sample (R14) the loop uses α = 0.07 and β = 1.4e-3: 1.975 to 2.027 MHz nominal with 1.75 to 1.79 dB of peaking, 1.74 to 2.30 MHz and at most 1.91 dB over ±10% of K̂ (`python3 -m taimen.loop_z`, z-domain).
     - Covered: tests/test_logic.py records the RTL filter's impulse response in Icarus and checks the z-domain closed loop at 0.8, 1.0 and 1.25 of nominal gain; the model bench measures bandwidth and peaking at N = 8 and 12 after trim at every corner (rows bw_n8 to peak_n12).
   * - R2
     - A one-bit ckr toggle sampled by wdclk, exactly four reference cycles long in lock, never changes, so ref_lost rises with a good reference.
     - high
     - A 5-bit Gray count of ckr edges, synchronised into wdclk, must change.
     - Covered: tests/rtl/tb_ref_watchdog.sv, and the logic bench's long_lock_n8 and long_lock_n12 (2000 locked cycles with ref_lost low).
   * - R3
     - With the divider held until align there is no watchdog clock, so a missing reference hangs the sequencer with no flag, and a wrapped count misleads the search.
     - high
     - The DCO runs and the divider divides from reset; align restarts one count without stopping fb; a count window with ref_lost is discarded.
     - Covered: the logic bench's absent_at_start, stop_in_check and stop_in_third_coarse_step, and the model bench's refloss_flag and refloss_relock at every corner.
   * - R4
     - Align lands fb outside the TDC, which saturates and winds up the integrator, so preset lock takes 1.6 to 4.9 µs.
     - high
     - First count shortened by the divider's k measured on transistors, integrator frozen while saturated, an open-loop slide before closing.
     - Covered: preset_lock at every corner (model bench) and the logic bench's preset cases.
   * - R5
     - Whole-code rounding at large G sweeps the phase 2 to 3 steps, so abs(e) = 2 shows in lock.
     - high
     - Sigma-delta on the fine code; presets store the fraction. Widened to u5.3 on fine_th and fine_sub by R17.
     - Covered: tests/rtl/tb_sigma_delta.sv, the logic bench's fractions cases and the model bench's lock_err_steps (R17).
   * - R6
     - A count that passes the ±2 check, or a search one count off, saturates the TDC and lock takes 3 to 13 µs.
     - high
     - The count is a gross check; the slide measures the residual drift and corrects the integrator before closing.
     - Covered: the logic bench's count cases at ±1 and ±2 counts (R21, R30) and the model bench's presets one and two counts off, printed beside preset_lock.
   * - R7
     - A band search landing on a fine rail loses lock and repeats the same search forever.
     - high
     - Coarse search at fine 8, one band move on a rail, cal_fail at any band, two searches at most, a band hop in track.
     - Covered: the logic bench's target_fine_31_5, target_above_band_63 and cal_fail.
   * - R8
     - Summed white-noise formulas hide the limit cycle across a 40 ps step at ss, which gives 15 to 18 ps.
     - high
     - Sigma-delta of R5 and R17, TDC quantisation budgeted at 8 ps, jitter from a time-domain run of the quantised model with seeded noise.
     - Covered: the noise bench at ss (row jitter), an estimate with its breakdown by source.
   * - R9
     - A 1.7 GHz top band at tt reaches only 1.18 GHz at ss.
     - medium
     - Band 63 at least 1.9 GHz and band 0 at most 0.55 GHz at tt, checked at ss and 125 °C and at ff and −40 °C.
     - Covered: the dco bench at both temperature ends of every corner (rows dco_low, dco_high, dco_overlap).
   * - R10
     - The transistor loop takes 14 to 29 minutes, near the run limit, and CI time was undercounted.
     - medium
     - Measured cost in CPU seconds a reference cycle; the loop bench runs from lock (R20, R23).
     - Partly covered: the bench prints the CPU of each run and of the whole bench at every corner; the README gives each bench's CPU minutes from CI's run. See R23.
   * - R11
     - A preset 0.5% slow passes the ±2-count check, align leaves fb 400 ps late, and the drift matches the slide's 2 steps a cycle, so the TDC stays saturated with no timeout.
     - high
     - The slide outruns the largest drift that the check or a band hop can leave, and times out into the fine search.
     - Covered: the logic bench's count cases at ±2 counts and stop_mid_slide.
   * - R12
     - Trim runs only at fine codes 8 to 23 while the search accepts 3 to 28, so with a 20-code band step no band allows trim and K̂ stays at its default, up to three times off.
     - high
     - Trim at every code that the search accepts, each step limited by the room to the nearer rail.
     - Covered: the logic bench's trim_at_code_26.
   * - R13
     - A TSPC counter stage that sits unclocked from clear until late in a 320 ns window loses its state at fast and hot, so the count is off by 256 or 512.
     - high
     - Every counter bit holds statically from clear to read; the upper stages are static.
     - Covered: the counter bench at every corner and both temperature ends (row counter_window).
   * - R14
     - The plan lands each code 0.67 to 0.9 of a cycle after its sample. The TDC word settles 1.1 to 3.1 ns before ckr, and at the slow Liberty corner the ones count, product and sum took 32.8 ns against 5 ns.
     - high
     - Three register stages (decode, products, code) with prefix adders, so codes land 3.2 to 3.45 cycles after their sample, and the gains of R1 sized again for that delay.
     - Partly covered: the z-domain test of R1 uses the pipelined RTL, and the transistor loop runs with it. Planned: the flow times the pipeline at the slow and fast corners (keys flow and flow_* in signoff/pending).
   * - R15
     - The DCO's gain is above the plan's 1 to 1.5 MHz a code, so a one-code dither sweeps the phase nearly three TDC steps at ff.
     - high
     - Taken over by R17.
     - See R17.
   * - R16
     - The loop settled 0.11 to 0.40 codes above presets taken from a short whole-macro run, which added a static error after the close.
     - medium
     - The slide reads the residual drift before closing and corrects the integrator. The loop bench starts its transistor runs in lock from the DCO's own settled voltages.
     - Covered: the model bench's presets one and two counts off, and the loop bench's start check (dco_start_ppm).
   * - R17
     - One fine code moves the phase 0.28 (ss, 1.2 GHz) to 2.5 (ff, 0.8 GHz) TDC steps a cycle; a one-code dither sweeps more than a step.
     - high
     - Three binary sub-LSB cells on fine_sub[2:0] and the sigma-delta to u5.3.
     - Covered: the model bench's lock_err_steps at N = 8 and 12 over 20 fractional positions at every corner (row model_lock_err), the logic bench's fractions cases, and lock_corners on transistors.
   * - R18
     - The beta multiplier's noise reaches the ring through the gate line's pole near 4 MHz, about 23 to 27 ps after the loop.
     - high
     - Gate line filtered below 20 kHz behind a start-up bypass; ring sized at the current the noise estimate asks for.
     - Covered: the noise bench at ss with its breakdown by source (row jitter), an estimate.
   * - R19
     - The gate line charges from iref, so after en the first edge comes at 48 ns and 0.1% at 256 ns; from a cold bias 0.39 µs.
     - high
     - Bank tail always on; en parks only the ring; start-up bypass across the filter with a timer.
     - Covered: the dco_start bench (1 µs supply ramp and en step) at every corner and both temperature ends (rows dco_start_ramp, dco_start_en); the model takes the DAC lag from its fit.
   * - R20
     - The loop rows could not fail: a dead loop and a reversed TDC word passed; the operating point held dco_en low.
     - high
     - Corrections judged against the applied step and the logic's own trace; operating point with the DCO running; runs started in lock.
     - Covered: tests/test_loop_bench.py (a dead loop, a reversed word into the logic and on the nodes, and a swapped sign all fail), and the check of dco_en and the gate line at the seed's operating point, from which both loop runs start.
   * - R21
     - With the integrator frozen while saturated, pull-in is about 0.56 steps a cycle, so presets ±0.2 to ±0.52% off stay saturated.
     - high
     - Slide with timeout, acquire timeout, and the count's error moved into the integrator before align (R30).
     - Covered: the logic bench's count cases at ±1 and ±2 counts at N = 8 and 12 at ff, and the model bench's offset presets at every corner.
   * - R22
     - The decode read one bubble at tap 0 as the falling edge, +8 saturated.
     - medium
     - Falling edge only when q[0] is low and q[15] high.
     - Covered: tests/rtl/tb_tdc_decode.sv with bubble words.
   * - R23
     - The transistor loop costs 33 to 68 CPU seconds a cycle, and an XSPICE device forces trtol to 1.
     - high
     - KLU and xtrtol = 7, each checked once against plain settings (doc/notes/loop.md); runs started in lock; DCO bench windows sized per corner.
     - Partly covered: the loop bench prints its CPU per cycle and the README gives each bench's CPU minutes from CI's run. Bypass after the operating point, 35 and 42 steps a period, and a looser reltol were tried and dropped, the first two because they scatter the ring's frequency and the last because it saved no iterations. The seeded start spares each run its own operating point (doc/notes/loop.md). Each loop run still takes over 35 minutes.
   * - R24
     - The model held one band and six codes, with no counter, wdclk, reference stop, DAC lag or temperature.
     - high
     - The fitted model: every band at the run temperature and at 27 °C from short transistor runs, DAC lag, 16 TDC thresholds, divider k and delay, counter, wdclk, a reference that can stop.
     - Covered: the model bench at every corner (rows preset_lock to peak_n12) and tests/test_fit.py, tests/test_model.py.
   * - R25
     - The watchdog's clock spans 9 to 64 MHz, so its threshold must be at most 8 wdclk cycles, and the flag must not wait on ckr.
     - medium
     - Threshold 8 wdclk cycles, flag in the wdclk domain.
     - Covered: refloss_flag at every corner (model bench), tests/rtl/tb_ref_watchdog.sv and the logic bench's reference cases.
   * - R26
     - Every schematic was written by a Python schematic writer, and the TDC, divider, counter and retimer carried no reason for their sizes.
     - medium
     - The writer is removed; the .sch files are the sources, kept by hand in xschem, with the reasons for the sizes beside each device or group of like devices.
     - Fixed in the schematics themselves; tests/test_schematics.py checks that each netlists to its subcircuit with the macro's ports.
   * - R27
     - The DCO's AC-coupled restorer sets the clock's duty: 45.7% at ff in closed loop.
     - low
     - Replica-biased restorer or a duty corrector.
     - Planned: not built; the loop bench prints duty_pct at every corner (stretch row duty).
   * - R28
     - The counter's limit at ss and −40 °C lay somewhere between 1.57 and 3 GHz.
     - medium
     - The edge counter's front end rebuilt for 3 GHz at ss and −40 °C.
     - Covered: counter_fast at every corner and both temperature ends.
   * - R29
     - The model started the agreement runs with no frequency error while the transistor DCO could be 0.05% off.
     - high
     - The model starts from the transistor run's own state and lock code; the loop runs start from the DCO's settled voltages, and the bench fails if the DCO is over 50 ppm from its final frequency at cycle 2.
     - Covered: agree_phase and agree_freq at every corner, and tests/test_loop_bench.py.
   * - R30
     - A passing ±2 count admits up to 1.17% at N = 8, beyond a 3-step slide.
     - high
     - Count window W = ⌈384/N⌉ cycles, the count error moved into the integrator through K̂ before align, slide of the remaining drift.
     - Covered: the logic bench's count cases at ±2 counts at N = 8, ff.
   * - R31
     - A band hop in track at ff, N = 8 closes at once on a band step that misses 16 units by a fraction of a unit.
     - high
     - Four open cycles after a hop to read the drift, integrator corrected, then close.
     - Covered: the logic bench's hop cases with a ±0.5-unit band-step error at ff, N = 8.
   * - R32
     - Steered 1 µA units drew 1.09 mA whatever the band, so the DCO took about 3 mW.
     - medium
     - Smaller units and the DCO core within 2.2 mW.
     - Partly covered: the dco bench prints dco_power_mw near 1.2 GHz and the loop bench power_analog_mw. The power row waits for the logic's share from the flow (signoff/pending).
   * - R33
     - A reference lost mid-slide or mid-trim froze a code 0.7 to 1.4% off, so a search replaced a restart.
     - medium
     - Restart from the integrator's code and the last trimmed K̂.
     - Covered: the logic bench's stop_mid_slide and stop_mid_trim.
   * - R34
     - Band 63 at fine 31 reached 1.90 GHz at ss with no added load and lost 1.2 GHz at about 23 fF a ring node, inside the capacitance that extraction is expected to add. The header's mirror ratio had fallen to 1.08 at ss.
     - high
     - Header and its diode at 0.7 um, twice the earlier length, so the header current follows its diode. The ring's stages, taps and header drawn and extracted first (layout/dco_core.tcl), which add at most 7 fF a node.
     - Covered: dco_top, band 63 with 25 fF added on each ring node at every corner and both temperature ends. The extracted row waits for the layout (signoff/pending).
   * - R35
     - The start-up timer never re-armed, so after a power-down cycle the gate line restarted 15.6 mV low with a time constant near 87 us.
     - high
     - bias_pd empties the timer, which closes the line's start-up path again.
     - Covered: dco_start's power-down cycle, judged by dco_start_ramp at every corner and both temperature ends.
   * - R36
     - The TDC's tap nets carried no wire load, and the jitter estimate used one lock state and one seed.
     - high
     - 2 fF on each tap; the noise bench runs 10 lock fractions on each of two dies and reports the worst; the model takes the TDC's thresholds to 1 ps and the DAC's mismatch.
     - Covered: jitter (noise bench at ss). The TDC's own mismatch is not in the model.
   * - R37
     - The sub-LSB carry went backwards under mismatch on most dies.
     - medium
     - Unit cells at 0.42/4 and sub-LSB cells built from stacks of the unit's own device, so the carry stays near 0.2 of a unit at every corner. The model carries the cell's measured mismatch.
     - Covered: dco_sub_carry over 8 mismatch samples, and lock_err_steps on four dies with the DAC's mismatch at every corner.
   * - R38
     - 78% of the bank's current was steered into vdd at tt, the start-up copy took 126 uA, and the header's size reason did not match its operating point.
     - low
     - Size reasons that match the measured operating point.
     - Partly covered: the dco bench prints the core's power near 1.2 GHz and the loop bench the analog power. The power row waits for the logic's share from the flow (signoff/pending).
   * - R39
     - Setup at the slow corner did not close as synthesised, and the reset synchroniser drove 929 loads.
     - high
     - Pipeline the slide's clamp and the integrator's update; the flow buffers the reset tree.
     - Planned: flow_setup, with the OpenROAD flow (signoff/pending).
   * - R40
     - A ratio written while locked was ignored, or taken at a later band hop with 670 saturated readings.
     - high
     - A register block whose apply handshake restarts the sequencer from load.
     - Planned: the register block and a ratio change through the bus in the logic bench (signoff/pending).
   * - R41
     - The search budget lasted the life of the part, so the fourth loss of lock after reset parked in fail.
     - high
     - The budget belongs to one loss of lock and is cleared on lock.
     - Planned: a logic bench case with four losses of lock in one run (signoff/pending).
   * - R42
     - locked stayed high for 3.4 to 6.0 us while the reference was lost.
     - medium
     - ref_lost clears locked through its synchroniser.
     - Planned: the reference-stop cases check locked low within the flag time (signoff/pending).
   * - R43
     - The dco bench's 20 ps step gave fewer than 50 steps a period above band 4 at ff and -40 °C, so band 59 read an overlap of 0.200 that did not repeat.
     - high
     - A hand-written dco bench with three transients, each at 54.3 steps of its fastest period, measuring only the end bands of each carry class; the fit's DCO runs at 52.6 steps a period.
     - Covered: dco_low, dco_high and dco_overlap at every corner and temperature.
   * - R44
     - CI took 86 to 115 minutes of its 120, and CPU a run roughly doubled with 32 jobs on 8 cores.
     - high
     - At most as many simulations as cores, each bench one simulation wide; the dco bench cut as in R43.
     - Covered: CI runs the sign-off five runs at a time, each loop bench with its two transistor runs side by side and every other bench one simulation wide, so that at most eight simulations run on eight cores, and prints the CPU of the sign-off run. The locked row order starts the loop runs after 27 others, so they cannot run first; CI's run of commit ed0613c took 53 minutes.
   * - R45
     - Presets that still pass the check but sit up to 2.5 counts off lock in up to 1.795 us, and the locked bit rises 0.2 to 0.5 us after e reads lock.
     - medium
     - preset_lock stays on exact presets, with the off-preset worst printed beside it; the datasheet gives both times.
     - Partly covered: the model bench prints the lock time with the preset one and two counts off. The locked bit's time is not printed yet (startup_datasheet in signoff/pending).
   * - R46
     - The loop decks' step limit was exactly 1/50 of the 1.2 GHz period, so the DCO's edges locked to the time grid.
     - medium
     - A step limit of 16.459 ps, 50.63 steps a period at 1.2 GHz, in every loop deck.
     - Covered: loop_start, spur and the agree rows at every corner, with the quarter-step check of the starting run in the loop notes.
   * - R47
     - The TDC's thresholds came from a 16 ps walk, so the middle was known only to 8 ps at ff, and the loop's gain was not read from the runs.
     - medium
     - Thresholds found to 1 ps by bisection; the loop's gain read from the runs' own samples and printed beside K̂.
     - Covered: agree_phase and agree_freq, and kdco_run_mhz, tdc_step_run_ps and alpha_run printed at every corner.
   * - R48
     - The 25 fF headroom load sat mid-range of what extraction adds to a ring.
     - high
     - The ring drawn and extracted first; the headroom load is the larger of 25 fF and 1.5 times the extraction's largest node.
     - Covered: dco_top at 25 fF, which the drawn ring's 7 fF a node keeps at its floor (doc/notes/dco_layout.md).
   * - R49
     - A band 63 between 1.200 and 1.203 GHz ends the fine search at N = 12 in cal_fail while a 1.2 GHz row passes.
     - high
     - The top row asks for 1.21 GHz, two counts above the target.
     - Covered: dco_top (1.21 GHz).
   * - R50
     - A setting applied while the reference is lost ran the check with the old code on its return.
     - medium
     - A pending-apply flag in ckr, cleared only by load, sends hold's exit to load.
     - Planned: with the register block (signoff/pending).
   * - R51
     - An apply did not clear the search count, so a part could park in fail for a ratio it never searched.
     - medium
     - An apply clears the search count and cal_fail.
     - Planned: with the register block (signoff/pending).
   * - R52
     - bias_pd was tied low in the logic and no register drove it.
     - medium
     - A power-down bit drives bias_pd and dco_en, clears locked and starts from load on release.
     - Partly covered: dco_start's power-down cycle on transistors. The register bit and its logic bench case wait for the register block (signoff/pending).
   * - R53
     - A step limit that is merely not a sub-multiple of the period still admitted steps that lock edges to the grid, and dco_start ran at 41.7 steps a period.
     - medium
     - Each deck that reads a frequency or phase is checked once at its fastest corner against a quarter of its step, and dco_start takes at least 50 steps a period in every run.
     - Covered: the quarter-step records in the DCO, start-up and loop notes; loop_start, the start-up rows and the dco rows.
   * - R54
     - A lock time read from e alone counts cycles with the loop open, so a sequencer stuck in hold could pass refloss_relock.
     - medium
     - A lock window counts only cycles in track with ref_lost low, and the locked bit's time is printed beside each lock time.
     - Planned: with the logic's repairs (signoff/pending).
   * - R55
     - The bandwidth sweep started at 0.7 MHz, above the peak of a loop with K̂ 10% high.
     - low
     - At least 17 points from 0.2 MHz, denser around the peak.
     - Planned: with the logic's repairs (signoff/pending).
