# Behavioural model

The behavioural model (model/) closes the logic RTL of rtl/ around real-number models of the DCO, divider, TDC, retimer, edge counter and watchdog divider, in one Icarus image. `make model` builds it as build/model/taimen_model.vvp with top `taimen_model`. Its parameters come from files and plusargs written by the Python fit at the run's corner; nothing in the model is fitted by itself.

## Blocks

| File | Block |
|---|---|
| model/dco_model.sv | Frequency from a table of 1040 rows, x = (16 + E)·coarse + ones(fine_th) + fine_sub/8, linear between rows and along the last segment beyond row 1039. The frequency follows the code with a first-order lag (the bank's DAC). Each half period takes the code present at its start. Optional period noise from a file. |
| model/tdc_model.sv | Tap i reads the reference as it stood th_i before fb's rising edge, so it reads 1 when fb rises at least th_i after a reference rising edge and less than th_i after the following falling edge. The word is on q 0.3 ns after fb rises. Saturation is a result, never an assertion. |
| model/divider_model.sv | fb rises every N = 8 + p clk edges, delayed from the launching clk edge, and stays high one clk period. restart starts one count of N − k, the first clk edge that samples it counting as one. |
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
| `+trace=FILE` | the trace below |
| `+events=FILE` | optional event log, added after the contract's list |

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

A scenario costs about 0.2 CPU seconds per microsecond of simulated time in Icarus: a preset start of 3.5 µs takes about 0.5 s, a cold start of 17 µs about 3 s and 2000 locked cycles (21 µs) about 4.6 s (scratch runs on this machine, one at a time). The DCO, divider and counter alone take about 1.4 s of the last. The prefix adders of the logic are written as one process each, which halved the time against one net per node with the same gates.

## Verification

tests/test_model.py checks the blocks in `tests/rtl/tb_model_blocks.sv` with known answers (TDC counts for fb 9 steps early to 9 late, the falling-edge word, N = 12 and one count of N − 3 after restart, fb's delay, wdclk = fb/4, the retimer's 1.5 periods plus its delay, the counter's wrap past 1023, the DCO's frequency at codes with a sub-LSB part, and the DAC lag, which the bench must miss with a time constant of zero). It runs the sequencer's paths through the model (preset start, mode 2, cold start with search and trim, a reference outage), checks that fb trails the reference by the TDC's middle in lock, that 1 ps of added period moves the locked code by 0.6 to 1.1 codes at tt, and that each assertion above stops the run.
