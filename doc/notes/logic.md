# Reference-rate logic

The logic runs on ckr, the reference retimed by the DCO, at 100 MHz. Each cycle it takes the TDC word, turns it into a phase error, filters it into a fine code with four fractional bits, and dithers that code into a whole fine code for the DCO's 31 unit cells. A small sequencer loads the preset codes, waits for the loop gains, restarts the divider and closes the loop.

Every register is clocked by the rising edge of ckr. The datapath has three register stages after the TDC sample:

| Edge | Registers | Work before the edge |
|---|---|---|
| n | `tdc_sample` | none, the TDC word is taken as it is |
| n + 1 | `error`, `error_magnitude`, `saturated` | ones count and saturation flags |
| n + 2 | code step and integral step | Kp + Ki and Ki times the error |
| n + 3 | integrator, fine code, residue, `fine_th` | integrator, code sum, clamp, sigma-delta, thermometer |

A code therefore reaches the DCO three edges after its sample plus the ckr offset (2 to 3 DCO periods) and a clock-to-output delay, so it lands 3.2 to 3.45 reference cycles after the sample. The loop gains are sized for that delay.

## Why three stages

The plan had the code landing 0.67 to 0.9 of a cycle after its sample, which leaves half a cycle from the ckr edge to the DCO. The TDC word settles only 1.1 to 3.1 ns before that edge, so the whole datapath would have to fit between the rising and falling edges of ckr. We built that first. In the netlist from the stock flow's synthesis, the path from the TDC sample to the falling-edge code register arrived at 32.8 ns against 5 ns at the slow corner (sky130_fd_sc_hd ss_100C_1v60), because one full adder costs about 1.1 ns there. A single full cycle is not enough either, since the ones count alone takes most of one. We split the work into decode, product and code stages and sized the gains again on the sampled loop with the longer delay.

Adders on these paths are written as a Kogge-Stone network (`prefix_adder`). The stock flow's synthesis otherwise builds ripple chains of full-adder cells, about 10 ns for 16 bits at the slow corner. Products of a gain and an error magnitude of 0 to 8 use one adder each, with the magnitude recoded as one or two signed powers of two (`error_product`). The flow must run synthesis with `SYNTH_ARGS = -noabc`, because yosys' own ABC pass turns the prefix network back into a ripple chain.

## Formats

| Quantity | Format | Range or note |
|---|---|---|
| error e | signed, 5 bits | -8 to +8 TDC steps, positive when fb is late |
| ratio N | unsigned, 4 bits | 8 to 15, a value below 8 is read as 8 |
| K̂ preset (`khat256`) | u8.8 | TDC steps per fine code at N = 1 |
| Kp | u2.16 | saturates at 4 |
| Ki | u0.18 | saturates at 1 |
| Kp + Ki | u3.18 | the code path takes u3.14 of it |
| code step | u6.8 and a sign | Kp + Ki (or Kp while saturated) times e |
| integral step | u3.18 and a sign | Ki times e, zero while saturated |
| integrator | u5.18 | clamped to 0 to 31.0 |
| fine code (`fine16`) | u5.4 | clamped to 0 to 31.0 |
| sigma-delta residue | u0.4 | |

The code is the integrator, truncated to eight fractional bits, plus the code step. The sigma-delta adds its residue to the same sum in one carry-save adder, and the code with four fractional bits is formed beside it for the clamp, the hold and the trace. A code outside 0 to 31.0 is clamped and the residue holds.

## Gains

The filter sets Kp = αN/K̂ and Ki = βN/K̂ with α = 0.07 (4588/2^16) and β = 1.4e-3 (1468/2^20). Two restoring dividers, one quotient bit a cycle each, compute Kp = α·N·256/khat256 and Ki = β·N·64/khat256 in 20 cycles after load. A quotient that would need a 19th bit saturates, which happens only for K̂ below about N/53.

The code adds this sample's integral step through Kp + Ki, so the loop filter is F(z) = Kp + Ki/(1 - 1/z). While the TDC reads saturated the integrator is frozen and the code step uses Kp alone with the clamped error (±8).

Bandwidth and peaking of the closed loop, from `python3 -m taimen.loop_z` with the ideal α and β and the plant adding G·code to the phase each cycle (gain is the true DCO gain over K̂):

| Gain | Delay 3.2 cycles | Delay 3.45 cycles |
|---|---|---|
| 0.8 | 1.527 MHz, 2.01 dB | 1.556 MHz, 2.05 dB |
| 0.9 | 1.741 MHz, 1.87 dB | 1.781 MHz, 1.91 dB |
| 1.0 | 1.975 MHz, 1.75 dB | 2.027 MHz, 1.79 dB |
| 1.1 | 2.228 MHz, 1.66 dB | 2.296 MHz, 1.70 dB |
| 1.25 | 2.651 MHz, 1.54 dB | 2.743 MHz, 1.58 dB |

Over the ±10% that gain trim must reach, the bandwidth stays within 1.74 to 2.30 MHz and the peaking under 1.91 dB. The impulse response recorded from the RTL (`tests/rtl/tb_loop_response.sv`) is checked against these figures at N = 8 with K̂ = 10, N = 12 with K̂ = 5 and N = 12 with K̂ = 1.2.

The integral gain is set by the loop bench's frequency step rather than by the peaking alone. A first choice of α = 0.075 and β = 6.0e-4 gave 1.93 to 1.99 MHz with only 0.7 dB of peaking, but the time constant of its integrator, α/β, is near 125 cycles. After the bench's 0.1% reference step the phase error then peaks near five TDC steps at tt and is still near three 80 cycles later, in the window where the error must be at most one step. The quantised time-domain loop of `taimen.loop_z.bench_errors` (delay 3.2 to 3.45 cycles, G from 0.50 to 0.56, four code fractions; tests/test_loop_z.py) gives a largest error of one step in both of the bench's windows with α = 0.07 and β = 1.4e-3, and three steps with the first choice. A shorter pipeline would give more margin on the 2 dB peaking row.

## Sequencer

| Step | Cycles | Action |
|---|---|---|
| reset | 2 after `rst_n` rises | presets bypass the code registers, the filter rests in load |
| load | 1 | presets to the DCO registers, the filter and the dividers, loop open |
| settle | 20 (3 at least, until the gains are ready) | codes constant, the sigma-delta dithers the preset fraction |
| align | 3 | `restart` high in the first cycle |
| track | from then on | loop closed |

The first closed-loop code comes from the sample taken one edge after `restart` rose, three edges later, so the divider has a full cycle to land fb near mid-TDC. `hold` passes a two-flop synchroniser and then holds the filter in any state: the loop opens, the code and integrator stay, and the sigma-delta keeps dithering. The DCO is enabled and the bias on from reset, and the edge counter is idle (`cnt_en` low, `cnt_clr` high).

## Interface of taimen_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | ckr |
| `rst_n` | in | 1 | asynchronous reset, low, released through two flops |
| `hold` | in | 1 | holds the filter, stands in for a register bit |
| `tdc_q` | in | 16 | TDC word, taken at the rising edge, must settle 1.1 ns before it |
| `count` | in | 10 | edge counter, not used yet |
| `ratio` | in | 4 | N |
| `preset_coarse` | in | 6 | coarse band |
| `preset_fine` | in | 9 | fine code, u5.4 |
| `preset_khat` | in | 16 | K̂, u8.8 |
| `fine_th` | out | 31 | `fine_th[k]` = (code > k), from a register |
| `coarse` | out | 6 | from a register, loaded at load |
| `p` | out | 3 | N - 8, from a register |
| `restart` | out | 1 | one ckr cycle high |
| `cnt_en`, `cnt_clr` | out | 1 each | 0 and 1 |
| `dco_en`, `bias_pd` | out | 1 each | 1 and 0 |
| `error`, `saturated` | out | 5, 1 | decode register |
| `fine_code` | out | 9 | code last taken, u5.4 |
| `integrator` | out | 23 | u5.18 |
| `state` | out | 4 | 0 load, 1 settle, 2 align, 3 track |

The code registers have no reset. In reset they load the presets at every edge while the outputs come straight from the presets, so the DCO sees its stored codes from the moment reset is asserted, before ckr runs. Outputs are unknown only until `rst_n` first falls.

## Co-simulation wrapper

`taimen_cosim` runs under ngspice's d_cosim with `simulation="ivlng"`. The ivlng shim keeps 32 bits a port, so the output word is declared as `out_high[44:32]` followed by `out_low[31:0]`. Listed most significant bit first, the SPICE nodes run from `out[44]` to `out[0]` exactly as for one vector.

| Bits | Signal |
|---|---|
| `in[0]` | ckr |
| `in[1]` | `rst_n` |
| `in[2]` | `hold` |
| `in[18:3]` | `tdc_q[15:0]` |
| `in[28:19]` | `count[9:0]` |
| `out[30:0]` | `fine_th[30:0]` |
| `out[36:31]` | `coarse[5:0]` |
| `out[39:37]` | `p[2:0]` |
| `out[40]` | `restart` |
| `out[41]` | `cnt_en` |
| `out[42]` | `cnt_clr` |
| `out[43]` | `dco_en` |
| `out[44]` | `bias_pd` |

| Plusarg | Meaning |
|---|---|
| `+ratio=N` | 8 to 15 |
| `+coarse=B` | 0 to 63 |
| `+fine16=F` | fine code times 16, 0 to 496 |
| `+khat256=K` | K̂ times 256, 1 to 65535 |
| `+trace=PATH` | optional trace file |

The trace has a header line and then one line per ckr cycle: the time in ns of the edge that took a TDC word, its error and saturation flag, and the fine code (with its fraction) and integrator taken from it three edges later, with the state at that edge.

A deck that runs the wrapper must note these points:
- Set `delay=10p` (or similar) on the d_cosim model, because its outputs otherwise move 1 ns after the logic.
- Put `in_low` and `in_high` of the adc_bridge at the same voltage. Between them the bridge gives X, and Verilog takes 0 to X as a rising edge, so ckr would clock twice a cycle.
- Begin the trace path with `./` (for example `+trace=./trace.txt`). ngspice reads a value after `=` on a model line as an expression unless it starts with a digit or a dot.
- A missing or out-of-range plusarg stops the logic with a `FATAL` line in the log, but ngspice runs on with frozen outputs and exits 0, so the bench must look for that line.

## Verification

`tests/test_logic.py` compiles and runs every bench in `tests/rtl` and fails on any mismatch or any X or Z on an output:

| Bench | Known answers |
|---|---|
| `tb_tdc_decode` | every ones count 0 to 16, a bubble, every leading-zero pattern |
| `tb_sigma_delta` | every code 0 to 31.0 averages exactly over 16 cycles, steps of both signs, both clamps with the residue held |
| `tb_thermometer` | every code 0 to 31, cell by cell |
| `tb_loop_gain` | Kp, Ki and Kp + Ki against exact division for 36 pairs of N and K̂, latency of 20 cycles, restart while busy, saturation |
| `tb_pi_filter` | filter and modulator against a bit-exact model for 800 random errors, hand answers, preset clamp, frozen integrator while saturated, both clamps, hold |
| `tb_sequencer` | every step and the restart pulse, with the gains early and late, asynchronous reset |
| `tb_taimen_logic` | reset test on every output, presets in reset, start-up in 26 cycles with one restart cycle, lock from 3 steps with a behavioural DCO and TDC, pull-in from 20 steps with the integrator frozen, hold with the code dithering, reset again |
| `tb_loop_response` | impulse response of the filter at full integrator precision, for the loop test below |

The loop test takes the RTL's impulse response at three pairs of N and K̂ and closes it in `taimen.loop_z` around the sampled plant. It checks the pipeline zeros, Kp within 0.5% and Ki within 1% of αN/K̂ and βN/K̂, and then 1.927 and 1.992 MHz (±0.015) with 0.65 to 0.85 dB at nominal gain, 1.433 MHz (±0.025) at 0.8 and 2.821 MHz (±0.025) at 1.25. The tolerances come from the worst RTL case above. Kp off by 2 moves the bandwidth by 0.9 MHz or more, Ki off by 2 moves it by 0.08 MHz or more and the peaking by 0.3 dB, and a wrong sign makes the loop unstable, which `loop_z` reports as an error. Copies of the RTL with a sign error, α doubled, the integral step missing from the code, or the integrator not frozen each failed the suite when tried once outside the repository.

The synthesis check reads every RTL file except the wrapper into yosys with `read_slang`, synthesises `taimen_logic`, and fails on a latch, on a `check -assert` problem or on fewer than 150 flops. `tests/rtl/cosim_bits.cir` runs the wrapper in ngspice 45 through adc_bridge, d_cosim and dac_bridge, and checks the preset bits in reset, while settling and in track, the thermometer shape, one 10 ns restart pulse at 255 ns and the trace.

Timing was checked once in a scratch run of the stock OpenROAD flow on sky130hd with `CORNERS = slow fast` (ss_100C_1v60 and ff_n40C_1v95), a 10 ns clock with a 5% derate and `tdc_q` arriving 1.1 ns before ckr. After global routing the worst setup slack was +0.39 ns at the slow corner, and hold slack was +0.37 ns (slow) and +0.17 ns (fast), on 2388 cells. The project's own flow bench has not run on this RTL yet.

## Failures met

- The first version took the code on the falling edge of ckr to meet the plan's delay, and its code path arrived at 32.8 ns against 5 ns at the slow corner. The TDC word settles too late for any datapath to fit in half a cycle, so we moved to three rising-edge stages and sized the gains for 3.2 to 3.45 cycles.
- With behavioural adders the slack after clock tree synthesis was -4.15 ns, because synthesis built ripple chains. The Kogge-Stone module, one-adder products and `-noabc` brought it to +0.39 ns after global routing.
- The divider first took three quotient bits a cycle, which made a 26 ns path. It now takes one bit a cycle in two parallel lanes.
- The saturated branch took `kp[17:5]` as u3.10, which doubled Kp while saturated (code 24.0 instead of 20.0 from 16.0 at e = +8 with Kp = 0.5). The known answer in `tb_pi_filter` caught it, and the branch now takes `kp[17:2]` as u3.14.
- A 45-bit output vector hung ngspice at time 0, because the ivlng shim keeps 32 bits a port. The output is now split in two.
- The adc_bridge's X band between its thresholds clocked a test counter twice a cycle. Both thresholds now sit at 0.9 V.
- In Icarus 13, `$isunknown` reports any concatenation as unknown, so the benches test for X and Z with a reduction XOR.
- A reset held low from time 0 by an initialiser gives the flops no edge in Icarus, so the benches assert reset after time 0. The ivlng shim drives every input from X to 0 at start, which is an edge.
