# Taimen

Taimen is an integer-N all-digital PLL for SKY130, the general clock generator of a system on chip. It multiplies a 100 MHz reference by N = 8 to 12 to give 0.8 to 1.2 GHz, with a loop bandwidth near 2 MHz, from 1.8 V ±5% over −40 to 125 °C.

It starts open-loop from stored presets. The sequencer loads a band code, a fine code and a loop gain with the loop open, restarts the divider so that its next edge lands in the TDC's window, and closes the loop. It first counts DCO edges over one window; a stale or corrupt preset falls back to a binary band search by frequency counting, after which the loop gain is trimmed in closed loop (doc/notes/logic.md).

## Block diagram

```
ref ──┬──────────────► tdc ──q[15:0]──────────►┌──────────────────────────────┐
      │                 ▲ fb                   │ taimen_logic (ckr domain)    │
      └─► retimer ──ckr─┼─────────────────────►│  tdc_decode ► pi_filter      │
            ▲ clk       │                      │  sigma_delta ► thermometer   │
beta_bias ─iref─► dco_core ◄──┼──coarse[5:0]───│  sequencer, loop_gain        │
            │ clk   ◄───┼──fine_th, fine_sub───│                              │
            ├─► divider ┘──fb──► watchdog_divider ──wdclk──►                  │
            ├─► edge_counter ──count[9:0]─────►│                              │
            └─► output_buffer ──► clk_out       └──────────────────────────────┘
```

The eight leaf cells are xschem schematics in cells/, joined by hand in spice/taimen_analog.spice. The logic is synthesisable SystemVerilog in rtl/. Every logic output reaches the macro through a kit standard cell.

## Results

Every figure below comes from the schematic with estimated wire loads, or from the behavioural model fitted to the schematic's block runs at the same corner; nothing is extracted from a layout yet. The run is CI's `.ci/run` on a clean clone of commit ed0613c (signoff/taimen.toml, 8 cores, 53 minutes), named by its bench. The jitter is an estimate from the model with the DCO's noise from the schematic.

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit | Bench, source |
|---|---|---|---|---|---|
| DCO band 0, fine 0, worst of -40, 27, 125 °C | 0.313 GHz | 0.255 GHz | 0.385 GHz | ≤ 0.8 GHz | dco, schematic |
| DCO band 63, fine 31, worst of the three temperatures | 2.395 GHz | 2.075 GHz | 2.748 GHz | ≥ 1.2 GHz | dco, schematic |
| Least band overlap, worst of the three temperatures (band) | 0.425 (0) | 0.403 (0) | 0.422 (0) | ≥ 0.25 | dco, schematic |
| Least band overlap, least sub-LSB carry over 8 mismatch samples | 0.408, 0.188 | | | ≥ 0.25, > 0 | dco, schematic |
| Least sub-LSB carry, worst of the three temperatures | 0.216 | 0.209 | 0.197 | | dco, schematic |
| Band 63 with 25 fF more on each ring node, -40 and 125 °C | 1.624, 1.578 GHz | 1.344, 1.347 GHz | 1.962, 1.832 GHz | ≥ 1.21 GHz | dco_top, schematic |
| DCO gain near 1.2 GHz, corner temperature | 2.83 MHz/code | 2.24 MHz/code | 3.63 MHz/code | | dco, schematic |
| DCO core and bias power near 1.2 GHz, corner temperature | 1.68 mW | 1.69 mW | 1.78 mW | 2.2 mW at tt | dco, schematic |
| DCO within 0.1% after a 1 µs supply ramp or a power-down, worse of -40 and 125 °C | 0.166 µs | 0.244 µs | 0.139 µs | ≤ 0.3 µs | dco_start, schematic |
| DCO within 0.1% after en, worse of -40 and 125 °C | 52.3 ns | 95.4 ns (at -40 °C) | 36.3 ns | ≤ 50 ns | dco_start, schematic |
| Preset lock, worst of 16 start phases, N = 8 and 12 | 0.825 µs | 0.815 µs | 0.835 µs | ≤ 2 µs (1 µs stretch) | model |
| Cold lock by band search and trim | 9.35 µs | 9.27 µs | 9.43 µs | ≤ 15 µs | model |
| Corrupt preset lock | 9.86 µs | 10.05 µs | 9.89 µs | ≤ 15 µs | model |
| Stale preset lock, worst of -40 and 125 °C | 9.89 µs | 10.34 µs | 10.15 µs | ≤ 15 µs | model |
| Saturated cycles in 200 on a stale preset closed directly, 125 °C | 191 | 189 | 193 | ≥ 10 | model |
| Reference loss flagged, relock after return | 0.430, 0.005 µs (see below) | 0.430, 0.705 µs | 0.430, 0.805 µs | ≤ 1 µs, ≤ 15 µs | model |
| Bandwidth and peaking after trim, N = 8 | 2.03 MHz, 1.86 dB | 2.06 MHz, 1.81 dB | 1.92 MHz, 1.89 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Bandwidth and peaking after trim, N = 12 | 2.05 MHz, 1.65 dB | 1.90 MHz, 1.75 dB | 2.08 MHz, 1.77 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Largest abs(e) in lock over 20 fractional code positions on 4 dies with the DAC's mismatch, N = 8 and 12 | 1 | 1 | 1 | ≤ 1 | model |
| Integrated jitter, 10 kHz to 50 MHz at 1.2 GHz, worst of 20 lock states on 2 dies, an estimate | | 14.7 ps | | ≤ 15 ps | noise, model with the DCO's noise from the schematic |
| Lock error, cycles 30 to 61 after a 100 ps phase step, N = 12 | 0 steps | 1 step | 1 step | ≤ 1 step | loop, schematic |
| Model against transistors, phase step and 0.1% frequency step | 8.2%, 7.6% | 7.7%, 1.8% | 7.6%, 4.5% | ≤ 20% | loop, schematic and model |
| Loop gain read from the transistor runs, against design (K̂ run / K̂) | 1.096 | 0.951 | 1.094 | | loop, schematic |
| TDC step from the runs, and the least hysteresis they show | 26.5, 3.3 ps | 35.8, 2.1 ps | 22.2, 2.1 ps | | loop, schematic |
| Reference spur | -74.0 dBc | -66.7 dBc | -75.1 dBc | ≤ -30 dBc | loop, schematic |
| Output duty, closed loop | 47.9% | 49.7% | 47.2% | 45 to 55% (stretch) | loop, schematic |
| Analog power at 1.2 GHz, closed loop | 3.75 mW | 3.59 mW | 4.04 mW | 9 mW with the logic | loop, schematic |
| Output rise and fall into 200 fF, 20 to 80% | 58, 56 ps | 69, 76 ps | 48, 44 ps | ≤ 100 ps | output_buffer, schematic |

Every block row of the project was met in that run (counter, divider, TDC, retimer and output buffer), and so were the logic bench (8 of 8 required cases), its reset test and every loop row at the three corners. Three things miss or stand open. Band 0 after en takes 95.4 ns at ss and -40 °C and 52.3 ns at tt and -40 °C, against 50 ns (signoff/pending). The relock after a reference loss at tt reads 0.005 µs, which the row takes as met, but the figure is the bench's fault: it reads lock from e alone, and e stays within a step while the sequencer restarts (R54 of the design review, with the logic's repairs in signoff/pending). The jitter estimate holds by 0.3 ps, and the worst of its two dies reads about 2 ps above the other (doc/notes/model.md). The TDC's threshold leans towards its last decision by at least 2 to 3 ps (doc/notes/loop.md, The TDC's memory).

The fine DAC's mismatch comes from `make dac-mismatch`, 60 seeds at tt, 27 °C, ss at -40 and 125 °C and ff at -40 °C: a unit cell's step spreads by 3.5 to 5.7% and no carry of 4 × 1860 goes below zero (doc/notes/dco_core.md, Mismatch).

CI's last run, of commit f2b0cd0 (the same benches, with their ngspice settings kept in one place), gave every figure above unchanged, passed its tests (533, one expected failure) and ended SIGNOFF OPEN in 57.9 minutes on 8 cores, at most eight simulations at once. Its sign-off run took 342 minutes of user CPU and 2.6 of system time. CPU minutes a run in that run, from the figure each command bench prints: loop 52.7 (tt), 51.3 (ss) and 56.2 (ff), of which 20 to 22 for each of the two transistor runs and 10 to 11 for the presets; model 5.1 to 6.9 a run, 9 runs; noise 12.0; dco_start 5.7 to 9.6 a run, 6 runs; logic 1.0. The deck benches print no CPU figure; from their run folders' file times a dco run took 2.0 to 2.8 minutes of wall time (17 runs), dco_top 0.5 (6), the counter 2.3 to 2.6 (6), the divider 2.6 to 2.8 (3), the TDC 1.1 to 1.4 (3) and the retimer 0.3 (3). Each loop run took 32 to 35 minutes of wall time. The runs of commits ed0613c (53 minutes, its CPU sum not printed, since `times` then ran in a pipe) and eb18431 (61.7 minutes, 372 CPU minutes) gave the same figures.

Not met or not built: the DCO's start-up after en at ss and tt at -40 °C, the logic's power and the flow, the register block and the logic's repairs, the layout and the fault runs. Each stands in signoff/pending with its reason and best figure.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the SKY130 PDK under PDK_ROOT):

```
./setup.sh        # apt and pip packages, and HOME's .xschem
make build        # netlists of the leaf cells and the logic's d_cosim build
```

`make` runs the main job, the closed loop at the typical corner: the block runs for the presets, the starting run, the two transistor runs and the model's runs (44 CPU minutes and 29 minutes of wall time in `signoff sim` at tt on commit ed0613c, with two to four other simulations on the machine). It prints every loop row, and exits 1 while the power row waits for the logic's share, which is in signoff/pending. `make test` runs the tests, and `make check` runs them and then `signoff run signoff/taimen.toml`, whole, five runs at a time (`-j 5`). Each loop bench keeps its two transistor runs side by side (TAIMEN_LOOP_WORKERS=2) and every other bench runs one simulation at a time (TAIMEN_WORKERS=1), so that no more simulations run than the machine's eight cores. It prints the CPU time of the sign-off run at the end. Run alone, the benches keep two or three simulations going at once.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem |
| spice/ | the macro's top level, hand-written SPICE |
| rtl/ | the logic, SystemVerilog |
| layout/ | the DCO core's layout script (Magic Tcl), its extraction and the ring's load figures |
| model/ | the behavioural model: real-number DCO, divider, TDC, retimer, edge counter and watchdog divider around the logic, SystemVerilog |
| benches/ | ngspice benches and the loop bench script |
| taimen/ | measurement code the benches use |
| tests/ | pytest and Icarus tests; tests/cases holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
