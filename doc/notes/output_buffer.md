# Output buffer

The output buffer is a chain of four inverters that takes the DCO clock to the 200 fF pad load. It does not invert. The stages grow by about three each time, and the last stage has three fingers of 3.2 um NMOS and 9.6 um PMOS.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| in | in | DCO clock, full swing. One 0.6/1.8 um inverter, about 4 fF |
| out | out | clock to the pad, about 200 fF. Same polarity as in |

## Design

- The input stage uses standard-Vt devices with a 3:1 PMOS to NMOS ratio. Its switching point is 0.90 V at tt and stays within 70 mV of mid-supply over the corners and crossings, so a slow input edge crosses it at the same point on the way up and down and keeps its duty.
- The taper stages (1.2/2.4 and 3/6 um) and the output stage use nfet_01v8_lvt. The output stage's 3:1 ratio puts rise and fall within 2 ps of each other at tt, which keeps the duty at out within 1.5% of the input's.
- The output stage is sized for edges under 100 ps at ss into 200 fF. The 200 fF alone take 0.78 mW at 1.2 GHz, and the chain takes another 0.44 mW.
- Wire loads: 2 fF on the last internal node and 4 fF on out inside the cell.

## Bench

benches/output_buffer.sp runs two copies at 1.2 GHz, each into 200 fF. One input has 30 ps edges and the other 200 ps edges, both from a pulse source behind 1 kOhm (the DCO buffer's output resistance). Both inputs are 50% at mid-supply, so a duty error at out is the buffer's own. The figures are read at the eighth cycle.

| Figure | Meaning |
|---|---|
| rise_ps, fall_ps | 20 to 80% edges at out, the slower of the two copies |
| duty_pct | duty at mid-supply, the copy further from 50% |
| duty_sharp_pct, duty_slow_pct | duty of each copy |
| input_duty_pct | duty at the slow input, as a check of the stimulus |
| buffer_power_mw | supply power of the sharp copy |

## Results

Figures come from the schematic with estimated wire loads, run with benches/output_buffer.sp as scratch copies with the kit's combined library and the locked passive corners. The tt row was repeated through signoff sim with the same figures.

| Corner | Temperature | rise_ps | fall_ps | duty_sharp_pct | duty_slow_pct | buffer_power_mw |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 57.8 | 56.3 | 50.4 | 50.5 | 1.22 |
| ss, 1.71 V | 125 °C | 69.5 | 76.1 | 50.3 | 49.9 | 1.12 |
| ff, 1.89 V | -40 °C | 48.0 | 44.3 | 50.3 | 51.0 | 1.33 |
| ss, 1.71 V | -40 °C | 75.2 | 60.6 | 50.4 | 51.4 | 1.09 |
| ff, 1.71 V | 125 °C | 58.5 | 60.6 | 50.1 | 48.9 | 1.14 |

The limits are 100 ps edges and 45 to 55% duty at every corner, and 1.3 mW at tt. The input duty was 49.9 to 50.0% in every run.

## Design failures met

- The first version had an lvt input stage with a 2:1 ratio. Its switching point sat at 0.82 V, and the input with 200 ps edges came out at 52.4% at tt and 53.4% at ff (benches/output_buffer.sp). The standard-Vt input stage at 3:1 brought it to 50.5% and 51.0%.
- With a 2:1 output stage the rise was 68 ps against a 47 ps fall at tt and the duty fell to 47.3% at ss. The 3:1 output stage balanced them.
- A first output stage of 4 by 4/8 um gave 53 ps edges and drew 1.34 mW at tt, over the budget. The present sizing gives 58 ps and 1.22 mW.
