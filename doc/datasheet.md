# tolrailbuffer datasheet

tolrailbuffer is a rail-to-rail unity-gain buffer for the input of a SAR ADC, built on IHP SG13G2 with sg13_lv devices only. It follows an input anywhere from 0.1 V to VDD - 0.1 V on a 1.14 V to 1.32 V supply between 0 C and 70 C, and its systematic offset moves by no more than 0.22 mV over that range, so the ADC behind it sees one constant offset wherever the sensor signal sits. It draws 182 uA at 1.2 V and 27 C and drives 20 kohm in parallel with 10 pF. With en low it draws under 0.3 uA and releases its output, and with en high again it is back within 1 mV of its input within a few microseconds, inside the wake row's 10 us. It is delivered as one hard macro of 332.66 um by 64 um with a LEF. These figures come from the extracted view, with the four leaf cells extracted from the drawn macro (run 2026-12-25-macro-views), and the macro's size from run 2026-12-25-macro. A chopped variant for electrode inputs, with a chop pin, has its own section below.

The amplifier is a complementary-input folded cascode with a floating class-AB output stage. A beta-multiplier reference biases an NMOS and a PMOS input pair. Both pairs fold into one summing stage, whose cascode mirror turns their currents into one signal at the output gates. A Monticelli floating current source holds the push-pull output's rest current, and two Miller capacitors with nulling resistors compensate the loop. Where both pairs conduct, in the middle of the range, their transconductances add and the unity-gain frequency is 2.3 to 2.9 times that at the range ends (10.5 MHz against 4.6 and 3.6 MHz at tt, extracted, run 2026-12-25-macro-views).

```
          +----------------------- bias ------------------------+
  en ---->| beta multiplier (rppd), start-up, cascode bias,     |
          | enable inverters, power-down clamps                 |
          | vbn vbnc vbp vbpc                        enb enp    |
          +--+--------------+---------------+----------+--------+
             |              |               |          |
  in ->  inpairs ------> summing -------> classab -----------> out
  (inp)  NMOS pair  nd1,nd2  PMOS sources,   lt,lb  replica floating  |
  (inn)  PMOS pair  pd1,pd2  cascodes, NMOS  gp,gn  source, class-AB  |
    ^                        wide-swing mirror      pair, push-pull,  |
    |                                               2 x cap_cmim,     |
    |                                               clamps            |
    +----------------------- unity feedback (tolrailbuffer) ----------+
```

![The whole buffer: bias, inpairs, summing and classab](tolrailbuffer.png)

The macro measures 332.66 um by 64 um (21,290 um2), the bounding box of the GDS that `make layout` builds, with bias (57.62 um wide) at the left and the core (inpairs, summing and classab, 273.04 um wide) 2 um to its right. The picture is generated from the built GDS by `make picture` (layout/render.py).

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | signal input, 0.1 V to VDD - 0.1 V, characterised from a 1 kohm source |
| en | input | enable, active high, CMOS levels on vdd; low puts the buffer in power-down with out released |
| out | output | buffered signal, characterised into 20 kohm to VDD/2 in parallel with 10 pF; high impedance while en is low |
| vdd | supply | 1.14 V to 1.32 V |
| vss | ground | substrate and ground |

The cell tolrailbuffer (spice/tolrailbuffer.spice) is the op amp rropamp (inp, inn, out, en, vdd, vss) with inn tied to out. If you need the op amp in another feedback network, instantiate rropamp, whose layout is the same macro without the strap, but note that it is characterised only as a follower.

The pins of the macro, from its LEF (build/layout/tolrailbuffer.lef, written by `make layout`), with the origin at the lower left corner:

| Pin | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|
| in | Metal4 | 69.85 to 70.35 | 39.04 to 64.00 | top |
| out | Metal4 | 280.02 to 280.52 | 63.70 to 64.00 | top |
| en | Metal4 | 22.97 to 23.47 | 33.70 to 64.00 | top |
| vdd | Metal2 | 57.62 to 59.62 | 49.01 to 64.00 | top |
| vss | Metal2 | 55.60 to 60.62 | 0.00 to 2.00 | bottom |

Metal1 to Metal5 are obstructed over nearly the whole macro and TopMetal1 over the Miller capacitors at the right end (x 281.7 to 330.9 um). TopMetal2 is free to route over the macro. The out pin drives the converter's sampling capacitor, so keep its route short and away from the converter's clocks.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.14 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Input range | 0.1 | | VDD - 0.1 | V |
| Load resistance to VDD/2 | 20 | | | kohm |
| Load capacitance | | | 10 | pF |
| Source resistance | | 1 | | kohm |

With en high the buffer starts by itself within 20 us of the supply reaching 90% of its value, for supply ramps from 1 us to 100 us. There is no offset trim, so each part keeps the random offset that mismatch gives it (1.45 mV sigma at 0.2 V and 1.89 mV at VDD - 0.2 V at tt, 100 samples, run 2026-12-25-sigma, with the core extracted and bias from its schematic).

## Power-down

With en low every branch is off and out is released, so a second driver can hold the ADC input while the buffer sleeps. bias turns en into enb and enp through two inverters, and every clamp and header takes its gate from one of them, so all release at the first inverter's threshold, also on a slow en edge. When en rises the reference starts again, helped by its start-up branch, and the buffer is back within 1 mV of its input within a few microseconds. Drive en to a rail. The figures below were taken with en at 0 V or VDD through 1 kohm, and an en held between the rails draws current in the inverters. The power-down figures come from `make views` (run 2026-12-25-macro-views) on the extracted view, in which the four leaf cells are extracted and the wires that join them are lumped capacitors to vss. The threshold comes from the bias schematic (runs/2026-12-25-power-down/bias.md).

| Characteristic | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Supply current with en low, worst of in and out each at 0.1 V and VDD - 0.1 V | <= 1 | 0.021 | 0.0018 | 0.293 | uA |
| Current into the released out pin, out held at 0.1 V or VDD - 0.1 V | <= 1000 | 7.8 | 0.37 | 151 | nA |
| Wake time, en crossing VDD/2 to out within 1 mV of in, the reference within 2% and the start-up branch off (leaf view) | <= 10 | 1.68 | 3.25 | 1.12 | us |
| en threshold (first inverter) | | 0.59 | 0.55 | 0.66 | V |

The wake figures come from this leaf view. The whole macro's own extraction (tolrailbuffer extracted as one cell, as signoff/macro.toml builds it) wakes more slowly, past 3.3 us at ss_cold, where the output is the last to arrive; the wake bench has not been run on that view in the project's runs (design review P6). The wake time is the worst of eight cases: en rising after a 100 us sleep, after a 200 ns sleep, along a 10 us ramp, and after a supply ramp with en held low, each with the input at 0.3 V and at VDD - 0.3 V. With bias drawn and its lines run across the macro, the wake takes 0.4 to 0.7 us longer at tt and ss_cold than it did with the bias schematic and the core's joining loads (1.30 and 2.59 us, run 2026-12-25-power-down). The out pin leaks most at ff_hot with out held at VDD - 0.1 V, where the output NMOS leaks about 105 nA and the NMOS input device on inn draws gate current, as it does with en high (run 2026-12-25-classab-clamps, schematic). With en high the clamps pass under 0.1 nA into gp and gn at ff_hot, and every characteristic below is taken with en tied to vdd.

## Corners and views

Every figure below is the worst over the input range and over the bench's conditions at its corner. The corners are tt (typical devices and passives, 1.2 V, 27 C), ss_cold (slow devices, worst-case resistors and capacitors, 1.14 V, 0 C) and ff_hot (fast devices, best-case passives, 1.32 V, 70 C). The offset shift is also taken at 1.14 V and 1.32 V and at 0 C and 70 C at each corner, and the THD at 1.14 V.

Three views are given. The schematic view simulates all four cells from their schematics, which carry no wire loads now that every cell is drawn. The extracted view simulates bias, inpairs, summing and classab extracted from the drawn macro, and the wires that join them with the loads read from the macro's own extraction (run 2026-12-25-macro). The model view replaces the whole amplifier with the Verilog-A model (model/tolrailbuffer.va), fitted at the same corner and condition from the block benches on the extracted blocks. The model has no noise, no mismatch, no supply current, no start-up and no wake dynamics, so those rows are given on transistors only.

## Characteristics

Figures from `make views` (run 2026-12-25-macro-views), with en tied to vdd, except where a row names another run. S is the schematic view, E the extracted view and M the model view. A row without an M line is one that the model does not cover.

| Characteristic | Limit | View | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Open-loop DC gain, out at VDD/2 | >= 70 | S | 80.7 | 79.9 | 77.1 | dB |
| | | E | 80.7 | 79.9 | 77.1 | dB |
| | | M | 79.2 | 77.6 | 76.5 | dB |
| Follower phase margin, least over the input range | >= 55 | S | 66.5 | 68.9 | 62.0 | deg |
| | | E | 64.9 | 67.6 | 60.4 | deg |
| | | M | 73.7 | 74.8 | 69.6 | deg |
| Follower unity-gain frequency, lowest over the input range | >= 3 | S | 3.74 | 3.63 | 4.62 | MHz |
| | | E | 3.61 | 3.59 | 4.54 | MHz |
| | | M | 3.62 | 3.65 | 4.55 | MHz |
| Follower unity-gain frequency at 70 C (ss_cold column: ss, 1.14 V, 70 C) | >= 3 | S | 3.75 | 3.13 | 4.62 | MHz |
| | | E | 3.67 | 3.08 | 4.54 | MHz |
| Systematic offset shift, input 0.1 V to VDD - 0.1 V, worst of 1.14 V and 1.32 V, 0 C and 70 C | <= 3 | S | 0.201 | 0.204 | 0.215 | mV |
| | | E | 0.201 | 0.204 | 0.215 | mV |
| | | M | 0.200 | 0.200 | 0.225 | mV |
| Offset sigma at 0.2 V, 30 mismatch samples | <= 2.5 | S | 1.31 | 1.60 | 1.13 | mV |
| | | E | 1.17 | 1.43 | 1.02 | mV |
| Offset sigma at VDD - 0.2 V, 30 mismatch samples | <= 2.5 | S | 1.98 | 2.03 | 1.79 | mV |
| | | E | 1.58 | 1.62 | 1.43 | mV |
| THD, 0.8 Vpp at 10 kHz on VDD/2, VDD = 1.14 V, nominal devices (no mismatch) | <= -56 | S | -70.6 | -66.4 | -73.6 | dB |
| | | E | -70.6 | -66.4 | -73.6 | dB |
| | | M | -69.7 | -66.3 | -72.5 | dB |
| Quiescent supply current (limit at tt only) | <= 250 | S, E | 182 | 125 | 275 | uA |
| Tracking error on a 100 us ramp from 0.1 V to VDD - 0.1 V | <= 10 | S | 0.62 | 0.61 | 0.54 | mV |
| | | E | 0.64 | 0.61 | 0.55 | mV |
| | | M | 1.03 | 0.65 | 3.58 | mV |
| 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD - 0.2 V | <= 20 | S | 2.5 | 0.6 | 4.9 | % |
| | | E | 3.3 | 1.6 | 5.9 | % |
| | | M | 3.3 | 0.9 | 0.6 | % |
| Start-up time, 1 us and 100 us ramps and a forced zero-current state | <= 20 | S | 3.3 | 4.2 | 2.1 | us |
| | | E | 3.2 | 4.2 | 2.0 | us |
| Model UGF error against the transistors, worst of 0.1 V, VDD/2, VDD - 0.1 V | <= 15 | S | 1.4 | 2.2 | 2.2 | % |
| | | E | 1.8 | 1.7 | 2.6 | % |
| Slew rate, slower edge of a full-range step (stretch) | >= 5 | S | 5.56 | 3.36 | 9.47 | V/us |
| | | E | 5.56 | 3.36 | 9.33 | V/us |
| | | M | 4.35 | 2.31 | 7.72 | V/us |
| Open-loop DC gain (stretch) | >= 80 | E | 80.7 | 79.9 | 77.1 | dB |
| Input-referred noise at 1 kHz, from .noise (reported) | | S, E | 193 | 193 | 198 | nV/rtHz |

THD is taken on nominal devices, without mismatch. With the kit's mismatch each part's offset moves as the pairs hand over across the 0.8 Vpp swing, a static nonlinearity of its own, and some parts exceed -56 dB at slow, cold corners at 1.14 V; no mismatch THD run is in the project's runs (design review P6). The power-down rows are in their own section above. On the schematic they read 0.020, 0.0018 and 0.296 uA of supply current with en low, 7.9, 0.44 and 151 nA into the out pin and 1.14, 2.36 and 1.03 us of wake time.

The schematic and extracted views agree within 1.6 deg of phase margin and 0.13 MHz of UGF. The offset sigma differs between the views by the spread of a 30-sample estimate (about 13% for one sigma), not by the drawing: the kit scales each mismatch draw by 1/sqrt(m W L) of the device as instantiated, so an extracted device split into fingers keeps the sigma of the whole device. At 100 samples the views gave 1.29 and 1.79 mV on the schematic and 1.45 and 1.89 mV extracted at tt (run 2026-12-25-sigma, before bias was drawn, with bias from its schematic in both). The model's UGF error row compares the model with the transistors of its own view, so in the S line the model is fitted from the schematic blocks. The model reads the phase margin 7 to 9 deg high, because its first stage has one mirror pole and one fold pole where the transistors have more, so it also shows less overshoot. Its slew rate is 17 to 31% low, and its ramp tracking error is up to 3.6 mV where the transistors give 0.6 mV, because a transient keeps the small-signal values of its starting level. Use the model for the unity-gain frequency, the offset against input, the DC gain and the distortion, where it follows the transistors, and not for the phase margin, overshoot, slew or ramp tracking.

At the range ends the loop gain falls to 54.6 dB at 0.1 V and 64.5 dB at VDD - 0.1 V at tt, and to 47.5 and 53.5 dB at ff_hot (extracted, run 2026-12-25-macro-plots), because the output device nearest the rail runs in triode. The offset shift still stays under 0.22 mV.

## Curves

The curves are generated by doc/plots.py (`make plots`) from the extracted view (run 2026-12-25-macro-plots).

![Follower error against input at the three corners](follower_error.png)

The follower error is out - in at the supply and temperature of largest shift at each corner. It peaks near 1.1 V, where the NMOS pair alone conducts and the output PMOS carries the load current, and it is lowest near 0.8 V.

![Loop gain and phase at tt](loop_gain.png)

![Loop gain and phase at each corner's least phase margin](loop_gain_corners.png)

![Output spectrum, 0.8 Vpp at 10 kHz, tt at 1.14 V](thd_spectrum.png)

![10 mV steps at 0.2 V, 0.6 V and 1.0 V, tt](step.png)

## Driving a SAR ADC

When the converter's sampling switch closes, its capacitor still holds the last sample or its reset level, and it shares that charge with the 10 pF on out. Out jumps by up to a sixth of the range, and the buffer must bring out and the capacitor back within a quarter LSB before the switch opens. This section gives the figures that set the converter's track time and its noise budget. They come from `make adc-driver` (run 2026-12-25-adc-driver) in the extracted view, with every cell extracted from the drawn macro.

The benches drive in through 1 kohm with 1 ns edges and keep the specification's load on out. The sampling capacitor is the kit's cap_cmim, 36.5 um square, because the converter's capacitor array is drawn in the same MIM layer on the same die. It is 2.00 pF at tt and follows the capacitor corner to 2.20 pF at ss_cold and 1.80 pF at ff_hot. The switch is a transmission gate of NMOS 20u/0.13u and PMOS 40u/0.13u, sized as a 12-bit converter's input switch for 2 pF, and a reset switch of the same size holds the capacitor at the opposite range end until 10 ns before the sample.

| Sampling switch on-resistance | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| at 0.1 V | 37 | 42 | 34 | ohm |
| at VDD/2 | 207 | 901 | 80 | ohm |
| at VDD - 0.1 V | 57 | 72 | 42 | ohm |

### Track time

The track time runs from the switch closing until out and the capacitor both stay within 73 uV (a quarter LSB at 12 bits and 1.2 V) of their final values. The capacitor starts at the range end opposite the input, which is the largest charge that a sample can bring.

| Track time, 2 pF from the opposite range end | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| in at 0.1 V, capacitor from VDD - 0.1 V | 197 | 226 | 157 | ns |
| in at VDD - 0.1 V, capacitor from 0.1 V | 274 | 210 | 139 | ns |

Give the converter at least 300 ns of track time at 12 bits. The case at VDD/2 was not run, and the switch is at its weakest there (901 ohm at ss_cold, a 2 ns time constant with 2.2 pF).

![Track time: error of out and the sampling capacitor after the switch closes](adc_track.png)

### Settling

Each settling time is the last moment at which the output enters a band of 0.1% or 0.01% of the input step around its final value, counted from the input edge, and the table gives the worse polarity at each level. For 10 mV steps the 0.01% band is 1 uV. The same bench with reltol 1e-7 and a 0.5 ns step ceiling moves no figure by more than 0.3 ns at tt, so the floor lies well under the band.

| Step | Band | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| 10 mV at 0.2 V | 0.1 % | 112 | 174 | 83 | ns |
| | 0.01 % | 318 | 218 | 270 | ns |
| 10 mV at VDD/2 | 0.1 % | 99 | 113 | 72 | ns |
| | 0.01 % | 166 | 146 | 126 | ns |
| 10 mV at VDD - 0.2 V | 0.1 % | 273 | 238 | 105 | ns |
| | 0.01 % | 315 | 286 | 249 | ns |
| 0.1 V to VDD - 0.1 V | 0.1 % | 276 | 432 | 225 | ns |
| | 0.01 % | 538 | 545 | 438 | ns |
| VDD - 0.1 V to 0.1 V | 0.1 % | 265 | 361 | 200 | ns |
| | 0.01 % | 329 | 435 | 256 | ns |

At VDD - 0.2 V only the NMOS pair conducts, and at tt the unity-gain frequency there is 4.3 MHz against 10.4 MHz at VDD/2 (run 2026-12-25-macro-plots), so 10 mV steps take longest there. The last microvolts of a step at 0.2 V follow the bias line vbp, which recovers with a time constant of about 115 ns (run 2026-12-25-settling). The steps at 0.2 V and at VDD - 0.2 V therefore take about as long (318 and 315 ns at tt), except at ff_hot, where 0.2 V takes 21 ns longer.

![Settling error of 10 mV and full-range steps](adc_settling.png)

### Supply rejection

The rejection is -20 log10 |out / supply| with an AC source on vdd, or on vss while the input and the load stay on the board's ground. The table gives the least of the input at 0.1 V, VDD/2 and VDD - 0.1 V.

| Supply rejection, least over the input range | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| vdd at 1 kHz | 62.1 | 62.8 | 53.9 | dB |
| vdd at 100 kHz | 36.6 | 35.4 | 37.0 | dB |
| vss at 1 kHz | 57.2 | 59.5 | 50.4 | dB |
| vss at 100 kHz | 37.7 | 36.5 | 39.1 | dB |

At VDD/2 the rejection is 79 to 81 dB at 1 kHz and 44 to 49 dB at 100 kHz on either rail. It is least at the range end nearest the driven rail (VDD - 0.1 V for vdd, 0.1 V for vss), where the output device on that rail runs in triode and the loop gain is lowest.

![Supply rejection against frequency](adc_psrr.png)

### Load capacitance

The specification's load is 10 pF, and the sampling capacitor adds 2 pF to it while the switch is closed. The table gives the overshoot of 10 mV steps at 0.2 V, VDD/2 and VDD - 0.2 V, the worse polarity at each, with the 20 kohm load kept.

| Overshoot at 0.2 V, VDD/2, VDD - 0.2 V | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 10 pF | 0.04, 1.5, 3.3 | 0.01, 1.6, 0.01 | 3.1, 5.9, 0.3 | % |
| 20 pF | 10.3, 15.1, 6.3 | 5.0, 13.3, 0.05 | 16.2, 20.0, 7.5 | % |
| 30 pF | 18.6, 23.7, 11.5 | 12.7, 22.2, 1.5 | 24.3, 28.3, 15.1 | % |

With 20 pF the overshoot reaches 20.0% at ff_hot, so keep the capacitance on out, the sampling capacitor included, at 20 pF or less.

### Output noise

The converter samples the buffer's whole output noise. The table gives it integrated from 1 Hz to 1 GHz with the 1 kohm source included, beside the quantisation noise of an ideal converter (LSB/sqrt(12) at 1.2 V full scale: 338.3 uV rms at 10 bits and 84.6 uV rms at 12 bits).

| Output noise, 1 Hz to 1 GHz | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| in at 0.2 V | 176 | 157 | 203 | uV rms |
| in at VDD/2 | 190 | 171 | 222 | uV rms |
| in at VDD - 0.2 V | 235 | 169 | 257 | uV rms |

Between 100 MHz and 1 GHz the total gains under 1.7% of its power, so the figures have converged. Most of it lies between 1 and 30 MHz, where the density peaks near the closed-loop bandwidth, and the 1 kohm source gives only 10 to 23 uV. The buffer's noise is 0.5 to 0.8 times the quantisation noise at 10 bits and 1.9 to 3.0 times at 12 bits, so a 12-bit converter needs a filter between the buffer and its input, or averaging over samples.

![Output noise density and its integral against the upper limit](adc_noise.png)

The curves are generated by doc/adc_plots.py (`make adc-driver`) from the same run.

## Chopped variant

tolrailbuffer_chop is the same buffer for electrode and bridge inputs, where the signal lies between 0.5 and 150 Hz and the source can be as high as 1 Mohm. An input chopper (chopin) ahead of the pairs and a fold chopper (chopfold) between the fold nodes and the cascodes' sources swap the pairs, the fold sources and the mirror sinks at the chop frequency and back, so their offset and 1/f noise leave the signal band. A transistor phase generator (chopclk) makes break-before-make phases for the input chopper and make-before-break phases for the fold chopper, both centred on each chop edge, and holds both choppers in phase A while the buffer sleeps. Every other cell is the continuous buffer's own. The chopped cells are not drawn yet, so every figure in this section comes from runs with bias, inpairs, summing and classab extracted from the drawn macro and chopin, chopfold and chopclk from their schematics with estimated wire loads.

### Pins and chop clock

| Pin | Direction | Description |
|---|---|---|
| in | input | signal input, 0.2 V to VDD - 0.2 V as characterised, from 1 kohm to 1 Mohm |
| chop | input | chop clock, CMOS levels on vdd; low is phase A, high is phase B |
| en | input | enable, as in the continuous buffer; chop may keep running while en is low |
| out | output | buffered signal, into 20 kohm to VDD/2 in parallel with 10 pF |
| vdd, vss | supply | as the continuous buffer |

| Chop clock | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Frequency | 20 | 100 | 200 | kHz |
| Duty cycle | | 50 | | % |
| Edges, as characterised through 1 kohm | | 1 | | ns |

Held low, the variant is the continuous buffer with switches in series. The clock can start and stop at any time: the first edge gives a glitch of 12.6 mV against 9.0 mV for an edge of steady chopping, and the follower is back on its input within the same half period (run 2026-12-25-chop-records).

### Sampling the chopped output

The output carries the part's own offset as a square wave at the chop frequency, about plus and minus the continuous offset (1.45 and 1.89 mV sigma), on top of a systematic error that chopping does not remove: the finite gain into the load with the cascodes and classab, 30 to 189 uV at tt. Each chop edge leaves a glitch of a few millivolts that settles within 73 uV in the time of the chop_settle row. Take your samples after each edge has settled, at the same delay after every edge, and average an equal number from both half periods over whole chop periods. At 100 kHz and 200 kS/s that is one sample in each half period, averaged in pairs or in a decimation filter with a zero at the chop frequency. What is left is the chopped mean, whose error against the two held phases is the residual row below and whose spread from part to part is the mismatch rows.

### Characteristics

Figures from the CI run of the chopped variant (run 2026-12-25-ci-chop), chop at 100 kHz through 1 kohm with 1 ns edges, in through 1 kohm except where a row names 1 Mohm, the continuous buffer's load. Each figure is the worst over 0.2 V, VDD/2 and VDD - 0.2 V at its corner. The three mismatch rows take 30 samples at tt.

| Characteristic | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Chopper's own error: chopped mean of out - in over whole periods, minus the mean of the two held phases | <= 20 | 10.5 | 12.7 | 11.6 | uV |
| Chopped mean of out - in (systematic error, not a row) | | 30 to 189 | 79 to 213 | -35 to 180 | uV |
| Chopped mean at 0.2 V, sigma of 30 samples | <= 30 | 61.4 | | | uV |
| Chopped mean at VDD - 0.2 V, sigma of 30 samples | <= 30 | 70.4 | | | uV |
| Change of the chopped mean from 0.2 V to VDD - 0.2 V, sigma of 30 samples | <= 20 | 26.1 | | | uV |
| Settling after each chop edge to within 73 uV of the half period's late value, 1 kohm source | <= 1 | 0.095 | 0.122 | 0.086 | us |
| The same from a 1 Mohm source | <= 2.5 | 2.26 | 2.13 | 2.44 | us |
| Swing of the fold nets beyond their held levels at each edge | <= 100 | 19.5 | 18.5 | 23.8 | mV |
| Mean current into in, chop running | <= 5 | 1.01 | 0.50 | 3.38 | nA |
| Input-referred noise, 0.5 to 150 Hz, continuous-time estimate | <= 1 | 0.58 | 0.62 | 0.59 | uV rms |
| Phase margin, chop held in phase A and in phase B, over 0.1 V to VDD - 0.1 V | >= 55 | 62.8 | 64.9 | 58.1 | deg |
| Unity-gain frequency, lowest, both phases | >= 3 | 3.58 | 3.58 | 4.51 | MHz |
| Supply current, chop running | <= 250 at tt | 181.9 | | | uA |
| Supply current with en low, chop running | <= 1 | 0.026 | 0.0024 | 0.356 | uA |

The three mismatch rows are missed. Chopping takes the random offset from 1.45 and 1.89 mV down to 61 and 70 uV, and what is left comes from devices outside the choppers: the summing cascodes, whose threshold errors the fold sources and sinks turn into current because they sit close to triode, and the class-AB floating stacks (run 2026-12-25-chop-mismatch). Treat the chopped mean as an offset of tens of microvolts that you calibrate once, not as one under 30 uV.

The chopper's own error grows with the chop frequency: 2.1 uV at 20 kHz and 21.6 uV at 200 kHz at tt, against 10.5 uV at 100 kHz (run 2026-12-25-chop-records). At the crossings of the ranges every row holds except the phase margin with slow devices and best-case passives at 1.14 V and 0 C, where it reads 52.6 deg (the continuous buffer 56.6 deg). The fold switches drop at most 2.1 mV, and no stacked device loses more than 0.094 UT of its Vds - Vdsat to them (run 2026-12-25-chop-records).

### Noise

The noise row is an estimate, because ngspice has no periodic noise analysis. The bench runs .noise with chop held in phase A and takes every device's share. A device between the choppers (the pairs, the fold sources, the sinks and the fold switches) is moved to the odd harmonics of the chop frequency and back: its baseband density is the sum over odd k of (2/(k pi))^2 times its density at k f_chop - f and k f_chop + f. Every other element keeps its own density. Over 0.5 to 150 Hz the estimate gives 0.58 to 0.62 uV rms, against 14.4 to 14.8 uV rms for the same circuit unchopped (run 2026-12-25-ci-chop).

That figure is what you get if nothing above 150 Hz reaches your result, as behind an ideal 150 Hz low-pass filter. A converter that samples the output folds the buffer's whole output noise into its band. Sampled at 200 kS/s with nothing ahead of the converter, 0.5 to 150 Hz takes 6.9 to 8.8 uV rms, the output's total noise times the square root of 150 Hz over 100 kHz, and this, not the chopped 1/f noise, sets the floor. A first-order filter between the buffer and the converter, which must still let each chop edge settle, cuts it: at tt the folded share is 1.61 uV rms with the filter at 1 MHz, 1.24 uV at 500 kHz, 0.95 uV at 200 kHz and 0.83 uV at 100 kHz, on the same even folding (run 2026-12-25-chop-noise-filter, from the held-phase .noise run). Oversampling helps in the same way, because the folded share falls with the square root of the sample rate.

### Input current and source resistance

Each chop edge moves a few femtocoulombs of switch charge into in, and the on NMOS switch draws gate current, so the in pin takes a mean current of up to 3.38 nA at ff_hot at 0.2 V with chop at 100 kHz (1.01 nA at tt and 0.50 nA at ss_cold, run 2026-12-25-ci-chop), where the continuous buffer takes 12 to 99 pA. Across a 1 Mohm electrode that moves in by up to 3.4 mV, a constant error that the chopped mean carries. The current grows with the chop frequency (1.6 nA at 200 kHz against 1.0 nA at 100 kHz at tt, run 2026-12-25-chop-records). The edge's charge also kicks in by up to 14 mV at VDD - 0.2 V at ff_hot, which recovers through the source into the pairs' gate capacitance (about 0.45 pF) and sets the settling row with a 1 Mohm source, 2.44 us against 2.5 us (run 2026-12-25-chop-integration).

## Model

model/tolrailbuffer.va is a Verilog-A model compiled by OpenVAF (`make model`). It is continuous-time and uses only smooth functions. Its input stage is the sum of the two pairs' transconductances, each with its own logistic turn-off in the common mode, limited to the sum of the tail currents by tanh, with the systematic offset as a polynomial in the common mode. A share of the signal current passes a mirror pole and all of it a fold-node pole into the first-stage node (gp and gn lumped). The node has its resistance and capacitance, a Miller path of Cc in series with the nulling resistance leads from the output, and an output transconductor with its output resistance drives the pin, limited smoothly towards the rails. Small-signal values that depend on the level act only on a node's departure from a slow copy of itself (time constant tslow, 1000 s by default), so a transient keeps the values of the level it starts at. The view runs its step and slew benches with tslow = 1 us, so that each step sees its own level. The model takes en as a smooth gate, a logistic of 20 mV width centred on VDD/2, that scales the input stage's current and both output currents, so with en low out is released (the sleep bench on the model reads at most 0.37 nA into out, run 2026-12-25-macro-views). Wake dynamics are not modelled: the model is back at full gain as soon as en crosses VDD/2, where the transistors need the reference to restart.

model/fit.py takes every parameter at the corner and condition of the run, from the block benches on the extracted blocks and from the Miller capacitors and nulling resistors in the netlist. It never reads the row benches. model/view.py runs any bench deck on the fitted model (records/tolrailbuffer-model.toml). The long records on the model are in run 2026-12-25-model-records: the follower error on a 0.1 mV grid shows a shift of 0.14 to 0.23 mV and no step between grid points larger than 0.22 uV, and a 64-period spectrum at 1 kHz gives -77.1, -75.2 and -74.7 dB THD at tt, ss_cold and ff_hot.
## Changes from the original design

The architecture follows the low-voltage complementary folded cascode of *ECE 4430 Project 2: Design of Operational Amplifier* (Design Summary and Design Process sections), which builds Baker's rail-to-rail op amp in Baker's 50 nm teaching process at 1 V. Its blocks and their order are kept: complementary pairs, a folded-cascode summing stage with a cascode mirror, a floating current source driving a push-pull output, two Miller capacitors and a beta-multiplier reference. The table lists what changed on SG13G2 and why. The first four rows are forced by the kit's devices. Their device figures come from schematic sizing runs that were not recorded (doc/design_notes.md has each case).

| Change | Reason |
|---|---|
| Every device has fingers of 10 um or less, and wide devices are many fingers | The kit's PSP card leaves its valid range above about 15 um a finger: a 120 um single-finger PMOS carried 0.12 uA where twelve 10 um fingers carried 110 uA |
| Every mirror and replica repeats its reference's finger width and length, ratios set by finger count | A strong narrow-width effect: a 1 um NMOS carries 2.7 uA/um and a 10 um one 4.6 uA/um at the same gate voltage |
| NMOS cascodes 1 um, summing sinks 4 um and the output NMOS 0.8 um long, where the original kept its lengths near twice the minimum feature size | The NMOS intrinsic gain gm/gds is only 20 to 40 at L = 1 to 4 um and low Vds, against 100 to 300 for PMOS, and the NMOS side sets the first stage's output resistance |
| Cascode gates from replica stacks (a cascode finger over a triode chain of the fingers it stacks on) in place of plain diodes | Plain long-L diodes let vbnc rise while the thresholds fell at ff, 70 C, and the DC gain fell to 60 dB |
| Pairs in weak to moderate inversion on tails of 7.6 and 12.3 uA, PMOS tail larger | At 1.14 V, ss and 0 C the two pairs must still overlap, and the PMOS pair alone sets the UGF at the low end of the range |
| Floating class-AB pair with its bulks on its own sources in separate wells | A bulk on vdd raised the stack's threshold by about 70 mV at ss_cold and put its current sink in triode |
| Two 22.5 um cap_cmim plates a side (1.55 pF) with 7.3 kohm rppd nulling resistors | The phase margin at ff_hot needs about 1.5 pF a side, beyond the 30 um square that the kit's generator draws, and the mirror pole of the large sinks needs the nulling zero in the left half-plane. At 9.4 kohm the zero sat on the loop's crossing and small steps dipped back after their first rise, taking 195 ns to settle to 0.01% at VDD/2 against 166 ns now (runs 2026-12-25-settling and 2026-12-25-adc-driver) |
| Slew rate 3.4 to 9.3 V/us over the corners, where the original reports 61 V/us (Low-to-High Step Response) | The original drives its load from about 60 uA of output current. Here the Miller capacitors that the phase margin at ff_hot needs are charged by 7 to 12 uA tails, and more tail current costs phase margin (run 2026-12-25-slew) |
| Power-down paths end at a long off PMOS where an NMOS would be the only off device (MH1 under the reference's wide NMOS, MH2 over the start-up pull-up), and the p-stack sink gets a second NMOS in series | An off NMOS leaks about a hundred times more than an off long PMOS in this kit (25 nA against 0.18 nA for 4 um at L 2 um, ff, 70 C, from the kit's models), so the reference's 64 um NMOS under its clamp leaked 0.30 uA alone (run 2026-12-25-power-down) |

## What is not met

Every binding row of the specification is met in the extracted view at every corner, and so is every chopped row but the three mismatch rows. These are not:

| Item | Figure | Target | Why |
|---|---|---|---|
| Slew rate (stretch) | 3.36 V/us at ss_cold | 5 V/us | the top of the rising edge runs on the NMOS tail alone; three attempts in run 2026-12-25-slew |
| Open-loop DC gain (stretch) | 79.9 dB at ss_cold, 77.1 dB at ff_hot | 80 dB | the low NMOS intrinsic gain sets the first stage's output resistance |
| Quiescent current at every corner (the project's own stretch row) | 275 uA at ff_hot | 250 uA | the output rest current spreads 0.64 to 1.60 of tt; three attempts in run 2026-12-25-corners |
| Loop gain at the range ends (the plan's aim) | 47.5 dB at ff_hot | 66 dB | the output device nearest the rail is in triode; three attempts in run 2026-12-25-corners |
| Out pin leakage with en low (the plan's aim) | 151 nA at ff_hot | 0.1 uA | the output NMOS keeps its 0.8 um length for gain and leaks about 105 nA at ff_hot; the limit of 1 uA is met |
| Chopped variant: chopped mean's sigma at 0.2 V and VDD - 0.2 V | 61.4 and 70.4 uV (30 samples, tt) | 30 uV | the summing cascodes and the class-AB floating stacks lie outside the choppers; three attempts in run 2026-12-25-chop-mismatch |
| Chopped variant: sigma of the change between them | 26.1 uV | 20 uV | as above |
| Chopped variant: phase margin at ss devices with bcs passives, 1.14 V, 0 C (a crossing) | 52.6 deg | 55 deg | chopin's on-resistance costs about 4 deg where the continuous buffer has 56.6 deg (run 2026-12-25-chop-records) |

The quiescent current row of the specification holds at tt, the only corner where the specification states it. A 10 mV step at 0.2 V takes 318 ns to settle to 0.01% at tt, where the NMOS tail in triode moves the bias lines, and the full-range rise takes 538 ns (section Driving a SAR ADC).
