# Edge counter

The edge counter counts DCO edges over the frequency-check window. It is a 10-bit ripple counter. Bit 0 is a TSPC toggle flop clocked by a short evaluation pulse after each falling clk edge, and bits 1 to 9 are static master-slave toggle flops, each clocked by the falling edge of the bit below. Every bit holds its value statically, so a count survives any time between clear and read at every corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| clk | in | DCO clock, full swing. Load about 10 fF (sync flop, clock inverter, gate) |
| en | in | count enable, high for the window, asynchronous to clk |
| clr | in | active-high clear of every bit, applied while en is low |
| q[9:0] | out | count, binary, q[0] is the LSB. Each bit drives one logic input pin (about 2 fF) |

## Operation

- A pulse of about three inverter delays (gck, 80 ps at ff and 130 ps at ss) follows each falling clk edge. Its width is set by a delay line, not by the clock's duty, so bit 0 evaluates in the same time at every frequency up to 3 GHz.
- en is retimed by a static master-slave pair on clk, and a latch that opens only between pulses passes the retimed level (en_l) to bit 0's enable foot. en_l therefore never moves during an evaluation, and the count equals the number of clk edges inside the en window. An en edge within about 20 ps of a clk edge can move the count by one.
- While both en and en_l are low the pulse path stops, so an idle counter only toggles the clock receiver.
- When the window closes, gck rests low. Bit 0 then holds through a weak keeper (L = 1 um). Bits 1 to 9 hold through their own feedback whatever level their clock rests at.
- clr forces bit 0's output through a PMOS and clears bits 1 to 9 through a NAND in the master and a NOR in the slave. clr must be low before en rises.
- The last counted edge comes at most one clk period after en falls, then the carry ripples through up to ten stages. The read must come later than settle_ns below.

## Results

All figures come from the schematic with estimated wire loads, run with benches/counter.sp. The bench clears the counter, counts a 320 ns window at 800 MHz (256 edges) and reads it 30 ns and 400 ns after en falls, then counts a 64 ns window at 3 GHz (192 edges). clk comes from a pulse source through sky130_fd_sc_hd__clkbuf_4, en and clr through sky130_fd_sc_hd__buf_2, and each q bit drives a sky130_fd_sc_hd__buf_1.

| Corner | Temperature | count_err | count_fast_err | settle_ns | gated_uw |
|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 0 | 0 | 2.5 | 5.5 |
| tt, 1.8 V | -40 °C | 0 | 0 | 2.5 | 5.2 |
| ss, 1.71 V | 125 °C | 0 | 0 | 3.0 | 5.6 |
| ff, 1.89 V | -40 °C | 0 | 0 | 2.0 | 6.7 |
| ff, 1.89 V | 125 °C | 0 | 0 | 2.0 | 14.6 |
| ss, 1.71 V | -40 °C | 0 | 0 | 2.5 | 17.6 |

count_err is the larger of abs(count - 256) at the two reads, count_fast_err is abs(count - 192) at 3 GHz, settle_ns is the time after en falls from which the count no longer changes (read every 0.5 ns), and gated_uw is the counter's supply power from 5 ns to 400 ns after en falls. The 3 GHz window is above band 63 at fine 31 at every corner but ff at -40 °C, where the DCO reaches 3.09 GHz on the schematic (doc/notes/dco_core.md, Results). The same deck with a 65 ns window at 3.2 GHz (208 edges, step 6.1 ps) counted right there (count_fast_err 0, scratch run through `signoff sim` at ff, -40 °C on commit 941a05d); at ss, -40 °C it counted nothing at 3.2 GHz, where the DCO stops at 2.19 GHz. The first five rows are of the first front end (a TSPC bit 0 on a gated copy of clk); the tt run at -40 °C went through `signoff sim`, the others through the same deck with the kit's corner library. The ss row at -40 °C is of the rebuilt front end, run with `signoff sim signoff/taimen.toml counter --corner ss --at temp=-40 --samples 0` (6.5 CPU minutes); the other corners of the rebuilt front end run in CI (rows counter_window and counter_fast). gated_uw at ss and -40 °C includes the clock receiver and the enable retimer, which run on clk at all times.

## Open points

- The architecture asks for a count that settles within 2 ns of en falling. We measured 2.5 ns at tt and 3.0 ns at ss, because the last gated edge can come one clk period after en falls and the carry from 255 to 256 ripples through nine stages. The read comes several reference cycles later, so the check itself is not affected, but the 2 ns figure should be read as 3 ns.
- The enable flop and the clock inverter run on clk at all times, which is most of the gated power.

## Design failures met

- The first front end, a TSPC bit 0 on a gated copy of clk with a TSPC enable flop, counted 72 of the 192 edges of the 3 GHz window at ss and -40 °C (CI's run, row counter_fast), while its 800 MHz window counted right. Bit 0's evaluation time was the gated clock's high phase, which a 3 GHz clock through the bench's clkbuf_4 leaves short at that corner. Bit 0 now evaluates on a pulse of fixed width after the falling edge, with lvt devices in its stacks, and the enable is retimed by static stages. Scratch runs of the rebuilt counter at ss and -40 °C, bisected on a 96-edge window, counted right up to 3.06 GHz with the clkbuf_4 driver (wrong at 3.125 GHz) and up to 4.19 GHz from a resistive source, so at that corner the driver sets the limit, about twice the DCO's highest frequency there (1.573 GHz, first DCO).
- The enable flop's TSPC output node fed the gate latch through its transmission gate. That node floats while clk is low, which is exactly when the latch is open, so the two shared charge and the latch stayed high. The counter never closed (benches/counter.sp, tt, 27 °C, count_err = 330). A static inverter now sits between the flop and the latch.
- The 3 GHz window of the bench started 5.5 ns into the run while clr was still high, and clearing during a count made bit 0 toggle twice (count_fast_err = 9 at tt). Both windows now start 40.5 clock periods in, after clr has fallen.
- ngspice moves to a new plot at the second transient, and the results of the first window were lost (empty figures). They are now kept in control-language variables.
