# Reference-rate logic

The logic runs on ckr, the reference retimed by the DCO, at 100 MHz. Each cycle it takes the TDC word, turns it into a phase error and filters it into a fine code with seven fractional bits. A first-order sigma-delta reduces that code to eighths of a unit: the whole part drives the DCO's 31 unit cells as a thermometer code and the three bits below it drive the sub-LSB cells. A sequencer brings the loop from reset to track: it checks the preset by counting DCO edges, falls back to a band search, slides fb's phase into the TDC's window, trims the loop gain and hops bands in track. A watchdog in the wdclk domain flags a lost reference.

## Datapath

Every register of the ckr domain is clocked by the rising edge of ckr. The datapath has three register stages after the TDC sample:

| Edge | Registers | Work before the edge |
|---|---|---|
| n | `tdc_sample` | none, the TDC word is taken as it is |
| n + 1 | `error`, `error_magnitude`, `sat_early`, `sat_late` | ones count and saturation flags |
| n + 2 | code step and integral step | Kp + Ki and Ki times the error, or the sequencer's offset and correction |
| n + 3 | integrator, fine code, residue, `fine_th`, `fine_sub` | integrator, code sum, clamp, sigma-delta, thermometer |

A code therefore reaches the DCO three edges after its sample plus the ckr offset (2 to 3 DCO periods) and a clock-to-output delay, so it lands 3.2 to 3.45 reference cycles after the sample. The loop gains are sized for that delay.

The decode reads the falling reference edge only from a word with q[0] low and q[15] high, which is saturated late. Any other word with leading zeros is a bubble and reads by its ones count, so a single bubble at tap 0 gives −7, not +8.

### Why three stages

The plan had the code landing 0.67 to 0.9 of a cycle after its sample, which leaves half a cycle from the ckr edge to the DCO. The TDC word settles only 1.1 to 3.1 ns before that edge, so the whole datapath would have to fit between the rising and falling edges of ckr. We built that first. In the netlist from the stock flow's synthesis, the path from the TDC sample to the falling-edge code register arrived at 32.8 ns against 5 ns at the slow corner (sky130_fd_sc_hd ss_100C_1v60), because one full adder costs about 1.1 ns there. A single full cycle is not enough either, since the ones count alone takes most of one. We split the work into decode, product and code stages and sized the gains again on the sampled loop with the longer delay.

Adders on these paths are written as a Kogge-Stone network (`prefix_adder`). The stock flow's synthesis otherwise builds ripple chains of full-adder cells, about 10 ns for 16 bits at the slow corner. Products of a gain and an error magnitude of 0 to 8 use one adder each, with the magnitude recoded as one or two signed powers of two (`error_product`). The flow must run synthesis with `SYNTH_ARGS = -noabc`, because yosys' own ABC pass turns the prefix network back into a ripple chain. The sequencer's rarer products (K̂ times a trim sum, a band count times N) share one shift-and-add multiplier that takes a multiplier bit a cycle, so no wide multiplier sits on a cycle path. A drift times Kg uses one more `error_product`, since it must land quickly.

### Formats

| Quantity | Format | Range or note |
|---|---|---|
| error e | signed, 5 bits | −8 to +8 TDC steps, positive when fb is late |
| ratio N | unsigned, 4 bits | 8 to 15, a value below 8 is read as 8 |
| K̂ (`khat256`) | u8.8 | TDC steps per fine code at N = 1 |
| Kp | u2.16 | saturates at 4 |
| Ki | u0.18 | saturates at 1 |
| Kp + Ki | u3.18 | the code path takes u3.14 of it |
| Kg = N/K̂ | u5.13 | fine codes per TDC step a cycle, saturates at 32 |
| code step, offset | u6.8 and a sign | (Kp + Ki)·e, Kp·e while saturated, or the sequencer's offset |
| integral step, correction | u5.18 and a sign | Ki·e, zero while saturated, or the sequencer's correction |
| integrator | u5.18 | clamped to 0 to 31.875 |
| fine code (`fine_code`, trace `fine128`) | u5.7 | clamped to 0 to 31.875 |
| sigma-delta residue | four bits of 1/128 | |
| DCO code | u5.3 | `fine_th` = thermometer of the whole part, `fine_sub[2]` = 1/2, `[1]` = 1/4, `[0]` = 1/8 |

The code is the integrator, truncated to eight fractional bits, plus the code step. The sigma-delta adds its residue to the same sum in one carry-save adder, and the code with seven fractional bits is formed beside it for the clamp and the status. A code outside 0 to 31.875 is clamped and the residue holds. The clamp stops at 31.875 so that code plus residue never reaches 32. Presets store the fine code with its seven fractional bits.

### Gains

The filter sets Kp = αN/K̂ and Ki = βN/K̂ with α = 0.07 (4588/2^16) and β = 1.4e-3 (1468/2^20), and the sequencer uses Kg = N/K̂ to turn a drift in TDC steps a cycle into fine codes. Three restoring dividers, one quotient bit a cycle each, compute Kp = α·N·256/khat256, Ki = β·N·64/khat256 and Kg = N·2^21/khat256 in 20 cycles after each new K̂. A quotient that would need a 19th bit saturates, which happens only for K̂ below about N/53 (Kp) or N/32 (Kg).

The code adds this sample's integral step through Kp + Ki, so the loop filter is F(z) = Kp + Ki/(1 − 1/z). While the TDC reads saturated the integrator is frozen and the code step uses Kp alone with the clamped error (±8).

Bandwidth and peaking of the closed loop, from `python3 -m taimen.loop_z` with the ideal α and β and the plant adding G·code to the phase each cycle (gain is the true DCO gain over K̂):

| Gain | Delay 3.2 cycles | Delay 3.45 cycles |
|---|---|---|
| 0.8 | 1.527 MHz, 2.01 dB | 1.556 MHz, 2.05 dB |
| 0.9 | 1.741 MHz, 1.87 dB | 1.781 MHz, 1.91 dB |
| 1.0 | 1.975 MHz, 1.75 dB | 2.027 MHz, 1.79 dB |
| 1.1 | 2.228 MHz, 1.66 dB | 2.296 MHz, 1.70 dB |
| 1.25 | 2.651 MHz, 1.54 dB | 2.743 MHz, 1.58 dB |

Over the ±10% that gain trim must reach, the bandwidth stays within 1.74 to 2.30 MHz and the peaking under 1.91 dB. The impulse response recorded from the RTL with the present widths (`tests/rtl/tb_loop_response.sv`) is checked against these figures at N = 8 with K̂ = 10, N = 12 with K̂ = 5 and N = 12 with K̂ = 1.2.

The integral gain is set by the loop bench's frequency step rather than by the peaking alone. A first choice of α = 0.075 and β = 6.0e-4 gave 1.93 to 1.99 MHz with only 0.7 dB of peaking, but the time constant of its integrator, α/β, is near 125 cycles, and after the bench's 0.1% reference step the phase error peaked near five TDC steps at tt (`taimen.loop_z.bench_errors`, tests/test_loop_z.py).

## Sequencer

The sequencer (rtl/sequencer.sv) never loops: every wait has a limit, at most three searches run after reset, and a fourth request parks the loop with cal_fail.

| Number | State | Cycles | Action |
|---|---|---|---|
| 0 | load | 1 | preset band, fine code and K̂ to the DCO and the filter, gains started, loop open. An invalid preset (unless in mode 2) loads band 32, fine 16 and K̂ = 8 |
| 1 | settle | 3 | DAC settles; in mode 2 it waits until the gains are three cycles from ready |
| 2 | check | W + 5 | count DCO edges over W = ⌈384/N⌉ reference cycles (48, 43, 39, 35, 32 at N = 8 to 12). Pass if abs(count − N·W) ≤ 2; a passing count moves the integrator by −(count − N·W)·Kg, taking one count as one TDC step a cycle |
| 3 | align | 2 | `restart` and N + 1 on `p` for one cycle, so the divider's next count is N − 2; the sample after it is the first of the new count |
| 4 | slide | at most 96 | loop open, see below; timeout runs the fine search |
| 5 | acquire | at most 200 | loop closed until lock_detect declares lock; timeout runs the search |
| 6 | coarse search | 6 × (W + 8) | six binary steps of the band at fine 8.0, keeping a bit while count ≤ N·W |
| 7 | fine search | 5 × (W + 8) | five binary steps of the whole fine code in the band found |
| 8 | trim | about 190 | three passes of gain trim, see below |
| 9 | track | | loop closed; band hop and loss of lock |
| 10 | band hop | about 8 | loop open, drift read, integrator corrected |
| 11 | hold | while ref_lost | loop open, codes on the integrator |
| 12 | fail | | cal_fail, loop open, parked |

Mode 0 (the default) runs load, settle, check, align, slide, acquire and track. A failed check, an invalid preset or mode 1 runs the search. Mode 2 runs load, settle, align and track, with no check and no slide, and closes at the 24th ckr edge after rst_n rises, as soon as the gains are ready (two cycles of reset synchroniser, load and the 20 cycles of the gain dividers, with align overlapping the last of them). In mode 2 track never hops and never searches, so the loop stays closed whatever it reads. Mode 3 is read as 0.

### Search

Each search step loads its codes, settles three cycles (the window's clear cycle is the third) and counts one window. The coarse search ends at the largest band whose count at fine 8 does not exceed N·W, so the target needs a fine code of about 8 to 24 there. The fine search ends at the largest whole code whose count does not exceed N·W, and the loop starts from that code plus one half.

- A fine result of 0 to 2 or 29 to 31 moves one band (when there is one) and repeats the fine search once.
- A result still at 0 or 31 after that raises cal_fail and parks on that band and code.
- The last two coarse steps count two adjacent bands, 16 units apart, so their count difference gives a first K̂ = Δcount·N/16 (u8.8: Δcount·N·16), taking a TDC step as T_ref/375. The slide and acquire after a search use it, and trim refines it.

A slide that times out runs the fine search alone, and an acquire timeout or a loss of lock runs the whole search. Each counts as one of the three searches.

### Align and slide

The divider's own count after restart is N − 3. Since the retimer's first flop samples the reference on a falling clk edge and the restart is taken at the next rising edge, fb landed 0.5 to 1.5 DCO periods early with that count, 20 to 90 TDC steps. The logic therefore drives `p` one higher while `restart` is high, which makes the first count N − 2, and fb lands within about half a DCO period of mid-TDC, up to about 30 steps either way at ff and 0.8 GHz. `p` falls back 1.2 to 3.7 DCO periods into the following count, early enough for that count to be N. At N = 15 there is no higher ratio and the first count stays N − 3. The model's divider takes p at every clk edge (model notes). No bench of the project runs the transistor divider with p changing this way, and the divider's fit holds p constant.

The slide then brings fb to mid-TDC with the loop open, in these parts:

- Approach. While the TDC reads saturated, the filter's code step is an offset of 8·Kg toward the window (8 TDC steps a cycle, or less where the room to the nearer rail is smaller). The filter takes the sign from the decode register itself, so the offset stops with the first reading inside the window.
- Brake. Up to three approach codes are still in flight at the first reading inside, so as many codes of the opposite sign follow them and fb comes to rest near that reading. When the first reading after align is already inside, no offset was issued and the slide goes on to the measure.
- Centre. One code of abs(e)·Kg moves fb from its resting point to mid-TDC. It gains half an approach step in the approach's direction for the part of the last code that the entry reading had not yet seen (the ckr offset and the DAC lag, 0.4 to 0.6 of a cycle), unless the entry reading lies beyond the window's middle. A move larger than the room to the nearer rail is issued as two codes of half the size.
- Measure. From the tenth reading after entry no offset is in flight. A drift of 1.5 steps a cycle or more is taken over 2 samples and one of 0.5 or more over 4, before it carries fb out of the window. A slower drift is taken from pairs of readings 8 cycles apart (16 times the drift a cycle) and, when that sum is 2 or less, 16 cycles apart (32 times). Pairs halve the false drift of a phase that rests on a TDC threshold. A first reading other than 0 gets a recentre code of its own, which lands after the fourth sample and is taken back from the later readings.
- Close. The integrator takes drift·Kg two cycles after the measure ends. The loop closes at once when the last reading is within ±2 steps. Otherwise a final centre code, computed from that reading moved on by four cycles of the measured drift, brings fb to mid-TDC, and the loop closes five cycles after it.

A saturated first reading of the measure means that a drift of a step a cycle or more carried fb out of the window after the centre. When the slide began with an approach, one step a cycle is then taken out of the integrator in that direction. The approach runs again at half the speed.

A slow drift has to be measured over 16 cycles because a correction that is 0.1 step a cycle off carries the closed loop about a step away. The slide's timeout is 96 cycles. An approach that overshoots the window runs again at half the speed, and with the repaired DCO's higher gain in the low bands a slide that overshot twice took up to about 75 cycles (see the failures below). A slide that runs out goes to the fine search, which costs about 3 µs, so the timeout is set well above the longest slide seen rather than near it.

The slide above replaced one that approached at 4 steps a cycle from the N − 3 landing, measured the drift over 2 or 4 samples from the fourth reading inside, and closed wherever the measure left fb. Its worst preset start in the model bench was 1.4 to 1.7 µs, against the specification's stretch goal of 1 µs.

### Gain trim

Trim runs after acquire in every search path, at whatever fine code the search accepted. One pass holds the filter and steps the code by −Δ for 8 cycles, +Δ for 16 and −Δ for 8, with Δ = Kg/2^s and s ≥ 1 the least shift that keeps Δ within the room to the nearer rail. The excursion is ±4 TDC steps at the true K̂. Samples clear of the pipeline's partial cycles are summed with weights −2, +2 (first ramp), +1, −1 (second) and −2, +2 (third), half a ramp each, which cancels any constant drift and gives 128·a for a phase move of a TDC steps a cycle per step. K̂ is then multiplied by that sum·2^s/128. A pass with a saturated reading is repeated with Δ halved. After each pass the loop closes for 24 cycles while the gains are recomputed. The first pass corrects the band-count estimate; the final K̂ is the mean of the second and third passes.

### Track and band hop

A fine code (integrator) at 2 or below or at 29 or above hops one band: band and code (±16 units) change at the same edge through one load, the loop opens, and from the fourth sample four samples (two for a fast drift) give the drift that the band step's error leaves. The loop closes at once and the integrator takes drift·Kg two cycles later. Lock is then acquired again with acquire's timeout. A saturated reading in the open cycles sends the sequencer to the slide instead, because acquire can't pull fb back into the TDC's range while its integrator is frozen. At band 0 or 63 there is no hop, and a code on a rail for 16 cycles is a loss of lock.

### Reference loss

ckr stops with the reference, so the sequencer simply stops. Once the reference is back, the synchronised ref_lost takes it to hold within two cycles: the loop opens, any correction or slide offset in flight is dropped, and a count window in progress is aborted and discarded. The count window's last three cycles come after en falls, so a window in which the DCO counted through an outage always sees ref_lost before it ends. When ref_lost falls, the sequencer loads the integrator's own code (no offset, no trim step), restarts the gains with the K̂ in use (the last one that a completed trim pass wrote) and goes to settle and the check. In mode 2 it goes to align instead. An outage shorter than the watchdog's limit is not seen, and a count window that spans it reads high and fails the check.

### Lock detection

lock_detect declares lock after 32 cycles in a row with abs(e) ≤ 1. Once locked, lock is lost after 4 cycles in a row with abs(e) ≥ 6, or 16 cycles with the fine code's whole part at 0 or 31. It runs in acquire and track only, and the `locked` status is its flag in those states.

### Edge count

`count_window` lowers `cnt_clr` for one cycle, raises `cnt_en` for W cycles and reads `count` three cycles after `cnt_en` falls, when the ripple counter has long settled (a multicycle path from the DCO domain). The counter is 10 bits and wraps: band 63 at ff over 48 cycles is about 1229 edges. Its top bit stays high for 512 DCO edges, many reference cycles, so a synchronised copy that was seen high during the window while the bit reads low at the end marks one wrap, and the result is count + 1024.

### Reference watchdog

`ref_watchdog` keeps a 5-bit Gray count of ckr edges in the ckr domain. In the wdclk domain (fb/4, 8 to 60 MHz) the count passes a two-flop synchroniser, and ref_lost rises when it has not moved for 8 wdclk cycles and falls after two moves in a row. In lock wdclk is exactly four reference cycles, so a one-bit toggle would alias; the Gray count aliases only at 32 ckr edges a wdclk cycle, below the slowest wdclk. The flag comes 10 to 11 wdclk cycles after the last ckr edge, two of them in the synchroniser: 0.4 µs in lock at N = 12. ref_lost lives in the wdclk domain and reaches the ckr domain through a two-flop synchroniser.

## Clock domains and crossings

| From | To | Signal | Crossing |
|---|---|---|---|
| ckr | wdclk | Gray count, 5 bits | two flops a bit |
| wdclk | ckr | ref_lost | two flops |
| DCO | ckr | count[9] | two flops |
| DCO | ckr | count[9:0] | read 3 cycles after the window, static |
| pins | ckr, wdclk | rst_n | asynchronous assertion, release through two flops in each domain |

Settings (ratio, mode, presets) come on plain ports until the APB register block is built, and are read at load and in the search. They must be static while the sequencer runs; the register block will move them by an apply handshake that never waits on ckr.

## Interface of taimen_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| `ckr` | in | 1 | logic clock |
| `rst_n` | in | 1 | asynchronous reset, low, released through two flops in each domain |
| `wdclk` | in | 1 | fb/4 from the watchdog divider |
| `tdc_q` | in | 16 | TDC word, taken at the rising edge of ckr, must settle 1.1 ns before it |
| `count` | in | 10 | edge counter |
| `ratio` | in | 4 | N |
| `mode` | in | 2 | 0 preset with check, 1 search, 2 direct |
| `preset_valid` | in | 1 | |
| `preset_coarse` | in | 6 | band |
| `preset_fine` | in | 12 | fine code, u5.7 |
| `preset_khat` | in | 16 | K̂, u8.8 |
| `bias_pd`, `dco_en` | out | 1 each | 0 and 1 |
| `coarse` | out | 6 | from a register, loaded with the fine code |
| `fine_th` | out | 31 | `fine_th[k]` = (whole code > k), from a register |
| `fine_sub` | out | 3 | eighths below the whole code, from a register |
| `p` | out | 3 | N − 8, and N − 7 while `restart` is high, from registers |
| `restart` | out | 1 | one ckr cycle high, from a register |
| `cnt_en`, `cnt_clr` | out | 1 each | from registers, 0 and 1 when idle |
| `locked` | out | 1 | status |
| `ref_lost` | out | 1 | status, wdclk domain |
| `cal_fail`, `check_failed` | out | 1 each | status, held until reset |
| `state` | out | 4 | sequencer state number |
| `fine_code` | out | 12 | live fine code, u5.7 |
| `khat` | out | 16 | K̂ in use, the measured one after trim, u8.8 |
| `last_count` | out | 11 | last count with the wrap restored |

The code registers have no reset. In reset they load the starting codes at every edge while the outputs come straight from the settings, so the DCO sees its stored codes from the moment reset is asserted, before ckr runs. A preset that is not valid gives band 32 and fine 16.0 there, whatever its fields hold.

## Co-simulation wrapper

`taimen_cosim` runs under ngspice's d_cosim with `simulation="ivlng"`. The ivlng shim keeps 32 bits a port, so the output word is declared as `out_high[47:32]` followed by `out_low[31:0]`. Listed most significant bit first, the SPICE nodes run from `out[47]` to `out[0]` exactly as for one vector.

| Bits | Signal |
|---|---|
| `in[0]` | ckr |
| `in[1]` | `rst_n` |
| `in[2]` | wdclk |
| `in[18:3]` | `tdc_q[15:0]` |
| `in[28:19]` | `count[9:0]` |
| `out[30:0]` | `fine_th[30:0]` |
| `out[33:31]` | `fine_sub[2:0]` |
| `out[39:34]` | `coarse[5:0]` |
| `out[42:40]` | `p[2:0]` |
| `out[43]` | `restart` |
| `out[44]` | `cnt_en` |
| `out[45]` | `cnt_clr` |
| `out[46]` | `dco_en` |
| `out[47]` | `bias_pd` |

| Plusarg | Meaning |
|---|---|
| `+ratio=N` | 8 to 15, required |
| `+mode=M` | 0 to 2, default 0 |
| `+preset_valid=V` | 0 or 1, default 1 |
| `+preset_coarse=B` | 0 to 63, required |
| `+preset_fine128=F` | fine code times 128, 0 to 4095, required |
| `+preset_khat256=K` | K̂ times 256, 1 to 65535, required |
| `+trace=PATH` | optional trace file |

The trace has a header line and then one line per ckr edge after reset, written just after it: `cycle time_ns e sat state locked ref_lost cal_fail check_failed coarse fine128 khat256`, where e and sat decode the TDC word taken at that edge and the rest is the logic's status after it.

A deck that runs the wrapper must note these points:
- Set `delay=10p` (or similar) on the d_cosim model, because its outputs otherwise move 1 ns after the logic.
- Put `in_low` and `in_high` of the adc_bridge at the same voltage. Between them the bridge gives X, and Verilog takes 0 to X as a rising edge, so ckr would clock twice a cycle.
- Drive wdclk. Without it the watchdog raises ref_lost after reset and the sequencer waits in hold.
- Begin the trace path with `./` (for example `+trace=./trace.txt`). ngspice reads a value after `=` on a model line as an expression unless it starts with a digit or a dot.
- A missing or out-of-range plusarg stops the logic with a `FATAL` line in the log, but ngspice runs on with frozen outputs and exits 0, so the bench must look for that line.

## Verification

`tests/test_logic.py` compiles and runs every bench in `tests/rtl` and fails on any mismatch or any X or Z on an output:

| Bench | Known answers |
|---|---|
| `tb_tdc_decode` | every ones count 0 to 16, bubble words with a low q[0] under 2 to 15 ones, every falling-edge word |
| `tb_sigma_delta` | every code 0 to 31.875 in 1/128 averages exactly over 16 cycles, eighths on the output, steps of both signs, both clamps with the residue held |
| `tb_thermometer` | every code 0 to 31, cell by cell |
| `tb_loop_gain` | Kp, Ki, Kp + Ki and Kg against exact division for 36 pairs of N and K̂, latency of 20 cycles and `soon` three cycles ahead, restart while busy, saturation |
| `tb_pi_filter` | filter and modulator against a bit-exact model for 800 random errors, hand answers, frozen integrator while saturated, both clamps, open-loop offset, slide offset by the saturation's sign, one-cycle correction |
| `tb_lock_detect` | lock after 32 cycles, loss after 4 far cycles in a row or 16 on a rail, no loss before lock |
| `tb_ref_watchdog` | a good reference for 2000 cycles with wdclk at exactly four ckr cycles, and at 8 and 60 MHz, never raises ref_lost; a stop is flagged 8 to 11 wdclk cycles after the last edge; the flag falls once the reference is back; the reference absent from reset |
| `tb_count_window` | 384 edges at 0.8 GHz, 1200 edges with the counter wrapping, counts around 512 and 1024, no clear while counting, abort |
| `tb_serial_multiplier` | products and cycle counts, 200 pairs |
| `tb_loop_response` | impulse response of the whole logic in mode 2 at full integrator precision, for the loop test below |

The loop test takes the RTL's impulse response at three pairs of N and K̂ and closes it in `taimen.loop_z` around the sampled plant. It checks the pipeline zeros, Kp within 0.5% and Ki within 1% of αN/K̂ and βN/K̂, and then 1.975 and 2.027 MHz (±0.015) with 1.65 to 1.90 dB at nominal gain, 1.527 MHz (±0.025) at 0.8 and 2.743 MHz (±0.025) at 1.25.

The sequencer is tested through the model (tests/test_model.py): the state sequences of a preset start, mode 2, a cold start with search and trim, and a reference outage, with the trimmed K̂ and the lock times. The logic bench below adds the rest of its cases.

The synthesis check reads every RTL file except the wrapper into yosys with `read_slang`, synthesises `taimen_logic`, and fails on a latch, on a `check -assert` problem or on fewer than 150 flops. A deck written by the test runs the wrapper in ngspice through adc_bridge, d_cosim and dac_bridge in mode 2, and checks the preset bits (band, ratio, thermometer and sub-LSB cells) in reset and while settling, the thermometer shape in track, one 10 ns restart pulse, and the trace.

### Logic bench

`python3 -m taimen.logic_bench` (bench `logic` in signoff/taimen.toml, at tt, run by `make logic-bench`) closes the logic around the behavioural model on synthetic DCO tables and TDC thresholds that it writes itself, and runs the reset test. Each table is f = c·(x + x0)^p over x = 16·coarse + fine: "tt" has p = 0.7 and 1.2 GHz at x = 336 (G = 0.53 at N = 12, TDC step 26.7 ps); "ff" has p = 1 and 0.8 GHz at x = 60 (G = 2.9 at N = 8, step 21.9 ps). The divider's k is 3, the DAC's time constant 1 ns. A lock time runs from reset to the first cycle after which abs(e) ≤ 1 holds for 100 cycles in acquire or track. The bench prints `required_passed`, `cases_passed`, `cases_failed`, the names of failing cases and `reset_unknown_bits`; a case that fails stays in the list.

| Case | Required | Pass when |
|---|---|---|
| preset_lock_n8, preset_lock_n12 | yes | tt, start phase 8/16: lock within 2 µs, check passed, no search |
| cold_start | yes | tt, N = 12, preset not valid: lock within 15 µs after search and trim, trimmed K̂ within ±10% of the table's |
| corrupt_preset | yes | band with two bits flipped: check_failed and lock within 15 µs |
| stale_hot | yes | 27 °C preset on a 125 °C table 7% slower: check_failed and lock within 15 µs |
| reference_loss | yes | 5 µs stop while locked at N = 12: ref_lost within 1 µs of the last edge, lock within 15 µs of the return |
| cal_fail | yes | table at half frequency, target above band 63 at the top code: cal_fail within 15 µs, codes and state parked |
| direct_mode | yes | mode 2 on a good preset: lock, no check or slide state |
| count_{minus,plus}{1,2}_n{8,12}_ff | no | preset 1 or 2 counts off at ff: check passes, lock within 2 µs (R21, R30) |
| hop_{minus,plus}_half_unit_n8_ff | no | band step 0.5 unit off, hop driven by a 0.05% reference step: no search, lock within 2 µs of the hop (R31) |
| stop_mid_slide, stop_mid_trim | no | stop in the slide or in trim: check on return passes, no search, lock (R33) |
| absent_at_start, stop_in_check, stop_in_third_coarse_step | no | flag within 1 µs, lock within 15 µs of the reference (R3) |
| target_fine_31_5, target_above_band_63 | no | lock or cal_fail within 15 µs; cal_fail for the second (R7) |
| trim_at_code_26 | no | 20-unit band step: trim at code 25 to 27, K̂ within ±10%, lock within 15 µs (R12) |
| long_lock_n8, long_lock_n12 | no | 2000 cycles after lock with abs(e) ≤ 1 and ref_lost low (R2) |
| fractions_{ff,tt}_n{8,12} | no | 20 table shifts of 1/20 unit, 2000 noiseless cycles after lock with abs(e) ≤ 1 (R17) |

`benches/logic_reset.sv` holds taimen_logic in reset with ckr and wdclk running and the TDC word and count unknown, then releases it with them known, twice: with a valid preset, and with an invalid one whose fields are unknown. It counts the output bits that are not 0 or 1 at each check and prints the largest count as `reset_unknown_bits`.

## Timing

A scratch run of the stock OpenROAD flow on sky130hd (slang front end, `SYNTH_ARGS = -noabc`, `CORNERS = slow fast` with ss_100C_1v60 and ff_n40C_1v95, a 10 ns ckr, wdclk at 16.6 ns asynchronous to it, a 5% derate by `set_timing_derate`, `tdc_q` arriving 1.1 ns before ckr, 40% utilisation) took this RTL through clock tree synthesis. The worst setup slack at the slow corner was +0.16 ns with no negative slack, on the decode (`error_magnitude`), and the worst hold slack +0.13 ns at the fast corner (reset removal); the synthesised cell area was 59,400 µm². That run was on the RTL before the N − 2 align and the present slide. A second scratch run with the same settings on the present RTL, through clock tree synthesis as well, synthesised to 66,774 µm² and left a worst setup slack of +0.01 ns, on the filter's path from `product_negative` to the integrator, with a worst hold slack of +0.18 ns (watchdog reset synchroniser). No run was routed, and the project's flow bench has not run on either RTL. A setup slack of +0.01 ns leaves nothing for routing, so the filter's path must be looked at again before the flow bench runs.

## Open points

- The slide timeout of 96 cycles bounds the slide; it does not cure its overshoot. With the band-count estimate of K̂ after a search, or the repaired DCO's higher gain in the low bands, the approach can pass the window twice before it is centred, which costs up to about 75 cycles. An approach braked by the uncertainty of K̂ would shorten that, and has not been tried.

## Failures met

- The slide handed over to acquire with the TDC still saturated, and acquire held the phase outside the window with its integrator frozen until its 2 µs timeout. CI's model bench at tt and 125 °C (commit 9309b69, the DCO fitted to the cell with the start-up copy left running) gave no stale lock at N = 8 within its 17 µs. From the run's trace: the count check failed, the search and trim ended at band 2 with the code 0.28% fast, so fb drifted one TDC step a cycle through align and the slide. The slide entered at e = -3 and braked at once, and by the end of its measure the phase had drifted to -8. The final centre cancelled the drift (fine 18.5 to 18.04) but not the phase. The second search and trim closed, and lock came at 16.98 µs against 15. Fix: a final centre that leaves the TDC saturated goes back to the approach, within the slide's timeout. On the fixed logic (commit 0542682, after CI's run) signoff sim of the model bench at tt, ss and ff, each at -40, 27 and 125 °C, met every model row, with the stale lock at tt and 125 °C at 10.05 µs. Against CI's run only tt moved: the cold start 9.315 to 9.375 µs, and after its trim bw_n8 1.857 to 1.995 MHz and peak_n8 1.805 to 1.670 dB. The logic bench passed 32 of 32 cases and the noise bench at ss gave the same figures as CI's run. The loop bench's runs never enter the slide (direct mode), so they were not run again.
- With the repaired DCO, CI's model bench gave no cold lock at tt, N = 8 (the fallback did not reach track by 17 µs) and no preset lock at ss for one of 16 start phases at N = 12, with a slide timeout of 56 cycles. In both runs the approach overshot the window, ran again at half the speed and was centred, and the timeout fell while the drift was still being measured, so a fine search and a second slide followed. The timeout is now 96 cycles. The same two scenarios, rerun on the model with CI's tables, then locked in 10.15 µs and 1.55 µs.
- The first version took the code on the falling edge of ckr to meet the plan's delay, and its code path arrived at 32.8 ns against 5 ns at the slow corner. The TDC word settles too late for any datapath to fit in half a cycle, so we moved to three rising-edge stages and sized the gains for 3.2 to 3.45 cycles.
- With behavioural adders the slack after clock tree synthesis was −4.15 ns, because synthesis built ripple chains. The Kogge-Stone module, one-adder products and `-noabc` brought it to +0.39 ns after global routing.
- The divider first took three quotient bits a cycle, which made a 26 ns path. It now takes one bit a cycle in parallel lanes.
- The saturated branch took `kp[17:5]` as u3.10, which doubled Kp while saturated (code 24.0 instead of 20.0 from 16.0 at e = +8 with Kp = 0.5). The known answer in `tb_pi_filter` caught it, and the branch now takes `kp[17:2]` as u3.14.
- A 45-bit output vector hung ngspice at time 0, because the ivlng shim keeps 32 bits a port. The output is now split in two.
- The adc_bridge's X band between its thresholds clocked a test counter twice a cycle. Both thresholds now sit at 0.9 V.
- In Icarus 13, `$isunknown` reports any concatenation as unknown, so the benches test for X and Z with a reduction XOR or bit by bit.
- A reset held low from time 0 by an initialiser gives the flops no edge in Icarus, so the benches assert reset after time 0. The ivlng shim drives every input from X to 0 at start, which is an edge.
- The first model run went from track straight to a search. lock_detect's `lost` had been set during acquire, when the phase error sat at +6 for four cycles before any lock, and it was sticky. Lock is now lost only once it has been declared, and `lost` clears at the next lock (logic bench, preset_lock_n12). A later bench run showed that a count already at 32 never declared lock again after a loss on a rail; the detector now locks whenever it is not locked and the count has reached 31 with a near reading (tb_lock_detect).
- In the scratch flow run the trim sum's multiply and add (weight times reading into a 10-bit sum, synthesised as a ripple chain) left +0.07 ns after clock tree synthesis, and the product stage, with the sequencer's offset and correction chosen after the product adder, +0.03 ns. The weighted reading is now registered and summed a cycle later through a prefix adder, the products are registered as they are with the offset and correction beside them, the choice falls in the next stage, and the decode takes the error's magnitude straight from the ones count. The worst slack became +0.28 ns, and +0.16 ns with the drift product below.
- The first search and trim adders written with `-` and `+` in the sequencer were replaced by `prefix_adder` instances for the same reason. In one edit the instances were left out, and Icarus ran the undriven sums as X without a word, so the model stopped on an unknown code at 4.9 µs of a cold start; yosys' `check -assert` let it pass as well, so tests/test_logic.py now also runs Verilator's lint and fails on an undriven, multiply driven or latched signal.
- At tt and N = 8 the first slide measured a drift of one step a cycle correctly, but its correction came through the shared serial multiplier and landed 11 cycles later, when fb had drifted 10 steps and the TDC saturated for 7 cycles (scratch sweep of 16 start phases, lock at 1.42 µs). The drift now goes through a one-adder product, registered once, and a fast drift is taken over two samples (1.34 µs there, and at most 1.47 µs over 16 phases at tt, ff and ss, N = 8 and 12). A first version scaled the product in the same cycle, which the scratch flow run timed at −2.65 ns on the correction register.
- In Icarus 13 a function that returns from inside a `for` loop with a variable declared in the loop body crashed vvp (segmentation fault) in the TDC model. The search now runs to the end of the loop with a flag.
- The slide that approached at 4 steps a cycle from the N − 3 landing and closed wherever a 2- or 4-sample measure left fb gave a worst preset start of 1.4 to 1.7 µs in the model bench at tt, ss and ff, against the stretch goal of 1 µs. The worst phases ended the slide two steps out, and acquire took the remaining steps at the closed loop's pace, while a drift taken over 4 samples could be 0.25 step a cycle off. The align now counts N − 2, the approach runs at 8 steps a cycle and is braked, fb is centred before and during a measure of up to 16 cycles, and the loop closes only within ±2 steps of mid-TDC. The model bench at tt then gave 0.84 µs, and the logic bench passed 32 of 32 cases with 8 of 8 required (117 CPU-s).
- The loop bench counted two reference cycles before the close whose fine lines read code 0 (row loop_held_codes, CI's run at tt and ss). The code registers took the filter's code at the first edge after reset release, and the filter's code is 0 until its first load. The fine registers now keep the starting code until the load (tests/rtl/tb_code_hold.sv fails on the old registers, at the third cycle after release, in direct and search mode).
- That fix moved fb's phase at the check by about 2 ns, and the logic bench's hop at −0.5 unit (N = 8, ff) then fell back to a search. After the hop the drift was corrected, but fb already sat out of the TDC's range and the acquire, whose integrator is frozen while saturated, held it there for its whole 200-cycle timeout. With the old registers the same case had locked after 139 cycles of acquire only because fb happened to drift back in. A saturated reading in the hop's open cycles now goes to the slide, as after align. The case then locked 0.75 µs after the hop, and the logic bench passed 32 of 32 cases (run at tt, 121 CPU-s).
- With the fine registers holding the starting code, the loop bench still counted one code mismatch a run at tt and ff, at the first compared sample: the lines carried the starting code, but the logic's `fine_code` status, which the trace records, gave the modulator's code, still 0 before the first load. `fine_code` now gives the starting code until the load, from the same bypass as the lines (tb_code_hold checks both).
