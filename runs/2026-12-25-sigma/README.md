# Offset sigma at 100 samples in both views

`make sigma` ran offset_mc at tt with 100 mismatch samples (signoff's fixed seeds), once on the schematics of all four cells (`--schematic`) and once with inpairs, summing and classab extracted from their layouts and bias from its schematic. It ran on commit 104771c (the buffer with its power-down clamps, en tied to vdd). offset_mc-VIEW.txt holds what `signoff sim` printed, offset_mc-VIEW.md and .csv its table.

| View | Sigma at 0.2 V | Sigma at VDD - 0.2 V | Samples |
|---|---|---|---|
| Schematic | 1.29 mV | 1.79 mV | 100 |
| Extracted | 1.45 mV | 1.89 mV | 100 |

The kit scales each transistor's mismatch draw by 1/sqrt(m W L) of the device as it is instantiated. An extracted device split into fingers therefore draws one value per finger, each wider, and their average has the sigma of the whole device. The two views sample the same distribution with different draws. A sigma estimated from N samples has a relative standard error of about 1/sqrt(2N), 7% at 100 samples and 13% at 30, and the difference of two such estimates about 10% at 100 samples. The views differ by 12% at 0.2 V and by 5% at VDD - 0.2 V, within that spread. The 30-sample figures of run 2026-12-25-views (1.58 and 2.13 mV extracted, 1.09 and 1.53 mV schematic) differ by more, as 30-sample estimates can.
