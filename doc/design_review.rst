Design review
=============

The plan was reviewed before design work by reading and calculation, with small discrete-time loop models; no circuit was simulated in the review. A second reading of the plan and the specification added R11 to R13, and R14 to R16 come from the block and loop runs. Each fault below is kept with the test or run that covers it today. "Covered" means that a test or a bench in CI exercises the failing case, "partly covered" that only part of it is run, and "planned" that the part it concerns is not built yet and the case stands in signoff/pending.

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
     - Gains sized on the sampled loop with its delay. The planned delay could not be built (R14), so with codes landing 3.2 to 3.45 cycles after their sample the loop uses α = 0.07 and β = 1.4e-3: 1.975 to 2.027 MHz nominal with 1.75 to 1.79 dB of peaking, 1.74 to 2.30 MHz and at most 1.91 dB over ±10% of K̂ (`python3 -m taimen.loop_z`, z-domain).
     - Covered: tests/test_logic.py records the RTL filter's impulse response in Icarus and checks the z-domain closed loop at 0.8, 1.0 and 1.25 of nominal gain. Planned: model bandwidth runs with K̂ forced ±10% at N = 8 and 12.
   * - R2
     - A one-bit ckr toggle sampled by wdclk, exactly four reference cycles long in lock, never changes, so ref_lost rises with a good reference.
     - high
     - A 5-bit Gray count of ckr edges, synchronised into wdclk, must change.
     - Planned: the reference watchdog is not built. The watchdog divider runs on transistors in the loop bench.
   * - R3
     - With the divider held until align there is no watchdog clock, so a missing reference hangs the sequencer with no flag, and a wrapped count misleads the search.
     - high
     - The DCO runs and the divider divides from reset; align restarts one count without stopping fb; a count window with ref_lost is discarded.
     - Partly covered: the divider has no hold input and restart shortens one count (divider check, loop bench pre-roll). Planned: the reference-loss cases of the model and logic bench.
   * - R4
     - Align lands fb outside the TDC, which saturates and winds up the integrator, so preset lock takes 1.6 to 4.9 µs.
     - high
     - First count N − k with k measured on transistors, integrator frozen while saturated, an open-loop slide before closing.
     - Partly covered: the freeze is tested in the logic tests, k is measured by the divider check, and the loop bench logs where fb lands after align at each corner (loop.log). Planned: the slide, and preset_lock over 16 align phases.
   * - R5
     - Whole-code rounding at large G sweeps the phase 2 to 3 steps, so abs(e) = 2 shows in lock.
     - high
     - First-order sigma-delta on the fine code with 4 fractional bits; presets store them.
     - Partly covered: the modulator is tested in the logic tests and runs in the transistor loop. Planned: model runs at ff over 20 fractional code positions.
   * - R6
     - A count that passes the ±2 check, or a search one count off, saturates the TDC and lock takes 3 to 13 µs.
     - high
     - The count is a gross check; the slide measures the residual drift and corrects the integrator before closing.
     - Planned: the check, slide and search are not built.
   * - R7
     - A band search landing on a fine rail loses lock and repeats the same search forever.
     - high
     - Coarse search at fine 8, one band move on a rail, cal_fail at any band, two searches at most, a band hop in track.
     - Planned: the search is not built.
   * - R8
     - Summed white-noise formulas hide the limit cycle across a 40 ps step at ss, which gives 15 to 18 ps.
     - high
     - Sigma-delta of R5, TDC quantisation budgeted at 8 ps, jitter from a time-domain run of the quantised model with seeded noise.
     - Planned: the noise bench is not built. The spur measurement is tested on synthetic edges.
   * - R9
     - A 1.7 GHz top band at tt reaches only 1.18 GHz at ss.
     - medium
     - Band 63 at least 1.9 GHz and band 0 at most 0.55 GHz at tt, checked at ss and 125 °C and at ff and −40 °C.
     - Covered: the dco bench at both temperature ends of every corner (rows dco_low, dco_high, dco_overlap).
   * - R10
     - The transistor loop takes 14 to 29 minutes, near the run limit, and CI time was undercounted.
     - medium
     - Measured: 50 to 80 CPU seconds a reference cycle on transistors, so the one-run form took 97 to 140 CPU minutes a corner and CI ran past its two hours. The loop bench now takes the specification's two-run form: a settling run on the loop model fitted at the corner, and a transistor run from the presets that closes at cycle 34 and runs ten closed cycles, with rows for the right count (loop_count) and the sign of the correction (loop_correction).
     - Partly covered: the bench prints loop_cpu_s and bench_cpu_s at every corner, and its minutes come from them. The transistor run still takes over 30 minutes a corner, because the sequencer's start and the shift take 34 cycles (doc/notes/loop.md).
   * - R11
     - A preset 0.5% slow passes the ±2-count check, align leaves fb 400 ps late, and the drift matches the slide's 2 steps a cycle, so the TDC stays saturated with no timeout.
     - high
     - The slide must outrun the largest drift that the check or a band hop can leave, and time out into the fine search. A logic case at ±2 counts.
     - Planned: the slide is not built; the rule is carried in the sequencer's description and the case in signoff/pending.
   * - R12
     - Trim runs only at fine codes 8 to 23 while the search accepts 3 to 28, so with a 20-code band step no band allows trim and K̂ stays at its default, up to three times off.
     - high
     - Trim at every code that the search accepts, each step limited by the room to the nearer rail. A shifted DCO table that needs code 26.
     - Planned: trim is not built; the case stands in signoff/pending.
   * - R13
     - A TSPC counter stage that sits unclocked from clear until late in a 320 ns window loses its state at fast and hot, so the count is off by 256 or 512.
     - high
     - Every counter bit holds statically from clear to read; the upper stages are static.
     - Covered: the counter bench counts a full window at N = 8 and reads it 30 and 400 ns later at every corner and both temperature ends (row counter_window).
   * - R14
     - The plan lands each code 0.67 to 0.9 of a cycle after its sample, which leaves half a reference cycle from ckr to the DCO. The TDC word settles 1.1 to 3.1 ns before ckr, and at the slow Liberty corner the ones count, product and sum took 32.8 ns against 5 ns.
     - high
     - Three register stages (decode, products, code) with prefix adders, so codes land 3.2 to 3.45 cycles after their sample, and the gains of R1 sized again for that delay. Over −20% and +25% of K̂ the bandwidth now spans 1.43 to 2.82 MHz, so gain trim must reach ±10%.
     - Partly covered: the z-domain test of R1 uses the pipelined RTL, and the transistor loop runs with it. Planned: the flow bench times the pipeline at the slow and fast corners.
   * - R15
     - The DCO's gain is above the plan's 1 to 1.5 MHz a code: 1.73 at tt near 1.2 GHz, 2.9 at ff and about 5 in the low bands at ff, so G reaches nearly 3 at N = 8 against the planned 0.1 to 1.3. A one-code dither then sweeps the phase nearly three TDC steps, beyond what the sigma-delta of R5 was sized for.
     - high
     - Not fixed yet. The choices are a fine unit that scales with the band current, or the binary sub-LSB fine DAC that R5 names as the fallback.
     - Partly covered: the loop bench runs at ff with the DCO as it is (row lock_corners). Scratch runs of the loop model at ff, N = 12, undershoot to -2 steps 30 to 60 cycles after the 100 ps phase step in 11 of 15 presets and TDC steps (doc/notes/model.md). Planned: the fine unit or the sub-LSB DAC, and model runs at N = 8.
   * - R16
     - Found in the transistor loop. The presets come from a whole-macro run 24 to 92 ns after its start, and the loop settled 0.11, 0.40 and about 0.10 codes above them at tt, ss and ff (0.02 to 0.04% in frequency). With the integrator's time constant of about 50 cycles (Kp/Ki), such an offset adds a static phase error of the offset over Kp to the bench's 100 ps phase step, so after the close the error stood at three steps for about ten cycles at tt and ss and at five steps for nine cycles at ff, and came within one step 15 to 25 cycles after the close.
     - medium
     - The slide of R6 reads the residual drift before the loop closes and corrects the integrator, which covers a stored preset that is slightly off as well as this bench error. The preset run also needs a settle of several bank-line time constants.
     - Partly covered: the loop bench shows the error at each corner (rows lock_tt and lock_corners). Planned: the slide, and a longer settle in the preset run.
