# Loop model

The loop model (model/) closes the logic of rtl/ around real-number models of the DCO, divider, TDC and retimer, in Icarus. The loop bench builds its parameters at each corner from its own transistor runs and uses it for the settling run, because the whole loop on transistors costs 50 to 80 CPU seconds a reference cycle (doc/notes/loop.md). It is the first part of the behavioural model. The start-up scenarios, the band search and the comparison with the transistors are not built.

## Blocks

| File | Block | Taken from the corner's runs |
|---|---|---|
| model/dco_model.sv | DCO. Each half period is set by the code present at its start, from a table of one band with fine codes one apart | the loop bench's whole-macro preset run, six fine codes around the preset |
| model/divider_model.sv | fb rises every N = 8 + p clk edges and stays high for one clk period. restart starts one count of N - k | k = 3, the divider bench's figure at every corner |
| model/tdc_model.sv | q[i] is the reference as tap i saw it at fb's rising edge. Tap i lies at middle + (i - 7.5) steps | tdc_step_ps and tdc_mid_ps of the TDC deck |
| model/retimer_model.sv | one flop on falling clk, two on rising clk, then 0.1 ns | the retimer's structure |
| model/loop_model.sv | the reference, reset, hold, the shift before the close and the frequency step, as in the transistor run | |

The DCO stops the run with an error when the fine code leaves its table, the band differs from the table's, or the code is not a thermometer code. The divider stops on an unknown ratio, and the top stops if the logic turns the DCO or bias off.

## Limits of this first cut

- The DCO table is one band, so a band hop cannot be modelled, and the code reaches the frequency at once (no bank settling).
- The TDC's taps are evenly spaced. The deck's own sixteen thresholds are not used yet.
- The divider's delay (0.15 ns) and the retimer's (0.1 ns) are fixed, not fitted. Only the phase of fb against the reference matters in the loop, and the shift before the close removes a constant delay.
- No noise. The model's figures are those of a noiseless quantised loop.
- It runs in Icarus, not Verilator, and has no temperature assertion.

## Check against the quantised z-domain loop

Before the first bench run, the model was run alone with a linear DCO table and the tt, ss and ff presets of the one-run transistor loop (Kdco 1.71, 1.13 and 2.77 MHz a code, TDC steps of 26.7, 35 and 21.3 ps). The phase step of 100 ps settled to one step within 15 to 21 cycles. At ff the response undershot to -2 steps between 30 and 60 cycles after the close in 11 of 15 runs that varied the preset by up to two sixteenths of a code and the TDC step by ±4% (-3 in one), and the error stayed within one step from 90 cycles after the frequency step at every corner. These were scratch runs, not rows.
