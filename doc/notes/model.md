# Behavioural model

The behavioural model (model/) closes the logic RTL of rtl/ around real-number models of the DCO, divider, TDC, retimer, edge counter and watchdog divider, in one Icarus image. `make model` builds it as build/model/taimen_model.vvp with top `taimen_model`. Its parameters come from files and plusargs written by the Python fit at the run's corner; nothing in the model is fitted by itself.

## Blocks

| File | Block |
|---|---|
| model/dco_model.sv | Frequency from a table of 1040 rows, x = (16 + E)·coarse + ones(fine_th) + fine_sub/8, linear between rows and along the last segment beyond row 1039. The frequency follows the code with a first-order lag (the bank's DAC). Each half period takes the code present at its start. Optional period noise from a file. |
| model/tdc_model.sv | Tap i reads the reference as it stood th_i before fb's rising edge, so it reads 1 when fb rises at least th_i after a reference rising edge and less than th_i after the following falling edge. The word is on q 0.3 ns after fb rises. Saturation is a result, never an assertion. |
| model/divider_model.sv | fb rises every N = 8 + p clk edges, delayed from the launching clk edge, and stays high one clk period. A count ends when it reaches 8 + p as p stands at that edge, so a p that changes early in a count sets that count's length. restart starts one count of N − k, the first clk edge that samples it counting as one. |
| model/retimer_model.sv | One flop on falling clk and two on rising clk, then the retimer's delay to ckr. |
| model/counter_model.sv | 10-bit count of clk rising edges that wraps. en is retimed on rising clk, clr clears at once. |
| model/watchdog_divider_model.sv | wdclk = fb/4. |
| model/taimen_model.sv | Reference, reset, the blocks around `taimen_logic`, the trace and the event log. |

The model stops with `$fatal` outside its fit: a run temperature more than 0.5 °C from the table's, a DCO frequency above the divider's or the counter's limit, an unknown or non-thermometer code, an unknown ratio, a DCO noise file that runs out, or the logic turning the DCO or bias off. A table that does not rise strictly, holds other than 1040 rows or lacks its temp_c line is refused, and so are TDC thresholds that are not 16 rising numbers.

## Parameter files and plusargs

| Plusarg | Meaning |
|---|---|
| `+dco_table=FILE` | `# comments`, one line `temp_c T`, then 1040 lines `x hertz`, x = 0 to 1039 |
| `+band_unit_error=E` | a coarse LSB is worth 16 + E units (default 0) |
| `+temp_c=T` | the run's temperature, within 0.5 °C of the table's |
| `+dac_tau_ps=T` | time constant of the frequency after a code change |
| `+tdc_thresholds=FILE` | 16 rising thresholds in ps, tap 0 first, `#` comments |
| `+divider_k=K`, `+divider_delay_ps=D` | restart depth, and clk edge to fb edge |
| `+retimer_delay_ps=D` | clk edge to ckr |
| `+divider_max_ghz=F`, `+counter_max_ghz=F` | frequency limits of the divider and the counter |
| `+dco_noise=FILE` | optional, one number a line in fs, added to successive DCO periods |
| `+dac_errors=FILE` | optional, the DAC's cell errors in nominal fine units, one line `unit K E` for each unit cell K = 0 to 30 and `sub J E` for each sub-LSB cell J = 0 to 2 (1/8, 1/4 and 1/2 of a unit). Code c with sub code s is worth the first c unit cells and the sub-LSB cells of s, each its nominal plus its error. A unit error outside ±0.5, a sub-LSB error as large as its cell's weight, a missing, repeated or unreadable line stops the run |
| `+ratio=N` | 8 to 12 (the logic takes up to 15) |
| `+mode=M` | 0 preset with check, 1 search, 2 direct |
| `+preset_valid=V`, `+preset_coarse=B` | |
| `+preset_fine128=F` | fine code with 7 fractional bits, 0 to 4095 |
| `+preset_khat256=K` | K̂ at N = 1 in TDC steps per fine code, u8.8 |
| `+start_phase16=P` | the first reference edge comes P/16 of a DCO period (at the starting codes) later, default 0 |
| `+ref_start_ns=T` | no reference edge before T, default 0 |
| `+ref_stop_ns=T`, `+ref_stop_len_ns=L` | the reference stops low at T for L |
| `+phase_step_ps=S`, `+phase_step_ns=T` | every reference edge after T comes S earlier |
| `+freq_step=R`, `+freq_step_ns=T` | the reference period becomes 10 ns/(1 + R) after T |
| `+pm_amp_ps=A`, `+pm_freq_hz=F` | sinusoidal phase modulation of the reference edges |
| `+reset_ns=T` | rst_n rises at T, default 20 |
| `+stop_ns=T` | the run ends at T |
| `+lock_stop_cycles=C`, `+lock_after_ns=T` | the run ends C cycles after abs(e) ≤ 1, with an fb edge every cycle, has held for 100 cycles, counting cycles whose reference edge comes after T |
| `+pull_stop_ns=T` | the run ends T after the first of 100 cycles in a row without a saturated reading, counted from the first cycle in track (at least 100 cycles) |
| `+place_ref_ps=D` | at the ckr edge where restart falls, the reference is moved once so that fb's next edges trail it by D |
| `+trace=FILE` | the trace below |
| `+events=FILE` | optional event log, added after the contract's list |
| `+ref_noise=FILE` | optional, one number a line in fs, added to successive reference rising edges; the run stops with $fatal if the file runs out. Added for the noise bench |

The reference's rising edges lie on a 10 ns grid that starts at 5 ns plus the start phase. The supplies and bias are taken as up, and the DCO runs from time 0 at the codes that the logic presents in reset (the preset, or band 32 at fine 16 when the preset is not valid and the mode is not direct).

## Trace

The trace has a header line starting with `#` and then one line per rising ckr edge after rst_n rises, written just after the edge:

| Column | Meaning |
|---|---|
| cycle | ckr edges since reset, from 0 |
| ref_ns | the reference rising edge that this ckr edge retimed |
| fb_ns | the fb rising edge whose TDC word the logic took at this edge, `nan` if no fb edge came since the previous ckr edge |
| e | decode of that word, −8 to 8, positive when fb is late |
| sat | 1 when the word is saturated |
| state | the sequencer's state number, below |
| locked, ref_lost, cal_fail, check_failed | status bits |
| coarse | band on the macro's pins |
| fine128 | the filter's fine code with 7 fractional bits, taken at this edge |
| khat256 | K̂ in use, u8.8 |

No line is written while ckr is stopped, since ckr stops with the reference. The event log gives the time of every change of the status bits and the state, including those that come while ckr is stopped (ref_lost): one line `time_ns state S locked L ref_lost R cal_fail C check_failed F` per change, after a `#` header.

## Sequencer states

| Number | State |
|---|---|
| 0 | load |
| 1 | settle |
| 2 | check |
| 3 | align |
| 4 | slide |
| 5 | acquire |
| 6 | coarse search |
| 7 | fine search |
| 8 | trim |
| 9 | track |
| 10 | band hop |
| 11 | hold (reference lost) |
| 12 | fail (cal_fail, parked) |

## Run time

A scenario costs about 0.2 CPU seconds per microsecond of simulated time in Icarus: a preset start of 3.5 µs takes about 0.5 s, a cold start of 17 µs about 3 s and 2000 locked cycles (21 µs) about 4.6 s (scratch runs on this machine, one at a time). The DCO, divider and counter alone take about 1.4 s of the last. The prefix adders of the logic are written as one process for each level, on whole vectors, which simulates far faster than one net or loop for every node and synthesises to the same gates. The model bench ends every run as soon as its figure is complete, with `+lock_stop_cycles` or `+pull_stop_ns`, so its 127 model runs at tt took 29.5 CPU-s in the run of the present RTL below, against 172 s in the earlier run at tt, whose runs had a fixed length.

## Verification

tests/test_model.py checks the blocks in `tests/rtl/tb_model_blocks.sv` with known answers (TDC counts for fb 9 steps early to 9 late, the falling-edge word, N = 12 and one count of N − 3 after restart, the align count of N − 2 with p one higher until just after the first fb edge and N after it, fb's delay, wdclk = fb/4, the retimer's 1.5 periods plus its delay, the counter's wrap past 1023, the DCO's frequency at codes with a sub-LSB part, and the DAC lag, which the bench must miss with a time constant of zero). It runs the sequencer's paths through the model (preset start, mode 2, cold start with search and trim, a reference outage), checks that fb trails the reference by the TDC's middle in lock, that 1 ps of added period moves the locked code by 0.6 to 1.1 codes at tt, and that each assertion above stops the run.

## Fit at the corner

taimen/fit.py fits the model at the corner that signoff gives. Each block runs on transistors in a short ngspice deck of its own, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, two decks at a time. The model bench runs these decks with KLU. The noise bench and the loop bench, which runs the DCO and TDC decks for its own presets, keep them on the Sparse solver. Codes and control levels reach the cells through sky130_fd_sc_hd__inv_1 drivers with 80 ps source edges, clocks through sky130_fd_sc_hd__clkbuf_4, and each block drives its next stage.

| Block | Run | Parameter | CPU at tt, ss (s) |
|---|---|---|---|
| DCO and bias | 30 codes in three transients by band at the run temperature, then fine 8 to 24 and back in band 24 | `+dco_table`, `+dac_tau_ps` | 98, 83 |
| DCO and bias | 16 of those codes at 27 °C in the same split, where the run is at another temperature | the stored table of the stale presets | none, 58 |
| TDC | the tdc bench's circuit, fb walked against the reference 16 ps a sample until a sample past the 16th transition, then four probe decks that bisect each transition to 1 ps | `+tdc_thresholds` | 33 + 60, 33 + 55 (walk + probes, commit 93de08e) |
| divider | N = 12 at 1.2 GHz with one restart, fb loaded by the watchdog divider and 8 fF | `+divider_k`, `+divider_delay_ps` | 27, 21 |
| retimer | 1.2 GHz clock, six reference edges, ckr into two clkbuf_16 | `+retimer_delay_ps` | 7, 6 |

The CPU times are those of the tt and ss runs below, on the shared machine with a load average of 6 to 8. They moved by up to half with the load from run to run. The DCO rows' come from the runs under Time step of the DCO runs (tt from the scratch run, ss from the model bench), on a lighter load.

- DCO. The points are band 0 at fine 0, bands 1, 33 and 49 at fine 0, and 26 bands at fine 31 from band 0 to band 63, denser in the low bands where the curve bends most. They run in order of x = 16·coarse + fine, so each code step is small, in three transients split by band (0 to 8, 10 to 30 with the DAC step, 33 to 63): the first from power-up with 100 ns for band 0, the others from their own operating points after 20 ns. A ring node held low for the operating point (`.ic`) starts each ring at once, as in the dco bench; the 50 uA kick of the single run left band 8 without a rising edge for 11 ns at ss, -40 °C. Each point allows 2 ns for the step and counts two periods at the slowest corner's frequency, or 3 ns if that is longer. Each transient first runs 16 ns at its fastest point on a 16.3 ps step, then restarts on 1/52.6 of the period read there (third to fifth rising edge), and on 20 ps at most, the single run's step, so every window gets 50 steps a period or more on a step that is no whole fraction of a period. The fit fails on a window or DAC step under 50 steps a period (shortest period over longest step). The DCO decks set rshunt = 1e12, as the dco bench does, because the second transient's operating point at tt overflowed the filter resistor's expression on its way. The table is the monotone piecewise cubic (Fritsch and Carlson) through ln f at the points, evaluated at every x from 0 to 1039. The clock carries its next stages as capacitors (divider 3.2 fF, counter 7.4 fF, retimer 3 fF, output buffer 6 fF, wire 15 fF), as in the dco bench, whose notes record that the real divider and counter moved band 0 by 0.05% at six times the CPU.
- DAC lag. A first-order lag from f0 to f1 loses (f1 − f0)·τ cycles against a step taken at once, so τ is the phase that the edges lost by the end of a 10 ns record over f1 − f0. On transistors the frequency settles within about 1.5 ns of the code edge, but the period in which the code lands is kicked away from both frequencies by the switch gates (752 ps against 735 ps before and 723 ps after, for fine 8 to 24 at tt), and that kick holds most of the lost phase. The bench takes the larger τ of the rising and falling step.
- TDC. The walk is 16 ps a sample, which brackets each transition within 16 ps. Four probe decks then halve every bracket in turn. Each holds the middles of the brackets still wider than 1 ps, one fb edge a reference period, after a leading pulse whose word is dropped, and its offsets are read against the driver skew of the walk (the median over the walk's samples). The brackets therefore halve exactly, and each transition ends in a bracket of 1 ps and is placed at its middle. A probe sample more than 3 ps off its schedule, a word that is not a thermometer code, a count that falls as the offset rises, or a bracket still over 1 ps after five rounds stops the fit. The 16 thresholds are the transitions themselves, so the model carries the TDC's own step errors, and the bench prints their largest distance from their straight line. In the noise bench at ss and 125 °C (commit 93de08e, below) the walk took 35 CPU-s and the four probes 53 s, and the transitions lay up to 3.7 ps off their line, against the ±8 ps to which the walk alone places them. Before the probes, the walk alone took 86 to 100 CPU-s on a busier machine. A 1 ps walk would take about 16 times the walk, and a 1 ps walk across each 16 ps bracket 240 samples in one deck, about three times the four probes' 72 reference periods. tests/test_fit.py checks the bisection on synthetic TDCs with known uneven transitions (found to 0.5 ps in four rounds of 16 samples) and steps finer than the walk, and checks that a word read on the wrong fb edge, a probe that returns garbled or missing values, a walk short of the last transition and a probe that never narrows all stop the fit. tests/test_tdc_sweep.py checks the reading of probe samples against their schedule.
- Divider and retimer. taimen.divider reads k and the clk-to-fb delay. The retimer's delay is from the rising clk edge that makes ckr to ckr, the median over the reference edges.
- Limits. `+divider_max_ghz` and `+counter_max_ghz` are 3 GHz, the frequency that the rows divider_ratios_fast and counter_fast hold both blocks to at every corner. The bench does not simulate them. counter_fast fails at ss and −40 °C, where the model's counter limit is therefore not shown; the DCO's top band there is 1.57 GHz.

Presets are found in the fitted table, as the factory calibration would find them. The band is the one that holds the target with its fine code nearest 16, the fine code keeps 7 fractional bits, and K̂ = Kdco·Tref²/step, with Kdco the table's slope at the preset and the step the mean of the thresholds'. Stored presets at 27 °C come the same way from the 27 °C table.

### Time step of the DCO runs

The single transient of commit 13a1af5 stepped at 20 ps, 42 steps a period at 1.2 GHz and 17 at band 63 at ff, -40 °C. Scratch runs of `fit.dco_run` alone (KLU, on signoff's header of each corner from the dco bench's runs of doc/notes/dco_core.md) compare it with the split runs of commit c474f8f:

| Corner | CPU, one run and three | Largest point difference | Below 1.3 GHz | Presets N = 8 to 12 | K̂ | DAC lags, rising and falling |
|---|---|---|---|---|---|---|
| ff, -40 °C | 61, 115 s | 0.69% (band 58) | 0.085% (band 1, fine 0) | 0.047 codes | 0.32% | 930, 1096 to 1085, 977 ps |
| tt, 27 °C | 59, 98 s | 0.48% (band 63) | 0.36% (band 0, fine 31) | 0.14 codes | 0.39% | 1129, 1038 to 1134, 1043 ps |
| ss, 125 °C | 54, 90 s | 0.62% (band 33) | 0.21% (band 1, fine 0) | 0.18 codes | 1.0% | 1224, 1037 to 1187, 1106 ps |
| ss, -40 °C | 50, 74 s | 0.48% (band 33) | 0.27% (band 2, fine 31) | 0.13 codes | 0.37% | 1518, 1349 to 1553, 1369 ps |

The single run read the upper points low, by about 0.1% near 1.5 GHz and up to 0.69% near 2.8 GHz. Below 1.3 GHz the differences lie in bands 0 to 2, the first points after the start, which now starts the ring at once. At ss, 125 °C the single run read band 33 at fine 0, 2 ns after the carry into coarse[5], 0.77% above its neighbours' trend; the split run starts there from the operating point, and a scratch run that held that code 200 ns read 1.5493 GHz from 40 ns on, the split run's value.

At ff, -40 °C the split runs against the same decks at a quarter of their steps or 2 ps (scratch runs, 352 CPU-seconds) put every point within 0.083% (band 63) and 0.042% below 1.3 GHz, the presets within 0.094 fine codes and 0.030% of frequency, K̂ within 0.09% and the rising DAC lag 27 ps above the quarter step's. One count of the frequency check, 0.26%, is what moves a preset by a count, so the split runs hold the presets to about a tenth of one. The lag reads the phase that a 16-code step loses in 10 ns, so 0.5 ps of edge error is about 40 ps of lag.

The model bench at ss, 125 °C (`signoff sim signoff/taimen.toml model --corner ss --at temp=125`) on commit c474f8f and on an export of commit 13a1af5, one after the other: every row holds in both. The presets and their K̂ agree within 0.13 codes and 1%, but the trims ended at K̂ 8.727 and 5.234 (N = 8 and 12) in place of 8.398 and 5.109, and the lock figures moved with them: bw_n8_mhz 2.032 against 2.083, bw_n12_mhz 1.942 against 2.003, peak_n8_db 1.828 against 1.813, cold_lock_us 9.475 against 9.315, corrupt_lock_us 9.675 against 9.895, stale_lock_us 9.955 against 10.30 and preset_lock_us 0.825 against 0.815. The stale lock moved beyond the 0.3 us that we allow a change of solver (Cost, below). The trims read the DCO table near their codes, where it moved by up to 0.03% in frequency and 1% in slope, and a 0.1 ps change of the divider's delay once moved a trim by 1% (Cost, below). The block runs took 177 against 119 CPU-seconds, of which the DCO runs 141 against 84.

### How well 30 points serve

A scratch run at tt and 27 °C took every band at fine 0 and fine 31, 128 codes in order of x, with the bench's settle, window and time step (411 CPU-s). The table through the bench's 30 points, taken from the same run, gives the 128 frequencies within 0.22% (0.034% rms). The largest errors lie at fine 0 in bands 2 to 6, where a band step is worth a little more than 16 fine units, so that no single curve of x holds both ends of those bands; from x = 64 to 600 the error is at most 0.12%. Each band's fine-code gain, (f(b, 31) − f(b, 0))/31, is within 3% of the table's (1.2% rms). The presets that the table gives for 0.8 and 1.2 GHz differ from the 30-point ones by 0.02 codes and 1% of K̂ when the table takes the 16 points of the 27 °C run instead.

## Model bench

taimen/model_bench.py is bench `model`. It runs the block runs and fit above, writes the parameter files into the run folder, and runs taimen_model in Icarus, two runs at a time, at N = 8 and 12. Each figure is the worse of the two ratios. A lock time runs from the sequencer's start (rst_n rising at 20 ns, supplies and bias up) to the reference edge of the first cycle from which abs(e) ≤ 1 holds for 100 cycles. A cycle without an fb edge breaks the hold. A run that shows no such cycle is run again longer, and if it still shows none the figure is printed as inf. A scenario whose analysis finds no figure (the flag never rises, the loop saturates under modulation, the response never falls to −3 dB) prints nan, and the other figures still print. signoff reads both as no value, so the row fails. A model run that stops with $fatal, or an ngspice run that fails, stops the bench with a non-zero exit.

| Figure | Scenario |
|---|---|
| preset_lock_us | mode 0, same-corner presets, worst of 16 runs with the reference's first edge 0 to 15/16 of a DCO period late |
| preset_lock_minus2_us to preset_lock_plus2_us | one run each with the preset's frequency 1 or 2 counts of the check's window off (1/(N·W) a count), printed beside preset_lock |
| cold_lock_us | preset not valid, so the search runs from band 32 |
| corrupt_lock_us | the preset's band with bit 4 flipped, 16 bands away |
| stale_lock_us | codes and K̂ from the 27 °C table, run at the corner's temperature |
| direct_sat_cycles | mode 2 on the 27 °C codes, saturated readings in the 200 cycles from the first cycle in track, the least of the two ratios; the reference is placed (`+place_ref_ps`) so that fb lands at mid-TDC as the loop closes, as the loop bench places it, and the count comes from the preset's frequency error alone |
| direct_sat_same_temp_cycles | the same on the presets of the run's own temperature, the larger of the two ratios, printed beside direct_sat_cycles |
| refloss_flag_us, refloss_relock_us | N = 12, locked from a preset, reference stopped low at 3 µs for 5 µs; the flag delay runs from the last reference edge to ref_lost rising in the event log, and the relock time from the reference's return |
| bw_n8_mhz, bw_n12_mhz, peak_n8_db, peak_n12_db | reference phase modulation 3 TDC steps deep at 0.45 to 3.4 MHz, mode 2 on the band, code and K̂ that the cold start's trim left in track |
| bw_nN_khat90/110, peak_nN_khat90/110 | the same at 0.7 to 2.7 MHz with K̂ forced to 0.9 and 1.1 of the trimmed value |
| lock_err_steps | mode 0, 20 reference frequencies that put the lock code at (k + 0.5)/20 of a code, each with its own preset, largest abs(e) over the 100 cycles after the lock window; 2000 locked cycles in all at each ratio on each of four dies with the DAC's mismatch (below), the worst die |

- The response of each run is fitted by least squares, over whole modulation periods from 0.5 µs after the TDC first reads unsaturated for 100 cycles, with an offset, a drift and the sinusoid, both for the reference edges and for fb's. The gain is the ratio of the two sinusoids. Each point holds two periods and 2 µs at least. Against a 39 µs run at tt, N = 12, two-period fits scattered by 0.06 dB at 0.7 MHz and 0.26 dB at 2.2 MHz. The bandwidth is the −3 dB crossing, interpolated in log frequency, and the peaking the largest gain, refined by a parabola in log frequency about an inner maximum.
- The trimmed state is the cold start's last 20 cycles in track. Mode 2 on that state skips the check and the slide, so it closes within 25 cycles and pulls in from saturation in about 1 µs; the modulation runs from the start.
- At a temperature other than the corner's own (the temperature ends of the stale rows, read from signoff/taimen.limits.toml), only the stale and direct scenarios run, since no other model row is judged there. A `signoff sim` with `--at temp=T` off the corner's own temperature therefore prints those figures alone, and signoff lists the other rows as not measured there.

### Tests of the analysis

tests/test_trace.py, tests/test_jitter.py and tests/test_model_bench.py test the measurements on synthetic traces with known answers, and tests/test_model_scenarios.py runs the scenarios on the model with a synthetic table, and on copies of the RTL with a planted bug (tests/cases/model_bug_*.patch): a filter that never acts must fail the preset starts one or two counts off, a filter of the wrong sign must fail lock_err_steps, and a watchdog that never raises ref_lost must give no flag delay. The tests also check that a run with `+lock_stop_cycles=C` ends C cycles after the 100 cycles of the lock that the full run shows, that `+pull_stop_ns` ends a run T after the pull-in, that mode 2 with the reference placed closes within a TDC step of mid-TDC while a preset about 1% fast saturates at once, and that a phase-modulation run shorter than its window is refused. On the earlier RTL, with the filter's steps at zero, 8 of the 16 start phases at N = 12 still locked, in 0.65 to 0.73 µs, because the slide and the count's correction left the integrator right, and the other 8 never locked. On the present RTL the slide centres fb and measures the drift well enough that the noiseless loop with a dead filter locks from the exact preset at every phase, so preset_lock_us, the worst over the phases alone, no longer fails on that bug. The test that expects it to stays in as a listed miss (an expected failure), and the runs one or two counts off, printed beside the figure but not part of it, catch the bug.

## DAC mismatch

The fine DAC's unit cells and sub-LSB cells carry the kit's mismatch, so a die's fine codes are not evenly spaced, and the carry from fine c with sub 7 to fine c + 1 with sub 0, nominally 0.19 to 0.23 of a unit on the present cell (1/8 by design, plus the stacks' own loss), varies from code to code. The model takes one die's errors through `+dac_errors`. The benches draw each die with a fixed seed from normal distributions: every unit cell with the spread of a unit's step about the die's mean unit, and every sub-LSB cell with its own mean and spread (DAC_SPREADS and dac_errors in taimen/model_bench.py). A run takes the figures measured at its own process corner nearest its temperature. Each bench logs every die's range of unit errors, its sub-LSB errors and how many of its 31 carries go backwards.

The figures come from `make dac-mismatch` (taimen/dac_mismatch.py) on the dco_core of commit 8d796ae with beta_bias, on the schematic, with the kit's mismatch models and the corner's passive corner: band 1, fine 0, each cell turned on alone, its step the change of the header diode's current, 60 dies with seeds 1 to 60 at each condition. Figures are in units of the die's mean unit (doc/notes/dco_core.md, Mismatch).

| Corner, temperature | Unit step, σ | Sub-LSB steps, mean (σ) | Carry, mean ± σ | Least carry, carries below 0 |
|---|---|---|---|---|
| tt, 27 °C | 0.044 | 0.108 (0.002), 0.221 (0.005), 0.462 (0.013) | 0.210 ± 0.046 | 0.069, none of 1860 |
| ss, -40 °C | 0.057 | 0.111 (0.003), 0.226 (0.007), 0.468 (0.017) | 0.195 ± 0.059 | 0.009, none |
| ss, 125 °C | 0.035 | 0.103 (0.002), 0.213 (0.004), 0.451 (0.011) | 0.233 ± 0.036 | 0.123, none |
| ff, -40 °C | 0.052 | 0.112 (0.003), 0.229 (0.006), 0.472 (0.016) | 0.187 ± 0.054 | 0.019, none |

The cell before the long units and stacked sub-LSB cells (commit 13a1af5, band 12, fine 16, 20 seeds) gave a unit σ of 0.071 to 0.112 and carries below zero on 3 to 40% of its codes. lock_err_steps is the worst of four dies (seeds 1 to 4), and the noise bench uses dies 1 and 2.

tests/test_model.py runs tests/rtl/tb_dco_mismatch.sv on the DCO model with a file of errors: the period at six codes from 0 to 30, each with sub codes 0 and 7, against the file, and a carry that goes backwards where the errors say. A model given zero errors while the testbench expects the file's fails it, and a missing, repeated, out-of-range, unreadable or unknown line stops the model. tests/test_model_bench.py checks the draws' spreads, their repeat with a seed, the choice of the nearest measured condition and the carries of a known die.

## Noise bench

taimen/noise_bench.py is bench `noise`, judged at ss. It runs the block runs at the corner (no 27 °C table). On each of two dies, with the DAC errors of seeds 1 and 2 (below), a noiseless cold start at N = 12 gives the trimmed state. Ten lock states then spread over one fine code. State k runs the reference at the table's frequency (k + 0.5)/10 of a code above N·100 MHz, over N, up to one code fast (0.15% at ss), and starts mode 2 from the die's trimmed code moved up by the same (k + 0.5)/10, so the loop locks with the fractional part of its fine code, which sets the sigma-delta's pattern, at ten places a tenth of a code apart. The trimmed code locks at N·100 MHz on its own die, so each preset lies within a code of its lock, and every reference is fast. The offset moves the carrier by less than a code, so one noise table serves every state. Each state runs with every source, and the breakdown runs at the worst state alone, with that state's die and draws:

| Run | DCO noise | Reference noise | Figure |
|---|---|---|---|
| each of 10 lock states on each of 2 dies | every source, summed | the profile below | jitter_ps, the worst; jitter_least_ps and jitter_median_ps |
| one for each DCO source, at the worst state | that source alone | none | jitter_dco_SOURCE_ps |
| reference, at the worst state | none | the profile | jitter_reference_ps |
| none, at the worst state | none | none | quantisation_floor_ps |

worst_die and worst_lock_fraction name the worst state, the fraction being that of the filter's mean fine code over the record, and the log gives every state's fraction and jitter. The jitter is the RMS time error of the fb edges against their straight line, from a Hann-windowed periodogram of the record summed from 10 kHz to 50 MHz, half the reference rate. The record starts 2 µs after the TDC first reads unsaturated for 100 cycles and holds one period of 10 kHz (10,100 cycles, enough with the reference up to 1% fast) in every run. fb's edges are the DCO's every N-th edge, so the figure is the output's absolute jitter sampled at the reference rate. Every figure is an estimate from the model and is printed as one. The noiseless run's figure is the TDC and code quantisation of a loop that limit-cycles, which is deterministic, and it is printed as quantisation_floor_ps, never as random jitter.

The DCO's noise table comes from taimen.dco_noise at the first die's trimmed codes (`estimate(corner, Codes(band, fine, sub))` and `write_table`). `--psd FILE` gives a table in its place. The bench reads this format:

```
# comments
carrier_hz 1.2e9
units Hz2/Hz
offset_hz thermal flicker ...
1e3 632 6.32e8
1e6 632 632
```

The carrier may also stand in a comment (`# carrier_hz 1.2e9`), and the units in a comment that names Hz^2/Hz, as taimen.dco_noise writes them. Each column after offset_hz is one source's one-sided frequency-noise PSD S_f in Hz²/Hz at the carrier, offsets rising. The bench refuses other units, a carrier more than 2% from N·100 MHz, or a negative value. Between rows the PSD is taken straight in log-log, and beyond the ends along the end slopes. Each source is drawn with its own seed (20240 + 100·d + its column index, with d = 0 on the first die and 1 on the second): the fractional frequency y = δf/f0 is shaped in the frequency domain from seeded white noise, once a period, and period k then deviates by −y[k]/f0. The file given to `+dco_noise` holds the deviations in fs, 5% more periods than the run can use.

The reference is a 100 MHz crystal oscillator of −120 dBc/Hz at 1 kHz, −140 at 10 kHz, −150 at 100 kHz and −155 from 1 MHz, given to the model as edge displacements in fs through `+ref_noise=FILE`, drawn with seed 20339 + 100·d. The bench checks that the trace's reference edges carry it.

tests/test_noise_bench.py checks the worst-picking with unequal values in both orders, and that a state with no figure wins it. It checks that the lock states spread over one code with every reference fast, the jitter of a known wander recorded at a reference 0.5% fast, the lock fraction of a known code, and that a record too short, a loop that saturates and a model that ignores its reference noise all fail.

## Results

Every figure below comes from the model, fitted to the schematic with estimated wire loads at its corner.

### The redesigned DAC's mismatch

`signoff sim signoff/taimen.toml model --corner tt` and `signoff sim signoff/taimen.toml noise --corner ss` (TAIMEN_WORKERS = 2 and 3), on the tree of the commit that set DAC_SPREADS from `make dac-mismatch` (see DAC mismatch): the same benches as below, with the long units and stacked sub-LSB cells of commit 8d796ae in the fit's block runs and in the dies' draws.

| Figure | Value |
|---|---|
| Carries backwards on the model bench's dies 1 to 4 at tt | 0, 0, 0, 0 of 31 |
| lock_err_steps at tt, worst of four dies, N = 8 and 12, 20 positions each | 1 (limit 1) |
| preset_lock_us, cold_lock_us, corrupt_lock_us at tt | 0.825, 9.345, 9.855 |
| bw and peaking at tt, N = 8 and N = 12 | 2.03 MHz, 1.858 dB; 2.051 MHz, 1.649 dB |
| jitter_ps at ss, 125 °C, worst of 20 lock states (die 1, lock fraction 0.243), an estimate | 14.7 ps (limit 15) |
| jitter_least_ps, jitter_median_ps | 11.47, 12.91 ps |
| Die 1, ten fractions | 13.37 to 14.70 ps |
| Die 2, ten fractions | 11.47 to 12.45 ps |
| At the worst state, each DCO source alone (ps) | ring_thermal 9.25, ring_flicker 10.82, header 11.15, bank 11.07, mirror 8.87, filter 10.41, bias 10.33, other 9.45 |
| At the worst state, jitter_reference_ps, quantisation_floor_ps | 9.20, 9.33 ps |
| bench_cpu_s of model (its three temperatures) and noise | 190 + 235 + 248; 533 (dco_noise 289) |

The same noise bench with the old cell's spreads (ss, 125 °C: unit sigma 0.071) gave 16.13 ps in CI's run of commit af9460c, worst at lock fraction 0.92 on die 1. Every row of the model bench at tt holds except refloss_relock, which reads 0.005 µs because the lock window counts cycles in which the sequencer is not yet in track (signoff/pending, and Limits of the model bench below). The jitter row holds with 0.3 ps to spare, and the two dies differ by about 2 ps: the estimate leaves little margin.

### Tap wires, thresholds to 1 ps and DAC mismatch

`signoff sim signoff/taimen.toml model --corner C -j 1` and `signoff sim signoff/taimen.toml noise --corner ss -j 1` on commit 93de08e: the TDC with its tap wires, thresholds from the fit's bisection, lock_err_steps on four dies and the noise bench over 20 lock states on two dies, each with the DAC mismatch of its corner and temperature. The machine was shared with other workers' runs.

| Figure | tt, 27 °C | ss, 125 °C | ff, -40 °C | Limit |
|---|---|---|---|---|
| TDC thresholds, step and middle (ps) | 33.3, 334.6 | 43.2, 451.0 | 26.9, 265.7 | |
| Largest distance of a transition from the thresholds' line (ps) | 2.5 | 3.7 | 1.3 | |
| preset_lock_us | 0.945 | 0.746 | 0.825 | ≤ 2 (1 stretch) |
| cold_lock_us, corrupt_lock_us | 9.465, 9.625 | 9.485, 10.15 | 9.255, 9.885 | ≤ 15 |
| stale_lock_us at -40 and 125 °C | 9.875, 10.09 | 9.935, 10.25 | 9.875, 9.935 | ≤ 15 |
| direct_sat_cycles at 125 °C | 188 | 185 | 190 | ≥ 10 |
| refloss_flag_us, refloss_relock_us | 0.430, 0.005 | 0.430, 0.705 | 0.430, 0.705 | ≤ 1, ≤ 15 |
| bw and peaking, N = 8 | 1.998 MHz, 1.791 dB | 2.068 MHz, 1.671 dB | 2.076 MHz, 1.700 dB | 1.5 to 2.5, ≤ 2 |
| bw and peaking, N = 12 | 2.007 MHz, 1.745 dB | 2.006 MHz, 1.711 dB | 2.011 MHz, 1.746 dB | 1.5 to 2.5, ≤ 2 |
| Carries below 0 on dies 1 to 4 | 7, 7, 5, 7 | 2, 3, 2, 3 | 13, 10, 7, 12 | |
| lock_err_steps, worst of four dies | 2 (die 4) | 1 | 1 | ≤ 1 |
| CPU of the command (s), its three temperatures | 568 | 604 | 637 | |

Every row is met at ss and ff. At tt lock_err_steps reads 2, on die 4 at N = 12 and the 18th position, and at most 1 at the other 159 positions of the four dies. That die's carry from fine 8 to 9 goes backwards by 0.063 of a unit (unit cell 8 is 0.140 small, and its sub-LSB code 7 is worth 0.923), and the loop locks at fine 9.01. There e sits at 1 for 70 cycles and reaches 2 twice. The same run with unit cell 8 at its nominal holds abs(e) ≤ 1, and so do all four dies at every position when the sub-LSB cells keep the tt spreads about their nominal 1/8, 1/4 and 1/2 (scratch runs of the bench's own command lines). The miss therefore comes from the present sub-LSB cells, whose code 7 is worth 0.902 of a unit at tt, together with the unit cells' mismatch, which is what the redesigned cells address. refloss_relock_us at tt reads 0.005 µs for the reason given under the limits below.

The noise bench gave these figures at ss and 125 °C, all estimates from the model with the DCO's seeded noise from the schematic:

| Figure | Value |
|---|---|
| jitter_ps, the worst of 20 lock states (die 1, lock fraction 0.786) | 14.38 ps (limit 15) |
| jitter_least_ps, jitter_median_ps | 12.91, 13.70 ps |
| Die 1, fractions 0.58 to 0.47 | 13.69 to 14.38 ps |
| Die 2, fractions 0.75 to 0.68 | 12.91 to 13.71 ps |
| At the worst state, each DCO source alone (ps) | ring_thermal 11.11, ring_flicker 12.57, header 13.22, bank 12.32, mirror 11.83, filter 10.98, bias 11.85, other 11.48 |
| At the worst state, jitter_reference_ps, quantisation_floor_ps | 11.53, 11.23 ps |
| block_cpu_s (TDC walk and probes, DCO points, divider, retimer, DCO noise) | 451 (88, 62, 6, 3, 293) |
| model_cpu_s (32 runs), bench_cpu_s, command user time | 76.6, 527.6, 528.9 s, 5.1 minutes of wall time |

The bench as it stood on commit 13a1af5 (one lock state, one draw, no tap wires, no DAC mismatch) ran the same command on the same machine after these runs and gave jitter_ps 12.61 ps with a quantisation floor of 8.95 ps, 424.8 CPU-s by its own count (391 of block runs, 33.6 of 6 model runs) and 427 s of user time for the command. The present bench therefore costs 24% more CPU, 62 s of it in the TDC's longer walk and its probes and 43 s in the 32 model runs, which each record one period of 10 kHz where the old run with every source recorded two. CI's run of commit 9309b69 took 24.8 CPU minutes for the old bench on a machine with 32 runs on 8 cores.

The quantisation floor at the worst state is 11.2 ps, against 8.95 ps for the one state of the old bench, with its 35 ps step. Each source alone reads near the floor, because it only breaks up the limit cycle, so the breakdown says little about any one source. The lock fraction moves the figure by up to 0.8 ps on one die, and the die moves its median by 0.8 ps (14.06 and 13.25 ps).

An earlier run of the same bench with the ss, -40 °C spreads on both dies (18 and 15 backward carries) stopped before its figures, because its lock states were offset from the die's own trimmed code and some ran the reference slow. Its 20 traces, read afterwards with the band ending at each record's Nyquist frequency, gave 12.6 to 16.6 ps, worst at lock fractions 0.96 and 0.03 next to a backward carry. Sub-LSB cells whose carry stays near 1/8 at every temperature are needed for the jitter row as well as for lock_err_steps.

### Present RTL at three corners

`signoff sim signoff/taimen.toml model --corner C` at tt, ss and ff on the repaired DCO's schematic, with the slide timeout of 96 cycles and the fit's DCO start of 100 ns. Each run covers the corner's own temperature and the stale rows' -40 and 125 °C. Every row holds.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset_lock_us, worst of 16 phases at N = 8 and 12 | 0.826 | 0.846 | 0.835 | ≤ 2 (1 stretch) |
| preset lock at -2, -1, +1, +2 counts, N = 8 (µs) | 0.835, 0.785, 0.745, 0.805 | 0.865, 0.955, 1.005, 0.895 | 0.975, 0.925, 0.895, 1.025 | |
| preset lock at -2, -1, +1, +2 counts, N = 12 (µs) | 0.585, 0.565, 0.565, 0.665 | 0.745, 0.775, 0.695, 0.825 | 0.795, 0.785, 0.855, 0.755 | |
| cold_lock_us, corrupt_lock_us | 9.845, 9.975 | 9.265, 9.925 | 9.325, 9.875 | ≤ 15 |
| stale_lock_us at -40 and 125 °C | 10.93, 9.935 | 10.09, 9.905 | 9.895, 9.965 | ≤ 15 |
| direct_sat_cycles at 125 °C | 190 | 189 | 191 | ≥ 10 |
| refloss_flag_us, refloss_relock_us | 0.430, 0.715 | 0.430, 0.705 | 0.430, 0.715 | ≤ 1, ≤ 15 |
| bw and peaking, N = 8 | 2.148 MHz, 1.72 dB | 1.955 MHz, 1.747 dB | 2.001 MHz, 1.771 dB | 1.5 to 2.5, ≤ 2 |
| bw and peaking, N = 12 | 1.988 MHz, 1.781 dB | 2.012 MHz, 1.683 dB | 1.946 MHz, 1.764 dB | 1.5 to 2.5, ≤ 2 |
| lock_err_steps | 1 | 1 | 1 | ≤ 1 |
| bench_cpu_s at the corner's temperature | 463 | 644 | 628 | |

CI's run of commit debc6ce, before both changes, gave no preset lock at ss for one of the 16 phases at N = 12, no cold lock at tt for N = 8 (and so no bandwidth at N = 8 there), and no stale lock at ss and -40 °C, where the fit's DCO run stopped with no edge in band 0 (doc/notes/logic.md for the slide).

### Present RTL at tt

The run is `signoff sim signoff/taimen.toml model --corner tt -j 1` on the RTL with the N − 2 align and the slide of the logic notes, after the merge of the repaired DCO and the rebuilt edge counter. It prints every model row at 27 °C and the stale figures at −40 and 125 °C. The bench has not run at ss or ff on this RTL.

| Figure | tt, 27 °C | Limit |
|---|---|---|
| preset_lock_us | 0.836 | 2 (stretch 1) |
| preset_lock, −2, −1, +1, +2 counts (us) | 0.725, 0.745, 0.825, 0.745 | |
| preset lock over 16 phases, N = 8 and N = 12 (us) | 0.605 to 0.836, 0.446 to 0.665 | |
| cold_lock_us | 9.105 | 15 |
| corrupt_lock_us | 10.01 | 15 |
| stale_lock_us at −40 and 125 °C | 9.865, 9.765 | 15 |
| direct_sat_cycles at 125 °C, 27 °C presets | 191 | 10 at least |
| direct_sat_cycles at −40 °C, 27 °C presets | 193 | |
| direct_sat_same_temp_cycles at 27, −40 and 125 °C | 0, 0, 0 | |
| refloss_flag_us | 0.430 | 1 |
| refloss_relock_us | 0.705 | 15 |
| bw_n8_mhz, bw_n12_mhz | 2.033, 2.082 | 1.5 to 2.5 |
| peak_n8_db, peak_n12_db | 1.766, 1.748 | 2 |
| bandwidth with K̂ × 0.9 and × 1.1, N = 8 (MHz) | 2.31, 1.748 | |
| bandwidth with K̂ × 0.9 and × 1.1, N = 12 (MHz) | 2.379, 1.823 | |
| peaking with K̂ × 0.9 and × 1.1, N = 8 (dB) | 1.699, 1.607 | |
| peaking with K̂ × 0.9 and × 1.1, N = 12 (dB) | 1.497, 1.588 | |
| lock_err_steps | 1 | 1 |
| CPU at 27 °C (s): blocks, model (127 runs) | 404.5, 29.5 | |
| CPU at −40 °C (s): blocks, model (6 runs) | 342.7, 2.1 | |
| CPU at 125 °C (s): blocks, model (6 runs) | 645, 2.0 | |

Every row is met at tt, the stretch row of preset lock included. The worst preset start is 0.84 µs at N = 8, and every start with the preset one or two counts off locks within 0.83 µs. The slides in this run took 17 to 52 cycles. The longest, 52 cycles against the timeout of 56, came after the search of the corrupt start at N = 8, where the band-count estimate of K̂ let the approach overshoot the window twice before the brake held. With the reference placed, the 27 °C presets close into 191 and 193 saturated readings in 200 cycles at 125 and −40 °C, while the presets of the run's own temperature give none, so the stale_direct row now shows the stale preset failing and not the landing phase. The block runs took 405 CPU-s at 27 °C against 222 s in the earlier run, and 325 s in a first run of this RTL an hour before, which stopped on the divider fit at −40 °C (see the failures below). The machine was shared with a load of about 8, and the CPU times of the block runs moved by up to half from run to run before.

### Earlier RTL at three corners

These columns come from the RTL before the N − 2 align and the present slide, and before the merge of the repaired DCO. Each column is the run of `signoff sim signoff/taimen.toml model --corner C -j 1 --samples 0` on that model, which prints every model row at the corner's own temperature and the stale figures at −40 and 125 °C.

| Figure | tt, 27 °C | ss, 125 °C | ff, −40 °C | Limit |
|---|---|---|---|---|
| preset_lock_us | 1.675 | 1.405 | 1.706 | 2 (stretch 1) |
| preset_lock, −2, −1, +1, +2 counts (us) | 1.34, 1.08, 0.93, 1.01 | 0.81, 0.90, 1.13, 1.11 | 1.54, 1.10, 1.08, 1.59 | |
| cold_lock_us | 9.78 | 9.67 | 9.82 | 15 |
| corrupt_lock_us | 9.93 | 9.76 | 10.36 | 15 |
| stale_lock_us at −40 and 125 °C | 9.69, 9.73 | 9.75, 10.29 | 10.29, 10.55 | 15 |
| direct_sat_cycles at 125 °C | 191 | 190 | 192 | 10 at least |
| refloss_flag_us | 0.420 | 0.420 | 0.420 | 1 |
| refloss_relock_us | 0.785 | 1.235 | 0.995 | 15 |
| bw_n8_mhz, bw_n12_mhz | 2.02, 2.04 | 2.11, 2.00 | 1.97, 2.08 | 1.5 to 2.5 |
| peak_n8_db, peak_n12_db | 1.90, 1.56 | 1.58, 1.56 | 1.64, 1.64 | 2 |
| bandwidth with K̂ × 0.9 and × 1.1, N = 8 (MHz) | 2.32, 1.82 | 2.39, 1.84 | 2.36, 1.78 | |
| bandwidth with K̂ × 0.9 and × 1.1, N = 12 (MHz) | 2.28, 1.83 | 2.28, 1.81 | 2.38, 1.77 | |
| peaking with K̂ × 0.9 and × 1.1, N = 8 (dB) | 1.55, 1.85 | 1.51, 1.66 | 2.05, 1.74 | |
| peaking with K̂ × 0.9 and × 1.1, N = 12 (dB) | 1.47, 1.44 | 1.47, 1.45 | 1.43, 1.68 | |
| lock_err_steps | 1 | 1 | 1 | 1 |
| CPU at the corner's own temperature (s): blocks, model | 222, 172 | 252, 167 | 287, 155 | |
| CPU at the other temperature ends (s) | 294 (−40), 297 (125) | 323 (−40) | 254 (125) | |

Every row was met at the three corners except the stretch row of preset lock. The worst preset start is a phase whose slide ends two steps out, so that acquire pulls in the last steps, and it takes 1.4 to 1.7 µs at N = 8 against 0.8 to 0.9 µs for most phases. The 27 °C presets close directly into 190 or more saturated readings in 200 cycles at 125 °C. At tt and 27 °C, where they are the same-corner presets, they still give 62, because mode 2 closes with no slide. With K̂ forced 10% off, the bandwidth moves by about 15% either way and stays within 1.5 to 2.5 MHz. The peaking does not follow K̂ in order everywhere. With K̂ 10% low at ff and N = 8 it reads 2.05 dB, above the 2 dB that the peaking rows hold the trimmed loop to. signoff ran ss at 125 °C and ff at −40 °C twice, once for the corner and once for the stale rows' temperature, with the same figures.

The noise bench ran once, at ss and 125 °C outside signoff (`python3 benches/taimen_bench.py noise --psd FILE` with signoff's ss header and cell netlist), with a synthetic noise table in the format above in place of taimen.dco_noise, which is not on this branch. The table has white frequency noise of −95 dBc/Hz at 1 MHz and flicker frequency noise with a 1 MHz corner, which are no simulation result. It gave jitter_ps = 12.6 ps (an estimate), 9.1 ps with the white source alone, 12.5 ps with the flicker source alone, 8.8 ps with the reference alone and a quantisation floor of 9.4 ps, which is the noiseless loop's limit cycle and not random jitter. A source alone can read below the floor, because its noise breaks up the limit cycle. The run took 272 CPU-s of block runs and 204 of model runs. These figures show the bench working. They say nothing about the DCO's own noise.

## Limits of the model bench

- The DAC lag is first order. It gives the phase that a code step costs, which is mostly the switch kick, and not the shape of the frequency within the first two periods.
- The TDC thresholds are the schematic's transitions, each to 1 ps. The TDC's own mismatch is not in the model.
- Only lock_err_steps and the noise bench carry the DAC's mismatch. Every other scenario runs on the nominal DAC, and the presets and lock positions are found in the nominal table on every die.
- The divider's and counter's limits are the rows' 3 GHz and are not simulated by this bench.
- lock_err_steps holds 100 cycles after lock at each position, 2000 in all a ratio, rather than 2000 at each, to keep the bench's CPU within its budget.
- A two-period fit of the phase-modulation response scatters by up to about 0.25 dB at the highest frequencies with the modulation's phase against the loop's limit cycle, which moves the bandwidth by about 3%.
- Lock is read from e alone: the first cycle after which abs(e) stays within one step for the hold. The sequencer's state is not asked. In CI's run of commit 9309b69, and again on commit 0542682, the relock after the reference loss at tt read 0.005 µs, because e stayed within a step while the sequencer went through its restart, check, align and slide, and the run stopped with the window complete and the sequencer in acquire. The other corners read 0.705 µs and the earlier run 1.335 µs at tt. A lock that also needs the sequencer in track would judge the row as a user reads it; it has not been built, since it moves every lock figure of the bench.

## Cost

The fit's block runs in the model bench use KLU (`.options klu`), which the loop, dco and dco_start decks already use. The switch reaches the fit through `fit.Corner(..., klu=True)`, which only the model bench passes, so the loop bench's calls of `fit.dco_run` and `fit.tdc_thresholds` write the same decks as before. A run that was asked for KLU and does not report it in its log fails the bench. The noise bench and taimen.dco_noise keep the Sparse solver, for the reasons below, and the noise bench now prints the CPU of each block run, with the whole DCO noise estimate as one entry.

We set these tolerances before the runs below, from each figure's limit and resolution:

- fit parameters: every DCO point within 0.05%, the DAC lag within 5 ps, the TDC transitions on the same walk sample, the divider's k equal and every delay within 1 ps
- preset_lock_us and the four count-off presets within 0.05 us, cold_lock_us, corrupt_lock_us and stale_lock_us within 0.3 us, direct_sat_cycles and direct_sat_same_temp_cycles within 5 cycles
- refloss_flag_us within 0.01 us, refloss_relock_us within 0.05 us, every bandwidth within 0.05 MHz, every peaking within 0.1 dB, lock_err_steps equal
- jitter_ps, each source's jitter and quantisation_floor_ps within 0.2 ps

### Where the CPU goes

We ran the DCO and TDC decks of the tt run once more by hand with `rusage all` (KLU, scratch, tt, 27 °C):

| Deck | Span | Time points | Newton iterations a point | Share in device evaluation |
|---|---|---|---|---|
| DCO points | 368 ns | 18620 | 3.56 | 79% |
| TDC walk | 53 ns | 5736 | 4.1 | 78% |

Every time point of both decks lies on the step limit (20 ps and 10 ps), so their cost is the span times the devices times the iterations. The step limits are held by accuracy (see the failures below), and 100 ns of the DCO span is the start that band 0 needs. In CI's DCO runs band 0's period was still 0.004% to 0.01% short of its final value 96 to 101 ns after the start at ss and −40 °C. KLU shortens only the factor and solve steps, which took 9% of the DCO deck's time with KLU. In the noise bench the five transients of taimen.dco_noise (the reference and one kicked run for each of four nodes, 191 ns at 100 steps a period) take 114 to 147 CPU-s each at ss, about two thirds of the block runs. KLU left them as slow as Sparse.

### Runs

Each run is `signoff sim signoff/taimen.toml BENCH --corner C [--at temp=T] -j 1 --out DIR`, from the schematic, on a copy of the commit named. The machine carried a load of 5 to 10 on 8 cores, and the CPU of one deck moved by up to a fifth between runs of the same text, so only large differences count. CPU is ngspice's own (block_cpu_s) and user plus system time of the whole command, and memory is the largest resident set of any one process.

| Bench, corner | Commit | block_cpu_s (dco_points, dco_points_27, tdc, divider, retimer, dco_noise) | Command CPU (s) | Peak memory (MB) |
|---|---|---|---|---|
| model, tt, 27 °C | a73e9b8 (before) | 282.9 (194, none, 70, 14, 4) | 316.6 | 391 |
| model, tt, 27 °C | 24420c4 (KLU) | 234.0 (148, none, 62, 18, 7) | 267.7 | 392 |
| model, ss, 125 °C | a73e9b8 (before) | 450.1 (210, 129, 88, 16, 7) | 485.2 | 409 |
| model, ss, 125 °C | fc9433c (KLU) | 339.5 (153, 83, 87, 12, 5) | 368.9 | 410 |
| noise, ss | a73e9b8 (before) | 1003 (202, none, 81, 17, 5, about 700) | 1107.3 | 409 |
| noise, ss | fc9433c (KLU in the fit) | 1017 (159, none, 86, 16, 6, 749) | 1114.1 | 410 |

At tt the DCO run fell by a quarter and the TDC run by a tenth, and the block runs by 17% in all. Every model figure at tt is within its tolerance. The DCO points agree within 1e-9, the divider's delay within 0.1 ps, and the TDC thresholds, DAC lags, divider k, retimer delay and presets are the same. The divider's 0.1 ps was enough for the cold start's trim at N = 12 to leave K̂ at 9.332 in place of 9.422, which moved the figures of the K̂ sweeps there. bw_n12_khat90_mhz moved from 2.370 to 2.403 MHz, peak_n12_khat90_db from 1.517 to 1.458 dB and bw_n12_khat110_mhz from 1.826 to 1.804 MHz, and every other figure by 0.021 or less.

At ss and 125 °C the DCO run fell by 27%, the DCO run at 27 °C by 36% and the block runs by 25% in all, while the TDC run took as long as before. Every model figure is the same as before, and so are the DCO points (within 1e-9 at both temperatures), the TDC thresholds, the DAC lags, the delays and the trimmed states.

In the noise bench KLU in the fit left the DCO noise table exactly as it was, but the DCO table moved in its last digits (mHz), and the model's noise runs then gave jitter_ps 12.53 against 12.60 and a breakdown up to 0.91 ps off (jitter_dco_other_ps 8.583 against 9.492, jitter_dco_header_ps 10.93 against 10.43). quantisation_floor_ps and jitter_reference_ps did not move. The block runs took 1017 CPU-s against 1003 s, because the DCO run fell by about 45 s while the DCO noise estimate, with the same decks, took about 50 s more under the machine's load. The breakdown moved beyond its tolerance for no CPU that the load lets us see, so the noise bench was put back on the Sparse solver and runs exactly as before (not run again after that change).

The aim of 40% less CPU was not reached in either bench. The remaining cost of the fit is device evaluation at the step limits that the figures need.

### Trials taken back

- KLU in the transients of taimen.dco_noise as well as in the fit (commit 2773cb1, noise at ss). The kicked runs took 132 to 147 CPU-s against 114 to 141 s before, and the noise table came out equal to four digits. Every noise figure equalled that of KLU in the fit alone. The change was taken back.
- 18 kick phases three periods apart in place of 24 phases four periods apart, with KLU in the fit and in the transients (commit af0a847, noise at ss). The DCO noise estimate took 462 CPU-s against about 700 s, and the block runs 725.7 s against 1003 s (28% less). Every source of the noise table moved by less than 1% except "other" (up to 7.5%, 0.04 ps of jitter). jitter_ps read 12.62 and quantisation_floor_ps and jitter_reference_ps were unchanged, but the breakdown moved by up to 0.93 ps (jitter_dco_bias_ps 9.155 against 8.226), beyond its tolerance, so the change was taken back. KLU's DCO table alone moves the breakdown about as far (above). With the ISFs of the 24-phase run, every other phase alone moved the ISFs' mean and rms by up to 1.7% (offline, from that run's waveforms). At 12 phases the textbook test of the estimate (tests/test_dco_noise.py) misses its 0.1 dB by 0.09 dB, because linear interpolation of a sampled ISF loses part of its rms. At 18 phases it holds (0.08 dB).

### Resolution of the noise figures

To see how far the noise figures move on their own, we ran the noise bench's model runs at ss by hand with the noise table of the before run scaled by 1.004 and 0.996, with the same seeds and fit. The table as it was gives the bench's figures exactly.

| Figure | Table as it was | × 1.004 | × 0.996 |
|---|---|---|---|
| jitter_ps | 12.596 | 12.639 | 12.484 |
| jitter_dco_bias_ps | 8.226 | 7.854 | 8.997 |
| jitter_dco_other_ps | 9.492 | 8.952 | 8.845 |
| jitter_dco_ring_thermal_ps | 8.602 | 8.934 | 9.168 |
| jitter_dco_filter_ps | 8.503 | 8.594 | 8.665 |

A source alone lies below the quantisation floor (8.99 ps), so its figure reads the loop's limit cycle as broken up by one draw of noise, and a 0.4% change of the table moves it by up to 0.8 ps. jitter_ps moves by about 0.1 ps. The tolerance of 0.2 ps that we set on the breakdown is therefore finer than the breakdown's resolution, and any change to the estimate's numerics will move those figures.

## Failures met

- The fit's DCO run counted band 0 from 20 ns after power-up in a window sized for 0.25 GHz. At ss and -40 °C band 0 runs at 0.195 GHz and gave no edge there (CI's run, the stale row at that temperature). The run now starts counting at 100 ns, and the window is sized for 0.15 GHz in band 0.
- The DCO run stopped at a PWL corner with a 2e-23 s step ("Timestep too small", tt, 16 ps limit). `.options minbreak=1e-15` fixed it, and every deck of the fit sets it.
- A first-order lag fitted by least squares to each period's frequency gave τ near 1.9 ns at tt, and a frequency within 20% of its step 3 ns after it, while the transistors settle within about 1.5 ns. The fit now matches the phase lost, which the loop sees, and the DCO run allows 2 ns after a step.
- Phase-modulation gains taken by projecting each edge sequence on the sinusoid, after a straight line through the reference edges, swung by up to 6 dB from one period to the next and were biased by 0.5 to 2 dB with two periods (tt, N = 8 and 12). The straight line takes part of the sinusoid over a few periods. The joint fit of offset, drift and sinusoid removed the bias and most of the scatter.
- The DCO at ss counted two edges in band 63's window of two periods at the slowest corner's frequency, and at ss and −40 °C two in band 1's. The window is now 3 ns at least, and a point is read from one whole period, which a window of two periods at the slowest corner always holds.
- The first TDC probe decks put the first transition at ss, 125 °C at 114.5 ps, where the tdc bench's walk read no ones at 125 ps and one at 133 ps, because the first fb edge after the operating point read one bit at offsets where every later edge read none (a scratch probe deck read 0 ones from 107 to 127 ps once a pulse had come before). Every transition probed first in its deck could move. Each probe deck now starts with a pulse whose word is dropped, and the first transition came out at 124.5 ps, at the bench's bracket within the time step's accuracy.
- 20 ps in place of 10 ps of time step in the TDC deck moved the transitions by up to 9 ps at tt, so the TDC keeps 10 ps. In the DCO deck 20 ps moved the frequency by −0.09% at 1.19 GHz and −0.32% at 2.05 GHz and the fine-code gain by 0.4% against 10 ps (scratch runs at tt), and the DCO takes 20 ps.
- Bypass after the operating point made the DCO deck 40% faster but moved its frequencies by up to 0.37%, unevenly from code to code (scratch run at tt), so it is not used.
- The divider's block run had restart at 6.5 clk periods and ended 26 periods later, which holds the restart's count and one period of N. The fit needs two periods after the restart's count unless fb rose before restart, and it did so from power-up at 27 and 125 °C but not at −40 °C, where the fit stopped with too few fb edges (first model run at tt and −40 °C on the present RTL). The run now ends 34 periods after restart, and tests/test_fit.py checks that the deck holds three fb edges after it.
- With the reference at its free-running phase, mode 2 on the presets of the run's own temperature gave 62 saturated readings in 200 at tt and 27 °C against about 190 for the 27 °C presets at 125 °C, because mode 2 closes with no slide and fb landed wherever the align left it. The row therefore did not show that a stale preset fails. The direct scenario now places the reference so that fb lands at mid-TDC as the loop closes, and direct_sat_same_temp_cycles, printed beside the row's figure, reads 0 at tt.
