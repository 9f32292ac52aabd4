# Notes

## The decade sweep stops short of 100 MHz

`noise ... dec 20 0.5 100meg 1` ends at 99.76 MHz, because ngspice steps whole twentieths of a decade from 0.5 Hz and drops the stop frequency. A strict 10 Hz to 100 MHz band for the sampled figure therefore lay outside the sweep. The script now integrates to the last point when the sweep stops less than 1 % short of the band's top and prints a note, and any larger gap still fails.

## Vector names hold spaces

The kit's rppd writes generator vectors such as `onoise_n.xdut.xrdeg.nr1_body 1/f noise`, so splitting the raw file's Variables lines on white space misreads the name and the type. The lines are split on tabs, which is how ngspice separates index, name and type.

## Generators are not totals

Each PSP device writes its flicker vector twice, the first one zero, and several other generators are zero at every point. Only the shortest name of each element, of which the generators' names are extensions, is taken as its total. A zero or negative total still fails, because the power-law interpolation cannot use it.

## Raw files were ignored by git

The project's .gitignore holds `*.raw`, so the committed test cases were left out. Two negations for tests/cases/chopnoise keep them, and every other raw file stays ignored.

## 1/k weights hide in a 1/f case

A test that used 1/k in place of (1/k)^2 on a 1/f density moved the band power by only 17 %, because the first harmonic carries most of it in both. The check against 1/k weights is made on the white weight as well, where it gives more than three times the power.

## The schematic run needed the netlists

The first `signoff sim signoff/tolrailbuffer.toml noise --corner tt --schematic` stopped with "there is no file build/xschem/bias.spice". `make netlist` writes the leaves' schematic netlists into build/xschem, and the run then passed.
