# Start-up sequencer

The sequencer brings the loop from reset to track. Today it has only load, settle, align and track (rtl/sequencer.sv). The steps below are the full design, which is still to be built and stands in signoff/pending under `sequencer`.

## Steps

| Step | Cycles | Action |
|---|---|---|
| load | 1 | preset band, fine code and K̂ to the DCO and the filter, loop open |
| settle | 3 or more | the DAC and bias settle and the gains are computed |
| check | 35 | count DCO edges over 32 reference cycles; pass if within ±2 counts of N·32 |
| align | 3 | restart the divider so that fb's next edge lands near the middle of the TDC |
| slide | until abs(e) ≤ 2 | loop open, fine code offset so that fb slides toward the TDC's window; the unsaturated readings give the residual drift, which corrects the integrator |
| acquire | until lock | loop closed with the preset K̂ |
| trim | about 200 | the filter holds, the fine code steps up and down, and the TDC drift gives K̂ |
| track | | loop closed; a fine code at 2 or 29 hops one band and slides again |

A failed check, an invalid preset or mode 1 runs the band search: six binary coarse steps at fine code 8, each a settle and a count window, then five fine steps. A fine result at 0 to 2 or 29 to 31 moves one band and repeats the fine search once. cal_fail is raised on a rail at any band, a lost lock runs at most two searches, and acquire has a timeout, so the sequencer never loops.

## Rules from review

- The slide must move the phase faster than the largest drift that a passing check (2 counts, 0.5% at N = 12) or a band hop can leave, at every corner, and it times out into the fine search. Without this a preset 6 MHz slow passes the check, and a slide of 2 steps a cycle exactly cancels its 50 ps a cycle of drift, so the TDC stays saturated (R11).
- Gain trim runs at every fine code that the search accepts, each trim step limited by the room to the nearer rail. With a 20-code band step the target can need code 26 in one band and code 6 in the next, and a trim window of 8 to 23 would then never open (R12).

Each rule comes with a logic bench case when the step is built: a preset 1 and 2 counts off at N = 12, and a shifted DCO table whose target needs fine code 26.
