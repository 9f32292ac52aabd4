# Driving a SAR ADC: characteristics at the three corners

`make adc-driver` ran on commit 34d9ed3, with every cell (bias, inpairs, summing and classab) extracted from the drawn macro and the joining wires' loads of run 2026-12-25-macro (the extracted view of the datasheet). The nulling resistors are 28 um long (7.3 kohm), as changed in run 2026-12-25-settling. A first run of the same target on commit 4bd7b92, with bias from its schematic and the core's joining loads, gave every figure here within 1 ns, 0.1 dB, 0.1 point of overshoot and 0.5 uV of noise; the files now hold the second run. The benches have no rows, so these figures are characteristics and judge nothing.

| File | What it holds |
|---|---|
| sim-CORNER.txt | `signoff sim -j 2 signoff/tolrailbuffer.toml track settle psrr noise_out --corner CORNER` |
| sim-step_load-CORNER.txt | `signoff sim -j 2 signoff/tolrailbuffer.toml step_load --corner CORNER --at cl=10p,20p,30p` |
| sim-floor-tt.txt, settle_fine-tt.txt | benches/settle.sp at tt with reltol 1e-7 and a 0.5 ns step ceiling (records/tolrailbuffer-floor.toml) |
| track-, settle-, psrr-, noise_out-, step_load-CONDITION.txt | each run's post log: every case, not only the worst |
| switch.txt | on-resistance of the sampling switch with 10 mV across it, from the track deck's side circuits |
| plots.txt | output of doc/adc_plots.py, which drew doc/adc_track.png, adc_settling.png, adc_psrr.png and adc_noise.png |
| notes.md | failures met on the way, with cause and fix |

## Set-up

Every bench drives in through 1 kohm with 1 ns edges and keeps the specification's load on out (20 kohm to VDD/2 and 10 pF), except step_load, which replaces the 10 pF by cl.

The sampling capacitor in benches/track.sp is the kit's cap_cmim, 36.5 um square, because the converter's capacitor array sits on the same die in the same MIM layer. It is 2.00 pF at tt and follows the capacitor corner to 2.20 pF at ss_cold and 1.80 pF at ff_hot, the pairing that the buffer will meet. The sampling switch is a transmission gate of kit devices, NMOS 20u/0.13u and PMOS 40u/0.13u in 5 um fingers, a 12-bit SAR's input switch for 2 pF. A reset switch of the same size holds the capacitor at the opposite range end until 10 ns before the sampling switch closes. Every gate is driven through 200 ohm with 1 ns edges.

| Switch on-resistance (ohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| at 0.1 V | 37 | 42 | 34 |
| at VDD/2 | 207 | 901 | 80 |
| at VDD - 0.1 V | 57 | 72 | 42 |

## Results

Track time, from the switch closing until out and the capacitor both stay within 73 uV of their final values (ns):

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| in at 0.1 V, capacitor from VDD - 0.1 V | 197.0 | 225.5 | 157.0 |
| in at VDD - 0.1 V, capacitor from 0.1 V | 273.5 | 209.5 | 138.5 |

Settling time from the input edge, worse of the two polarities at each level (ns):

| Step | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 10 mV at 0.2 V | 0.1 % | 111.5 | 173.9 | 83.3 |
| | 0.01 % | 317.9 | 217.5 | 269.8 |
| 10 mV at VDD/2 | 0.1 % | 99.2 | 113.3 | 72.1 |
| | 0.01 % | 166.4 | 145.8 | 126.4 |
| 10 mV at VDD - 0.2 V | 0.1 % | 272.5 | 237.5 | 105.4 |
| | 0.01 % | 314.7 | 285.7 | 248.5 |
| 0.1 V to VDD - 0.1 V | 0.1 % | 276.2 | 432.1 | 225.1 |
| | 0.01 % | 538.4 | 545.0 | 438.4 |
| VDD - 0.1 V to 0.1 V | 0.1 % | 264.9 | 361.3 | 199.7 |
| | 0.01 % | 328.5 | 435.1 | 256.1 |

Supply rejection, -20 log10 |out / supply|, least of the input at 0.1 V, VDD/2 and VDD - 0.1 V (dB), with the level where it is least:

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd, 1 kHz | 62.1 (VDD - 0.1 V) | 62.8 (VDD - 0.1 V) | 53.9 (VDD - 0.1 V) |
| vdd, 100 kHz | 36.6 (VDD - 0.1 V) | 35.4 (VDD - 0.1 V) | 37.0 (VDD - 0.1 V) |
| vss, 1 kHz | 57.2 (0.1 V) | 59.5 (0.1 V) | 50.4 (0.1 V) |
| vss, 100 kHz | 37.7 (0.1 V) | 36.5 (0.1 V) | 39.1 (0.1 V) |

At VDD/2 the rejection is 79 to 81 dB at 1 kHz and 44 to 49 dB at 100 kHz on either rail. It is least at the range end nearest the driven rail, where the output device on that rail runs in triode and the loop gain is lowest.

Overshoot of 10 mV steps, worse polarity at 0.2 V, VDD/2 and VDD - 0.2 V (%):

| Load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 pF | 0.04, 1.53, 3.25 | 0.01, 1.57, 0.01 | 3.14, 5.93, 0.31 |
| 20 pF | 10.30, 15.06, 6.30 | 5.00, 13.33, 0.05 | 16.24, 19.96, 7.48 |
| 30 pF | 18.57, 23.65, 11.52 | 12.71, 22.22, 1.51 | 24.34, 28.29, 15.13 |

Output noise from 1 Hz to 1 GHz, 1 kohm source included (uV rms):

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 V | 176.4 | 157.1 | 203.3 |
| VDD/2 | 190.0 | 171.0 | 222.2 |
| VDD - 0.2 V | 234.9 | 169.3 | 256.8 |

The quantisation noise of an ideal converter with a 1.2 V full scale is 338.3 uV rms at 10 bits and 84.6 uV rms at 12 bits. Between 100 MHz and 1 GHz the total gains 0.66 to 1.61% of its power, under 0.9% of its rms, so the integral has converged. The 1 kohm source gives 10 to 23 uV of it and the buffer the rest.

## Measurement floor

A band of 0.01% of a 10 mV step is 1 uV. The settle bench runs with reltol 1e-6, vntol 10 nV and a 1 ns step ceiling, and its output is written on a 0.5 ns grid. The same bench at tt with reltol 1e-7 and a 0.5 ns ceiling (settle_fine-tt.txt) gives every 0.01% time within 0.2 ns and every 0.1% time within 0.3 ns of settle-tt.txt, and the worst figures agree to 0.1 ns. The 73 uV band of the track bench lies far above that floor.

## Not run

The track bench samples only at the range ends. The switch is weakest at VDD/2 (901 ohm at ss_cold, a 2 ns time constant with 2.2 pF), which no sample here exercises. Nothing was run on the model or on the schematic view, and nothing with mismatch.
