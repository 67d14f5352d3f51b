# Watchdog divider

The watchdog divider gives wdclk = fb/4 for the reference watchdog. It is a two-bit synchronous counter in TSPC, with both bits clocked by fb. Bit 0 toggles on every fb edge and bit 1 toggles when bit 0 is high, so wdclk is bit 1 with a 50% duty cycle. Every one of the four states is part of the count, so the divider starts correctly from any power-up state.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vddd and vssd in the analog top |
| fb | in | divider output, one pulse of one DCO period per reference period. Load about 3 fF |
| wdclk | out | fb/4, rising on an fb rising edge. Drives one logic flop |

## Operation

- fb is high for one DCO period and low for the rest of the reference period. The flops spend most of the time in their hold phase, so each output node has a weak keeper (L = 1 um) and the count survives the slowest fb.
- Each bit's first stage is fed from its output through two inverters, which gives the toggle loop hold margin over the TSPC second stage.
- The cell uses standard-threshold devices at minimum size, because fb never exceeds about 400 MHz.

## Results

Figures come from the schematic, run with a scratch deck in which fb comes from a pulse source through sky130_fd_sc_hd__buf_2 and wdclk drives a sky130_fd_sc_hd__dfxtp_1.

| Corner | Temperature | fb | fb pulse | wdclk period | Power |
|---|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 150 MHz | 0.83 ns | 4 fb periods | 16 uW |
| ss, 1.71 V | 125 °C | 375 MHz | 0.33 ns | 4 fb periods | 38 uW |
| ff, 1.89 V | -40 °C | 375 MHz | 0.33 ns | 4 fb periods | not taken |
| ff, 1.89 V | 125 °C | 8 MHz | 2.5 ns | 4 fb periods | 2.5 uW |

The budget is 0.1 mW. At tt, 27 °C the divider also ran behind the divider's own fb after a supply ramp and after a forced start state (see the divider notes), and gave four fb periods from its first full period. The watchdog divider has no registered bench. The divider bench loads fb with it but does not judge wdclk.
