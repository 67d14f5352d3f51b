# Beta bias

The bias is a self-biased beta multiplier. M1 is a diode-connected NMOS and M2, four times as wide, runs with a kit poly resistor R1 (res_high_po, about 7 kOhm) in its source. A PMOS mirror (M3, M4) forces equal currents into both branches, which leaves one operating point besides zero. MOUT mirrors M1 at twice its size and sinks about 20 uA out of iref, the drain of the diode-connected PMOS that the DCO core mirrors into its current bank.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vdda and vssa in the analog top |
| pd | in | power-down, active high. Turns off the bias and with it the DCO's reference current, iref |
| iref | out | sinks about 20 uA. The DCO core holds it near 1.0 V at tt |

## Operation

- All four core devices have L = 2 um, so channel-length modulation and supply pull stay small. The mirror is pfet_01v8_lvt, because pfet_01v8 at that length has a threshold near 1 V.
- Start-up. A weak PMOS (0.42/20, about 0.55 uA) pulls node su high while nb is low, and MSU3 then injects current from pb into nb. Once the core runs, MSU2 pulls su to a few millivolts and MSU3 is off with a negative gate drive, so the start-up adds no current to either branch.
- Power-down. pd high pulls nb to vss and pb to vdd, pulls su low, and turns off the weak pull-up. iref then carries under 0.3 nA.
- The current follows 1/(mu R^2), so it rises with temperature and falls with a high-resistance corner. The DCO core is sized for that spread (see the DCO core notes).

## Results

Figures come from the schematic. Each run ramps vdd from 0 in 1 us with pd low, loads iref with the DCO core's own input mirror (dco_core with en low), reads the currents from 3.5 us to 4 us, and raises pd at 4 us. The corners use the kit's combined library with the locked passive corners (ss with res and cap high, ff with low).

| Corner | Temperature | iref | Bias power | iref with pd high | iref reaches 2 uA at |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 17.0 uA | 31 uW | 0.11 nA | 859 ns |
| tt, 1.8 V | 27 °C | 21.0 uA | 38 uW | 0.12 nA | 822 ns |
| tt, 1.8 V | 125 °C | 26.4 uA | 48 uW | 0.20 nA | 767 ns |
| ss, 1.71 V | -40 °C | 14.3 uA | 25 uW | 0.12 nA | 924 ns |
| ss, 1.71 V | 27 °C | 17.6 uA | 31 uW | 0.14 nA | 889 ns |
| ss, 1.71 V | 125 °C | 22.2 uA | 38 uW | 0.26 nA | 834 ns |
| ff, 1.89 V | -40 °C | 21.1 uA | 40 uW | 0.10 nA | 801 ns |
| ff, 1.89 V | 27 °C | 26.1 uA | 50 uW | 0.10 nA | 764 ns |
| ff, 1.89 V | 125 °C | 33.1 uA | 63 uW | 0.24 nA | 708 ns |
| ff, 1.71 V | 125 °C | 32.0 uA | 55 uW | 0.23 nA | 769 ns |
| ss, 1.89 V | -40 °C | 14.9 uA | 29 uW | 0.11 nA | 846 ns |

Bias power is the cell's own supply current times vdd. The 20 uA that iref carries is drawn from the DCO core's supply and is counted there. The bias starts in every case, including the two crossings of supply and temperature (ff hot at 1.71 V, ss cold at 1.89 V), and stays within its 0.15 mW budget.

The start-up check is a scratch deck outside the repository. The dco_start bench (doc/notes/dco_core.md) ramps the bias and the DCO together and judges the clock.

## Noise

The bias's noise reaches the ring only through the DCO core's gate-line filter, whose corner lies near 2 kHz. The DCO's noise estimate in the noise bench (taimen/dco_noise.py, schematic with estimated wire loads, ss, 1.71 V, 125 °C, band 17 fine 10 sub 2, 1.200 GHz) puts the bias at 1.05 ps of jitter from 10 kHz to 50 MHz after an ideal first-order loop high-pass at 2 MHz, against 38.6 ps in the same estimate on the first DCO, which had no filter. Its phase noise falls by about 45 dB a decade above 100 kHz, so almost all of it lies between 10 and 100 kHz, where the filter attenuates least. This is an estimate, because ngspice has no periodic noise analysis. The kit's poly resistor R1 is noiseless in ngspice's .noise (its body is a voltage-dependent expression), so the estimate adds its 4kT/R through its own transfer.

## Design failures met

- M1 to M4 and MOUT at four times the area (8/4 um), to cut the flicker noise that the filter passes below 50 kHz, delayed iref's settling after a 1 us ramp at ss and -40 °C from about 1.05 us to 1.3 us (scratch ramp with the DCO core parked), which left the DCO about 0.5% off 0.3 us after the ramp. The cell keeps its 4/2 devices, and the DCO core's filter corner was lowered instead.

- The first version had pfet_01v8 mirrors at L = 2 um, whose threshold near 1 V starved the core, and a 0.42/8 start-up pull-up against a 1/1 release transistor. At -40 °C the release could not win, the kick stayed on and the core sat at 0.9 uA (scratch 1 us ramp, tt). The mirror is now lvt, the pull-up 0.42/20 and the release 2/0.5.
