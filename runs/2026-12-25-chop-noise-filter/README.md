# Folded noise behind a filter

aliased.py reads the raw file of the chop_noise bench at tt from the CI run of the chopped variant (run 2026-12-25-ci-chop, the chopped variant with chop held in phase A, extracted leaves and the chopper leaves from their schematics), weights the output density with a first-order low-pass |H|^2 and integrates it from 10 Hz to the sweep's end (99.8 MHz). It then gives the share that a converter sampling at 200 kS/s folds into 0.5 to 150 Hz if the noise folds evenly, as the specification's sampled figure takes it (aliased-tt.txt). The raw file is not kept. The filter is an idea for the converter's input, not part of the design, and no transient was run with it.

| Filter | Noise at the converter (uV rms) | Folded into 0.5 to 150 Hz at 200 kS/s (uV rms) |
|---|---|---|
| none | 195.5 | 7.56 |
| first order, 1 MHz | 41.5 | 1.61 |
| first order, 500 kHz | 32.0 | 1.24 |
| first order, 200 kHz | 24.6 | 0.95 |
| first order, 100 kHz | 21.3 | 0.83 |

Below about 200 kHz the filter leaves mostly the held phase's own 1/f noise, which chopping moves around the chop frequency rather than removes, so the even-folding figure overstates what a converter synchronised to the chop clock would see there. A filter must also let each chop edge's glitch settle before the converter samples.
