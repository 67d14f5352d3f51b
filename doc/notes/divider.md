# Divider

The divider is a chain of three 2/3 cells in TSPC and gives N = 8 + p (8 to 15). Cell 0 runs on the DCO clock, cell 1 on cell 0's output and cell 2 on cell 1's output, all on rising edges. Each cell holds two state bits, A (its output) and X (the extra state of a divide-by-3 period), and swallows one input period when its p bit and the modulus from the cell above are both high. The modulus signals are static gates of the cell states, so no cell waits on a latched modulus. The output flop samples the end-of-cycle term of cell 0 on clk, so fb is retimed to a clk edge and is high for one clk period.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| clk | in | DCO clock, full swing. It drives a local two-inverter buffer (0.84/1.68 um input inverter, about 5 fF) |
| p[2:0] | in | ratio, N = 8 + p, p[0] is the LSB. Static during a count |
| restart | in | level from the logic, high for one ckr period. Its rising edge starts one count of N - k |
| fb | out | one rising edge every N clk periods, high for one clk period. Drives 10 fF (watchdog divider and TDC flops) |

## Operation

- Cell 0 is clocked through the local buffer, and its flops, the output flop and the restart flops are plain TSPC. Cells 1 and 2 carry weak keepers (L = 1 um) on their stage-2 and output nodes, because their clock phases last up to six DCO periods.
- Any state of the six state bits leads into the N cycle. A cycle model of the cell equations reaches the right period from all 64 states, and on transistors the divider gives the right period from its first fb edge after a supply ramp and after an invalid state forced at start (see below). It is never held, so wdclk exists from power-up.
- A change of p takes effect within two fb periods. The period in which p changes has no defined length.
- The modulus from cell 1 reaches cell 0 with two clk periods of slack, and the one from cell 2 with four. These paths set the maximum frequency.

## Restart

restart is retimed by four TSPC flops (s1 to s4) on clk. The rising edge of s1 holds cell 0 at A = X = 0 for the three following clk edges, and a one-period pulse from s3 forces cells 1 and 2 to A = X = 0 while their clocks rest low. Every count from 8 to 15 passes through the all-zero state at the same distance from its end, so the first count after restart is N - k with the same k for every N.

- k = 3 at every corner. The first fb edge of the new count is launched by the (N - 3)th clk rising edge after restart rises, where the first edge that samples restart counts as one.
- An fb edge launched by that first sampling edge still belongs to the old count. The measurement skips it, and the sequencer should ignore the TDC sample it makes.
- restart arriving within a flop setup time (about 30 ps) of a clk edge can be sampled one edge late, which reads as k = 2.
- restart must stay high for at least four clk periods and low for four before the next rising edge.

## Results

Figures come from the schematic with estimated wire loads, run with benches/divider.sp and taimen/divider.py. The bench steps p through 8 to 15 at 1.2 GHz with one restart per ratio, then steps every ratio again at 3 GHz. That is above band 63 at fine 31 at every corner but ff at -40 °C, where the DCO reaches 3.09 GHz on the schematic (doc/notes/dco_core.md, Results); the bisection below passes every ratio there up to 4.375 GHz. clk comes from a pulse source through sky130_fd_sc_hd__clkbuf_4, p and restart through sky130_fd_sc_hd__buf_2, and fb drives the watchdog divider and 8 fF.

| Corner | Temperature | ratio_errors | k_cycles | k_spread | fb_delay_ps | ratio_errors_fast | power_mw (1.2 GHz) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 0 | 3 | 0 | 161 | 0 | 0.40 |
| ss, 1.71 V | 125 °C | 0 | 3 | 0 | 210 | 0 | 0.37 |
| ff, 1.89 V | -40 °C | 0 | 3 | 0 | 127 | 0 | 0.43 |

fb_delay_ps is the median delay from the clk pin edge that launches fb to fb. The power budget is 0.5 mW at tt and 1.2 GHz.

The maximum input frequency was found with a scratch deck of the same stimulus and load (fb into 10 fF), stepping every ratio for three fb periods at each frequency of a bisection. A frequency passes when every ratio divides correctly.

| Corner | Temperature | Passes | Fails | DCO at band 63, fine 31 (schematic) |
|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 4.0 GHz | 4.25 GHz | 2.60 GHz |
| ss, 1.71 V | 125 °C | 3.0 GHz | 3.25 GHz | 2.07 GHz |
| ff, 1.89 V | -40 °C | 4.375 GHz | 4.81 GHz | 3.09 GHz |

Start-up was checked with scratch decks at tt, 27 °C, N = 13 and 1.2 GHz. After a 10 ns supply ramp, and after a start with every cell at A = X = 1 and the restart flops set, every fb period was 13 clk periods from the first fb edge on.

At ff, 1.89 V and 125 °C, where leakage empties a dynamic node fastest, a scratch deck ran every ratio with a restart at 0.35 GHz, below the lowest band of any corner. Every ratio divided correctly and k was 3 for each. Cell 0 has no keepers, so it relies on a clk period shorter than about 3 ns.

## Design failures met

- The first stage of each TSPC flop had its clock PMOS at the supply end of the pull-up network. When an input fell during the clock-high phase, the network's inner node shared its charge onto the first-stage node and a0 fell in the middle of a period (scratch deck, tt, 27 °C, 1 GHz, N = 9 divided by 6). The clock PMOS now sits next to the output node.
- In a first version cell 2 ran on the falling edge of cell 1, and the modulus from cell 2 then had only two clk periods to reach cell 0 through two flops. At 2 GHz and tt it arrived at the clk edge and the count stopped (scratch deck, tt, 27 °C, N = 9). Cell 2 now runs on the rising edge, which gives that path four periods, and the reset state and the depth of the restart sync were chosen again for k = 3.
- At ss, 125 °C and 3 GHz, ratios with p[0] or p[1] set failed because the path from cell 1 to cell 0 took 720 ps against two periods of 667 ps (scratch deck). Cell 0's later stages were widened, cell 1's clock load was cut, and p[0] and the restart term were merged into one precomputed enable.
- With cell 0 held from the edge of s2, an fb edge of the old count could still come two clk edges after restart, so k read 7, 10 or 11 for some ratios (benches/divider.sp, tt, 27 °C). Cell 0 is now held from the edge of s1, which leaves only the first sampling edge able to launch an old fb.
