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

The closed loop runs in two parts at each corner (doc/notes/loop.md), because a reference cycle of the whole macro on transistors costs 50 to 80 CPU seconds. The settling run closes the logic RTL around the loop model fitted at the corner (doc/notes/model.md), and the transistor run closes the loop on every leaf cell from the presets and runs ten cycles. From the schematic, in the first run of `.ci/run` with the two-run form, on a clean clone:

| Figure | tt, 1.8 V, 27 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | Limit | Run |
|---|---|---|---|---|---|
| Lock error, cycles 30 to 59 and 190 to 219 after the close | 1 step | 1 step | 2 steps | ≤ 1 step | settling (model) |
| TDC error at the close, 100 ps phase step | 5 | 3 | 5 | | settling (model) |
| Largest error after the 0.1% frequency step | 4 | 3 | 6 | | settling (model) |
| fb periods that are not N = 12 | 0 | 0 | 0 | 0 | transistor |
| Fine-code correction toward lock | 0.48 codes | 0.90 codes | 0.40 codes | ≥ 1/16 code | transistor |
| TDC error at the close and ten cycles later | 3, 3 | 3, 3 | 5, 3 | | transistor |
| Reference spur, ten closed cycles | -58.8 dBc | -64.5 dBc | -60.6 dBc | ≤ -30 dBc | transistor |
| Output duty | 46.8% | 48.7% | 45.7% | 45 to 55% (stretch) | transistor |
| Analog power at 1.2 GHz | 2.56 mW | 2.40 mW | 2.78 mW | 9 mW with the logic | transistor |
| CPU of the transistor run / of the whole bench | 50 / 66 min | 40 / 57 min | 60 / 77 min | | |

At ff the model's response to the phase step dips to -2 once, 47 cycles after the close, on the tail of its overshoot, so lock_corners stands in signoff/pending (design review, R15). Before the two-run form, the loop ran as one transient on transistors at every corner, 60 cycles after the close (doc/notes/loop.md, an earlier version of the bench):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock error over cycles 30 to 59 after the close | 1 step | 1 step | 1 step | ≤ 1 step |
| Reference spur over the same 30 cycles | -71.5 dBc | -76.7 dBc | -73.5 dBc | ≤ -30 dBc |
| Output duty | 46.8% | 48.7% | 45.7% | 45 to 55% (stretch) |
| Analog power at 1.2 GHz | 2.56 mW | 2.40 mW | 2.78 mW | 9 mW with the logic |

The DCO rows hold at -40, 27 and 125 °C at every corner (doc/notes/dco_core.md). The z-domain loop of the RTL filter gives 1.975 to 2.027 MHz of bandwidth with 1.75 to 1.79 dB of peaking at nominal gain (`python3 -m taimen.loop_z`, tests/test_loop_z.py); the model's bandwidth rows after gain trim are not built.

Not met or not built: lock at ff in the settling run, the counter's 3 GHz margin window at ss and -40 °C, lock from presets and by fallback, bandwidth after trim, jitter, the model's agreement with the transistors, the logic's power and the flow. Each stands in signoff/pending with its reason.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the SKY130 PDK under PDK_ROOT):

```
./setup.sh        # apt and pip packages, and HOME's .xschem
make build        # netlists of the leaf cells and the logic's d_cosim build
```

`make` runs the main job, the closed loop at the typical corner: presets, the settling run on the model and the transistor run (66 CPU minutes in CI's run). `make test` runs the tests, and `make check` runs them and then `signoff run signoff/taimen.toml`, whole, with all of its runs at once (`-j 20`), which took 75 minutes on eight cores in CI's run, set by the loop bench at ff. The loop bench's runs come last in the rows' order and are the longest, so they start with the others and run at a raised scheduling priority. `make loop-long` runs the transistor run with 60 closed cycles at tt (about two hours).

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
