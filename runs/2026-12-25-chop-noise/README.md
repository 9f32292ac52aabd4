# Chopped noise estimate

measure/chopnoise.py turns the held-phase `.noise` run of the chopped variant into the chop_noise figures. It reads the ascii raw file of the noise1 plot and the deck that the run used, decides from the netlist which devices lie between the two choppers, moves their noise to baseband from the odd harmonics of the chop frequency, and integrates over 0.5 to 150 Hz. The noise bench calls it as

    python3 -m measure.chopnoise $SIGNOFF_DIR/chop_noise.raw $SIGNOFF_DIR/run.sp --chop 100e3

| Option | Default | Meaning |
|---|---|---|
| `--chop` | none, required | chop frequency, Hz |
| `--rate` | 200e3 | sample rate of the converter for the sampled figure, S/s |
| `--cell` | core_chop | subcircuit that holds the fold nets |
| `--fold-nets` | nd1,nd2,pd1,pd2 | the fold nets, as named in that subcircuit |
| `--harmonics` | all that the sweep holds | number of odd harmonics to sum |

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| noise_uv | uV rms | chopped estimate, input-referred, 0.5 to 150 Hz |
| inside_uv | uV rms | the part of noise_uv from devices between the choppers, after modulation |
| outside_uv | uV rms | the part of noise_uv from every other element, at its own baseband density |
| continuous_uv | uV rms | inoise_spectrum over 0.5 to 150 Hz with chop held |
| sampled_uv | uV rms | output noise over 10 Hz to 100 MHz times sqrt(150 Hz / (rate / 2)) |
| harmonics_summed | count | odd harmonics summed (k = 1, 3 ... 2 n - 1) |
| white_weight | fraction | share of a white density that the truncated sum keeps, sum of 2 (2 / (k pi))^2 |

Each element's input-referred power density is its output density squared divided by |H|^2, with |H| = onoise_spectrum / inoise_spectrum at the same frequency. A device between the choppers contributes, at baseband f, the sum over odd k of (2 / (k pi))^2 times its input-referred density at k f_chop - f and at k f_chop + f, read between sweep points as a power law. Every other element keeps its density at f. Each element is integrated on the band's edges and the sweep points between them as a power law between points, and the powers are added. By default every odd harmonic whose upper sideband of the band stays inside the sweep is summed. With the bench's sweep (dec 20 from 0.5 Hz to 100 MHz, which ends at 99.76 MHz) and a 100 kHz chop, that is k up to 997, 499 harmonics and a white weight of 0.99959.

The script also prints the six largest elements of the band with their held and chopped shares, so that you can see which devices set the figure.

## Sides of the choppers

The deck is flattened from its top-level instances, with run.sp's own subcircuits and the leaves of cells.spice, `.include` taken relative to the including file, continuation lines joined and `.lib`, `.param`, `.option` and `.control` skipped. An X instance of a subcircuit that the netlist does not define is a kit cell. A MOS (sg13_lv_nmos, sg13_lv_pmos and the hv pair, terminals d g s b, or an M line) is between the choppers when its drain or source is on a fold net. A resistor (an R line, or rppd, rhigh, rsil, ptap1, ntap1 and Rparasitic of the kit) is between them when either of its first two terminals is. The fold nets are the nets named nd1, nd2, pd1 and pd2 in every core_chop instance, followed through the port maps, so a device in a leaf counts by the net its port reaches and never by its name. This holds for extracted leaves too, whose devices are renumbered but whose ports are kept.

Note that the rule relies on chopfold being placed between the fold nodes and the cascodes' sources. Applied to the continuous buffer (continuous-sides.txt, cell rropamp), it counts the cascodes as well, because their sources are on nd1 to pd2 there.

Each onoise_ vector is matched to its element by instance path. A primitive appears as onoise_NAME at the top level and onoise_LETTER.PATH.NAME below it, and an element inside a kit cell appears as onoise_LETTER.PATH.INNER (onoise_n.xdut.xm2.nsg13_lv_pmos for a MOS, onoise_n.xdut.xrdeg.nr1 for an rppd). Of the vectors of one element the shortest name is the total and the others, which extend it, are its generators, which are left out. The totals must add in power to onoise_spectrum within 1 % at every frequency.

The script exits with status 1 and names the cause when any of these holds:

- the raw file or the deck is missing, unreadable or not in the expected format, or the raw file has no plot with frequency, onoise_spectrum, inoise_spectrum and onoise_ vectors by element
- an onoise_ vector has no element in the netlist, a MOS or resistor of the netlist has no vector, or a noisy element is neither a MOS nor a resistor
- there is no core_chop instance, one holds no device, a fold net is missing from core_chop, or no device reaches a fold net
- the totals do not add up, or a density is zero or negative anywhere
- the band, a harmonic's sideband or 10 Hz to 100 MHz lies outside the sweep (a sweep that stops less than 1 % short of 100 MHz is integrated to its last point, with a note), or the chop frequency is not above the band

## What was run

`python3 -m pytest -q tests` passed 199 tests in 25 s, of which 30 are in tests/test_chopnoise.py (pytest.txt).

| Test group | What it shows |
|---|---|
| harmonic sum | a white density keeps w sqrt(149.5 Hz x white_weight) within 1e-9; a/f matches the closed form of both sidebands with 1/k^2 weights for 1, 3 and 500 harmonics within 1e-6, where one sideband gives half and 1/k weights 17 % more; densities are read at the sidebands |
| sides | every element of tests/cases/chopnoise/deck.sp lands on its side: pair drains and a source that reach the fold nets only through ports, a resistor in a leaf and in core_chop and a kit rppd inside; the input switches on the gate nets, a device with only its gate on nd2, a cascode on nc1, the tail and bias devices and the top-level source resistor outside |
| totals | the total is picked among its generators when a flicker vector is below the total (case a) and above it (case b), with the vectors in ngspice's order and reversed |
| figures | noise_uv, inside_uv and outside_uv within 1e-4 of their closed forms, continuous_uv within 1 % and sampled_uv within 3 % of a dense integration, in both cases; the cases differ by more than 4 times where the sides swap; three harmonics give white_weight 0.9331; four times the rate halves sampled_uv; a dec 20 sweep ending at 99.76 MHz is integrated to its last point |
| broken inputs | 16 cases each fail with their message: missing files, a garbled and a truncated raw file, a plot without noise vectors, a missing and a stray vector, totals 1.5 times too large on one device, a zero density, a sweep from 1 Hz, no core_chop, an empty core_chop, a core_chop with only a gate on a fold net, a fold net that does not exist, one harmonic too many and a chop frequency inside the band; the command exits with status 1 |
| real run | the kit run of real/ reads its real vector names (a flicker vector twice, an rppd generator with spaces in its name), its eight totals add to onoise_spectrum within 1e-4, the leaf's drain on nd1 through its port and rfold count inside, xm3 with its gate on nd1 outside |

Eight mistakes were planted in the module one at a time and taken out again, and each failed between 3 and 6 of the tests: 1/k weights, one sideband, the gain read at the first point, the gate taken for the source, the drain alone, the full rate in place of half of it, the largest vector taken for the total, and one harmonic too few.

The real case comes from scratch/noisecase.toml, a configuration of kind models in this folder with one leaf (scratch/noiseleaf.spice) and one deck (scratch/noisecase.sp): a common-source NMOS in the leaf, a diode-connected PMOS through a 2 kohm resistor, a PMOS whose gate is on nd1, a plain and an rppd resistor and a 1 kohm source resistor, swept `dec 3 0.5 200meg 1` at tt. real-case.txt holds the script's output on it with `--fold-nets nd1` (its core_chop has no nd2, pd1 or pd2). The parser was also run on the run.sp of `signoff sim signoff/tolrailbuffer.toml noise --corner tt --schematic` (continuous-sides.txt), which needed `make netlist` first.

## Not covered

- The chopped variant itself: core_chop, benches/chop_noise.sp and an extracted core_chop did not exist yet, so no figure here is from the design. The numbers in real-case.txt are from the scratch circuit and mean nothing for the buffer.
- Extracted netlists were not parsed; only hand-written decks and xschem's netlists were.
- The estimate assumes ideal square-wave modulation with a 50 % duty cycle. Dead time, the make-before-break overlap of chopfold and the residual ripple are not in it.
- `.lib` sections defined inside the design and `.if` blocks are not evaluated, and parameters are not evaluated at all (none is needed to find the nets).
