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

Every figure below comes from the schematic with estimated wire loads, or from the behavioural model fitted to the schematic's block runs at the same corner; nothing is extracted from a layout yet. The run is CI's `.ci/run` on a clean clone of commit 9309b69 (signoff/taimen.toml, 8 cores), named by its bench. The three model figures marked * come from `signoff sim` of the model bench at tt on commit 0542682, which mends a slide fault that run found (doc/notes/logic.md).

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit | Bench, source |
|---|---|---|---|---|---|
| DCO band 0, fine 0, worst of -40, 27, 125 °C | 0.489 GHz | 0.347 GHz | 0.744 GHz | ≤ 0.8 GHz | dco, schematic |
| DCO band 63, fine 31, worst of the three temperatures | 2.285 GHz | 1.899 GHz | 2.661 GHz | ≥ 1.2 GHz | dco, schematic |
| Least band overlap, worst of the three temperatures | 0.423 | 0.423 | 0.200 (the bench's step, see below) | ≥ 0.25 | dco, schematic |
| Least band overlap over 8 mismatch samples | 0.352 | | | ≥ 0.25 | dco, schematic |
| DCO gain near 1.2 GHz, corner temperature | 2.48 MHz/code | 1.73 MHz/code | 3.87 MHz/code | | dco, schematic |
| DCO core and bias power near 1.2 GHz, corner temperature | 1.68 mW | 1.68 mW | 1.74 mW | 2.2 mW at tt | dco, schematic |
| DCO within 0.1% after a 1 µs supply ramp, worst of -40 and 125 °C | 0.076 µs | 0.199 µs | 0.012 µs | ≤ 0.3 µs | dco_start, schematic |
| DCO within 0.1% after en, worst of -40 and 125 °C | 40.9 ns | 93.1 ns | 30.1 ns | ≤ 50 ns | dco_start, schematic |
| Preset lock, worst of 16 start phases, N = 8 and 12 | 0.825 µs | 0.815 µs | 0.835 µs | ≤ 2 µs (1 µs stretch) | model |
| Cold lock by band search and trim | 9.38 µs * | 9.32 µs | 9.29 µs | ≤ 15 µs | model |
| Corrupt preset lock | 10.42 µs | 9.90 µs | 9.90 µs | ≤ 15 µs | model |
| Stale preset lock, worst of -40 and 125 °C | 10.05 µs * | 10.31 µs | 10.65 µs | ≤ 15 µs | model |
| Saturated cycles in 200 on a stale preset closed directly, 125 °C | 190 | 187 | 192 | ≥ 10 | model |
| Reference loss flagged, relock after return | 0.430, 0.005 µs | 0.430, 0.705 µs | 0.430, 0.705 µs | ≤ 1 µs, ≤ 15 µs | model |
| Bandwidth and peaking after trim, N = 8 | 2.00 MHz, 1.67 dB * | 2.08 MHz, 1.81 dB | 1.97 MHz, 1.72 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Bandwidth and peaking after trim, N = 12 | 1.95 MHz, 1.75 dB | 2.00 MHz, 1.73 dB | 2.03 MHz, 1.62 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Largest abs(e) in lock over 20 fractional code positions, N = 8 and 12 | 1 | 1 | 1 | ≤ 1 | model |
| Integrated jitter, 10 kHz to 50 MHz at 1.2 GHz, an estimate | | 12.6 ps | | ≤ 15 ps | noise, model with the DCO's noise from the schematic |
| Lock error, cycles 30 to 61 after a 100 ps phase step, N = 12 | 1 step | 1 step | 1 step | ≤ 1 step | loop, schematic |
| Model against transistors, phase step and 0.1% frequency step | 4.0%, 3.8% | 2.4%, 3.0% | 4.4%, 7.7% | ≤ 20% | loop, schematic and model |
| Reference spur | -66.7 dBc | -64.7 dBc | -67.2 dBc | ≤ -30 dBc | loop, schematic |
| Output duty, closed loop | 47.9% | 49.7% | 47.3% | 45 to 55% (stretch) | loop, schematic |
| Analog power at 1.2 GHz, closed loop | 3.60 mW | 3.44 mW | 3.87 mW | 9 mW with the logic | loop, schematic |
| TDC step, from the loop bench's presets | 26.7 ps | 35.2 ps | 21.3 ps | | loop, schematic |
| Output rise and fall into 200 fF, 20 to 80% | 58, 56 ps | 69, 76 ps | 48, 44 ps | ≤ 100 ps | output_buffer, schematic |

Every block row of the project was met in that run (counter, divider, TDC, retimer and output buffer), and so were the logic bench (8 of 8 required cases) and its reset test. The loop ran at all three corners, each transistor run started from one seed's operating point (doc/notes/loop.md). Two figures miss. The least overlap at ff and -40 °C reads 0.200 at band 59 with the dco bench's 20 ps step limit; at 10 ps the same cell gives 0.429 (scratch runs), so the miss is the step and not the DCO (doc/notes/dco_core.md). In that run the model found no stale lock at tt and 125 °C at N = 8 within 17 µs, because the slide handed over to acquire with the TDC saturated; the mended logic locks there in 10.05 µs (model bench at tt, -40, 27 and 125 °C, and at ss and ff, after CI's run). Band 0 after en at ss and -40 °C takes 93.1 ns. The start-up copy now runs all the time, which fixed the ramp at ff and 125 °C and adds about 0.23 mW.

Each bench's CPU minutes a run in that CI run, from the figure each command bench prints, are: loop 89 (tt), 84 (ss) and 99 (ff), of which 35 to 41 for each of the two transistor runs and 14 to 16 for the presets; model 5.7 to 7.9 a run, 9 runs; noise 24.8; dco_start 8.2 to 11.3 a run, 6 runs; logic 1.7. The deck benches print no CPU figure. In that run each dco run took 75 to 79 minutes of wall time at normal priority beside the loop runs, the counter runs 27 to 29, the divider 23 to 28, the TDC 7 to 10; run alone the dco bench takes about 7 CPU minutes a run (17 runs) and the counter 6.5 (doc/notes). The machine was busy for 667 CPU minutes of the run's 85.6 minutes, against an aim of 75, and each loop run took 48 to 58 minutes of wall time, against an aim of 35 (signoff/pending, doc/notes/loop.md).

Not met or not built: the overlap at ff and -40 °C as the dco bench reads it, the DCO's start-up after en at ss and -40 °C, CI's time, the logic's power and the flow, the register block, the layout and the fault runs. Each stands in signoff/pending with its reason and best figure.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the SKY130 PDK under PDK_ROOT):

```
./setup.sh        # apt and pip packages, and HOME's .xschem
make build        # netlists of the leaf cells and the logic's d_cosim build
```

`make` runs the main job, the closed loop at the typical corner: the block runs for the presets, the starting run, the two transistor runs and the model's runs (89 CPU minutes and 52 minutes of wall time at tt in CI's run). `make test` runs the tests, and `make check` runs them and then `signoff run signoff/taimen.toml`, whole, five runs at a time (`-j 5`). Each loop bench keeps its two transistor runs side by side (TAIMEN_LOOP_WORKERS=2) and every other bench runs one simulation at a time (TAIMEN_WORKERS=1), so that no more simulations run than the machine's eight cores. It prints the CPU time of the sign-off run at the end. Run alone, the benches keep two or three simulations going at once.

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
