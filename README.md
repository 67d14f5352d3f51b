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

Every figure below comes from the schematic with estimated wire loads, or from the behavioural model fitted to the schematic's block runs at the same corner; nothing is extracted from a layout yet. Unless a row says otherwise, the run is CI's `.ci/run` on a clean clone of commit debc6ce (signoff/taimen.toml, 8 cores), named by its bench. The model rows marked † come from `signoff sim signoff/taimen.toml model --corner C` at tt, ss and ff on the present RTL and fit, whose slide timeout and DCO start were changed after that CI run (doc/notes/logic.md, doc/notes/model.md).

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit | Bench, source |
|---|---|---|---|---|---|
| DCO band 0, fine 0, worst of -40, 27, 125 °C | 0.489 GHz | 0.346 GHz | 0.744 GHz | ≤ 0.8 GHz | dco, schematic |
| DCO band 63, fine 31, worst of the three temperatures | 2.285 GHz | 1.899 GHz | 2.660 GHz | ≥ 1.2 GHz | dco, schematic |
| Least band overlap, worst of the three temperatures | 0.424 | 0.424 | 0.329 | ≥ 0.25 | dco, schematic |
| Least band overlap over 8 mismatch samples | 0.380 | | | ≥ 0.25 | dco, schematic |
| DCO gain near 1.2 GHz, corner temperature | 2.48 MHz/code | 1.74 MHz/code | 3.88 MHz/code | | dco, schematic |
| DCO core and bias power near 1.2 GHz, corner temperature | 1.46 mW | 1.45 mW | 1.49 mW | 2.2 mW at tt | dco, schematic |
| DCO within 0.1% after a 1 µs supply ramp, worst of -40 and 125 °C | 0.212 µs | 0.630 µs | 0.087 µs | ≤ 0.3 µs | dco_start, schematic |
| DCO within 0.1% after en, worst of -40 and 125 °C | 40.9 ns | 93.1 ns | 30.1 ns | ≤ 50 ns | dco_start, schematic |
| Preset lock, worst of 16 start phases, N = 8 and 12 † | 0.826 µs | 0.846 µs | 0.835 µs | ≤ 2 µs (1 µs stretch) | model |
| Cold lock by band search and trim † | 9.85 µs | 9.27 µs | 9.33 µs | ≤ 15 µs | model |
| Corrupt preset lock † | 9.98 µs | 9.93 µs | 9.88 µs | ≤ 15 µs | model |
| Stale preset lock, worst of -40 and 125 °C † | 10.93 µs | 10.09 µs | 9.97 µs | ≤ 15 µs | model |
| Saturated cycles in 200 on a stale preset closed directly, 125 °C † | 190 | 189 | 191 | ≥ 10 | model |
| Reference loss flagged, relock after return † | 0.430, 0.715 µs | 0.430, 0.705 µs | 0.430, 0.715 µs | ≤ 1 µs, ≤ 15 µs | model |
| Bandwidth and peaking after trim, N = 8 † | 2.15 MHz, 1.72 dB | 1.96 MHz, 1.75 dB | 2.00 MHz, 1.77 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Bandwidth and peaking after trim, N = 12 † | 1.99 MHz, 1.78 dB | 2.01 MHz, 1.68 dB | 1.95 MHz, 1.76 dB | 1.5 to 2.5 MHz, ≤ 2 dB | model |
| Largest abs(e) in lock over 20 fractional code positions, N = 8 and 12 † | 1 | 1 | 1 | ≤ 1 | model |
| Integrated jitter, 10 kHz to 50 MHz at 1.2 GHz, an estimate | | 12.6 ps | | ≤ 15 ps | noise, model with the DCO's noise from the schematic |
| Lock error, cycles 30 to 61 after a 100 ps phase step, N = 12 | 1 step | 1 step | not measured | ≤ 1 step | loop, schematic |
| Model against transistors, phase step and 0.1% frequency step | 3.0%, 2.7% | 3.4%, 10.9% | not measured | ≤ 20% | loop, schematic and model |
| Reference spur | -67.9 dBc | -65.5 dBc | not measured | ≤ -30 dBc | loop, schematic |
| Output duty, closed loop | 47.9% | 49.7% | not measured | 45 to 55% (stretch) | loop, schematic |
| Analog power at 1.2 GHz, closed loop | 3.37 mW | 3.22 mW | not measured | 9 mW with the logic | loop, schematic |
| TDC step | 26.7 ps | 35.2 ps | 21.3 ps | | tdc, schematic |
| Output rise and fall into 200 fF, 20 to 80% | 58, 56 ps | 69, 76 ps | 48, 44 ps | ≤ 100 ps | output_buffer, schematic |

The preset lock at ss met the 2 µs row on 15 of 16 start phases in CI's run and failed on one (a slide timeout), and the cold start at tt, N = 8 did not reach track within the run, so the bandwidth at N = 8 there had no figure. The slide timeout was raised from 56 to 96 cycles for these, and the fit's DCO run, which gave band 0 no edge at ss and -40 °C, now starts later; with both, every model row holds at every corner in the runs marked †, the 1 µs stretch goal of preset lock included. At ff the loop bench did not run: the whole macro's operating point with the DCO's starting voltages does not converge there (doc/notes/loop.md). The counter and divider benches timed out in CI's run, waiting for cores beside the loop runs, and have longer time-outs now; their figures are those of the block notes.

Each bench's CPU minutes a run in CI's run, from the figure each command bench prints, are: loop 114 (tt) and 104 (ss), of which 50 and 45 for each of the two transistor runs; model 5.4 to 7.4 a run, 9 runs (7.7 to 10.9 in the † runs, with the fit's longer DCO start); noise 27.4; logic 1.8. The deck benches print no CPU figure; run alone, the dco bench takes 6 to 8 CPU minutes a run (17 runs) and the counter 6.5 (doc/notes). CI's run took 115 minutes on eight cores, against an aim of 75, and ended only because the two loop runs at ff, held in their operating point, were stopped by hand; each transient loop run took over 35 minutes of wall time. The loop bench now stops and refuses a run as soon as ngspice falls back on that search, CI runs 32 benches at a time with the loop runs among the first and at raised priority, and no bench's time-out passes 105 minutes (doc/notes/loop.md).

Not met or not built: the loop at ff, the held codes after reset, the DCO's start-up at ss, the logic's power and the flow, the register block, the layout and the fault runs. Each stands in signoff/pending with its reason and best figure.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the SKY130 PDK under PDK_ROOT):

```
./setup.sh        # apt and pip packages, and HOME's .xschem
make build        # netlists of the leaf cells and the logic's d_cosim build
```

`make` runs the main job, the closed loop at the typical corner: the block runs for the presets, the starting run, the two transistor runs and the model's runs (114 CPU minutes and about an hour of wall time at tt in CI's run). `make test` runs the tests, and `make check` runs them and then `signoff run signoff/taimen.toml`, whole, 32 runs at a time (`-j 32`), so that the loop runs, the longest, start at once and run at a raised scheduling priority.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem |
| spice/ | the macro's top level, hand-written SPICE |
| rtl/ | the logic, SystemVerilog |
| model/ | the behavioural model: real-number DCO, divider, TDC, retimer, edge counter and watchdog divider around the logic, SystemVerilog |
| benches/ | ngspice benches and the loop bench script |
| taimen/ | measurement code the benches use |
| tests/ | pytest and Icarus tests; tests/cases holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
