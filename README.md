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
            │ clk   ◄───┼──fine_th[30:0]───────│                              │
            ├─► divider ┘──fb──► watchdog_divider ──wdclk──►                  │
            ├─► edge_counter ──count[9:0]─────►│                              │
            └─► output_buffer ──► clk_out       └──────────────────────────────┘
```

The eight leaf cells are xschem schematics in cells/, joined by hand in spice/taimen_analog.spice. The logic is synthesisable SystemVerilog in rtl/. Every logic output reaches the macro through a kit standard cell.

## Results

All figures come from the schematic with estimated wire loads; nothing is extracted from a layout yet. The block rows come from the block benches (`signoff sim signoff/taimen.toml BENCH --corner C`).

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit | Run |
|---|---|---|---|---|---|
| DCO band 0, fine 0 | 0.466 GHz | 0.430 GHz | 0.524 GHz | ≤ 0.8 GHz | dco |
| DCO band 63, fine 31 | 2.052 GHz | 1.652 GHz | 2.558 GHz | ≥ 1.2 GHz | dco |
| Least band overlap | 0.453 | 0.457 | 0.451 | ≥ 0.25 | dco |
| DCO gain near 1.2 GHz | 1.73 MHz/code | 1.14 MHz/code | 2.73 MHz/code | | dco |
| TDC step | 26.7 ps | 35.2 ps | 21.9 ps | | tdc |
| Divider ratio errors, N = 8 to 15 | 0 | 0 | 0 | 0 | divider |
| Output rise, 20 to 80% into 200 fF | 58 ps | 70 ps | 48 ps | ≤ 100 ps | output_buffer |

The closed loop runs on transistors at each corner (doc/notes/loop.md): every leaf cell of the macro on transistors, the logic of rtl/ in d_cosim in direct mode, started in lock from presets measured at the corner, once with a 100 ps reference phase step and once with a 0.1% reference frequency step, 62 closed cycles each, the two runs side by side. The behavioural model runs the same two steps from the transistors' own state. From the schematic at tt, on the first DCO (run sim_tt4 of doc/notes/loop.md) and on the present design with the repaired DCO (run sim_tt7); ss and ff have not been run with this bench:

| Figure | tt, first DCO (sim_tt4) | tt, repaired DCO (sim_tt7) | Limit | Run |
|---|---|---|---|---|
| Lock error, cycles 30 to 61 after the phase step | 1 step | 1 step | ≤ 1 step | phase step |
| TDC error at the close over the applied 100 ps | 4 of 3.75 steps | 4 of 3.75 steps | 0.5 to 1.5 of it | phase step |
| Fine code's move at the first closed sample over Kp·e | 1.07 | 1.08 | ≥ 0.5 | phase step |
| Code change for the 0.1% step, last 20 cycles, over the one needed | 1.23 | 1.25 | 0.5 to 1.5 | both |
| Samples whose decoded error or code differs from the logic's trace | 0, 0 | 0, 0 | 0 | both |
| fb periods that are not N = 12 | 0 | 0 | 0 | both |
| DCO frequency in cycle 2 against its final value | 39 ppm | 20 ppm | ≤ 50 ppm | both |
| Cycles before the close whose code is not the preset | 2 | 2 | 0 | both |
| Model against transistors, phase step and frequency step | 4.8%, 5.4% | 3.5%, 4.2% | ≤ 20% | both, and the model |
| Reference spur, last 40 cycles | -66.1 dBc | -66.8 dBc | ≤ -30 dBc | phase step |
| Output duty | 46.8% | 47.9% | 45 to 55% (stretch) | phase step |
| Analog power at 1.2 GHz | 2.56 mW | 3.66 mW | 9 mW with the logic | phase step |
| CPU of each transistor run, of the whole bench | 43 min, 100 min | 43 min, 102 min | | |

The codes before the close fail because the logic's fine lines read code 0 for one reference cycle after it leaves reset (doc/notes/loop.md).

The DCO rows hold at -40, 27 and 125 °C at every corner (doc/notes/dco_core.md). The z-domain loop of the RTL filter gives 1.975 to 2.027 MHz of bandwidth with 1.75 to 1.79 dB of peaking at nominal gain (`python3 -m taimen.loop_z`, tests/test_loop_z.py); the model's bandwidth rows after gain trim are not built.

Not met or not built: the loop at ss and ff, the logic's fine code held through its reset release, the counter's 3 GHz margin window at ss and -40 °C, jitter, the logic's power and the flow. Each stands in signoff/pending with its reason, or is listed in doc/notes.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the SKY130 PDK under PDK_ROOT):

```
./setup.sh        # apt and pip packages, and HOME's .xschem
make build        # netlists of the leaf cells and the logic's d_cosim build
```

`make` runs the main job, the closed loop at the typical corner: the block runs for the presets, the starting run, the two transistor runs and the model's runs (102 CPU minutes and 62 minutes of wall time at tt in sim_tt7). `make test` runs the tests, and `make check` runs them and then `signoff run signoff/taimen.toml`, whole, with all of its runs at once (`-j 20`), which took 75 minutes on eight cores in CI's run, set by the loop bench at ff. The loop bench's runs come last in the rows' order and are the longest, so they start with the others and run at a raised scheduling priority.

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
