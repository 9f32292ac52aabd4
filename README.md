# tolrailbuffer

tolrailbuffer is a rail-to-rail unity-gain buffer that drives the SAR ADC of a wearable sensor hub. It is built on IHP SG13G2 with sg13_lv devices only and runs from 1.14 V to 1.32 V between 0 C and 70 C. Its main figure is the follower's systematic offset, which moves by at most 3 mV as the input goes from 0.1 V to VDD - 0.1 V, so the ADC sees one constant offset wherever the sensor signal sits.

The amplifier is a complementary-input folded cascode with a floating class-AB output stage. A beta-multiplier reference biases two input pairs that fold into one summing stage. The summing stage drives a push-pull output through a Monticelli class-AB pair, and two Miller capacitors with nulling resistors compensate the loop.

```
          +----------------------- bias ------------------------+
          | beta multiplier (rppd), start-up, cascode bias      |
          | vbn vbnc vbp vbpc                                   |
          +--+--------------+---------------+-------------------+
             |              |               |
  in ->  inpairs ------> summing -------> classab -----------> out
  (inp)  NMOS pair  nd1,nd2  PMOS sources,   lt,lb  replica floating  |
  (inn)  PMOS pair  pd1,pd2  cascodes, NMOS  gp,gn  source, class-AB  |
    ^                        wide-swing mirror      pair, push-pull,  |
    |                                               2 x cap_cmim      |
    +----------------------- unity feedback (tolrailbuffer) ----------+
```

## Results

The figures below come from one run of `signoff run signoff/tolrailbuffer.toml` on the schematic netlists (no layout is drawn yet), recorded in runs/2026-12-25-first-cut. Each is the worst value at that corner over the bench's conditions. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Open-loop DC gain, out at VDD/2 | >= 70 dB | 78.6 | 80.6 | 60.2 | missed at ff_hot, pending |
| Follower phase margin, input 0.1 V to VDD - 0.1 V | >= 55 deg | 65.8 | 68.7 | 59.6 | met |
| Follower unity-gain frequency, lowest | >= 3 MHz | 4.65 | 3.66 | 5.51 | met |
| Systematic offset shift, 1.14-1.32 V, 0-70 C | <= 3 mV | 0.70 | 0.28 | 1.58 | met |
| Offset sigma at 0.2 V, 30 mismatch samples | <= 2.5 mV | 1.22 | | | met |
| Offset sigma at VDD - 0.2 V, 30 mismatch samples | <= 2.5 mV | 1.49 | | | met |
| THD, 0.8 Vpp 10 kHz at 1.14 V | <= -56 dB | -73.5 | -69.8 | -66.2 | met |
| Quiescent supply current | <= 250 uA | 174 | | | met |
| Tracking error on a 0.1 V to VDD - 0.1 V triangle | <= 10 mV | 0.42 | 0.48 | 1.42 | met |
| 10 mV step overshoot | <= 20 % | 1.8 | 0.5 | 7.7 | met |
| Start-up time, three cases | <= 20 us | 3.7 | 4.6 | 2.6 | met |
| Model UGF error | <= 15 % | | | | model not built, pending |
| Open-loop DC gain (stretch) | >= 80 dB | 78.6 | 80.6 | 60.2 | missed |
| Slew rate, slower edge (stretch) | >= 5 V/us | 6.3 | 3.9 | 10.0 | missed at ss_cold |
| Input noise at 1 kHz (reported) | | 210 | 210 | 219 | nV/rtHz |

Every figure is from the schematic with estimated wire loads. The DC gain at ff_hot is low because the summing stage's output cascodes leave saturation at 70 C (docs/design-notes.md). signoff/pending lists it with the parts that are not built yet.

## Set-up

You need ngspice 45, xschem, IHP's kit under `$PDK_ROOT/ihp-sg13g2`, the `signoff` command and Python 3 with NumPy and pytest (requirements.txt). Two commands do everything:

| Command | What it does |
|---|---|
| `make` | netlists the four schematics into build/xschem and runs every bench at the typical corner, writing build/results-tt.md |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR |

CI runs `bash .ci/run`, which installs what the checks use and calls `make test`.

## Sign-off

The project needs `signoff`, the group's sign-off command. It runs the benches of signoff/tolrailbuffer.toml at every corner and with mismatch, holds each figure to the specification's limits (signoff/tolrailbuffer.limits.toml, a locked copy that is never edited) and plants the faults listed there. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The current verdict is SIGNOFF OPEN.

## Cells and files

| Cell | Ports | File |
|---|---|---|
| bias | vdd vss vbn vbnc vbp vbpc | xschem/bias.sch |
| inpairs | inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss | xschem/inpairs.sch |
| summing | nd1 nd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd vss | xschem/summing.sch |
| classab | lt lb gp gn out vbn vbp vdd vss | xschem/classab.sch |
| rropamp | inp inn out vdd vss | spice/rropamp.spice |
| tolrailbuffer | in out vdd vss | spice/tolrailbuffer.spice |

The four leaf cells are xschem schematics with each device's size argued beside it. bias.sch is edited directly as a schematic. inpairs, summing and classab are typed out in label style by xschem/draft.py, so you change their sizes there and rerun it (tests/test_draft.py holds the committed schematics to the script). The two levels above are hand-written SPICE.

| Folder | Contents |
|---|---|
| benches/ | one ngspice deck a bench, named as in signoff/tolrailbuffer.toml |
| measure/ | Python that turns written data into figures: loop gain, THD, start-up, step and slew |
| tests/ | pytest cases for measure/, their inputs in tests/cases, planted faults in tests/faults |
| runs/ | recorded runs that the documents cite |
| docs/ | design notes and the review table |
| doc/ | the design review record |

## Benches

Follower benches drive `in` through 1 kohm and load `out` with 20 kohm to VDD/2 in parallel with 10 pF. Supplies follow the corner through `{vdd}`.

| Bench | Prints | How |
|---|---|---|
| openloop | gain_db | rropamp open loop at 0.1 Hz, DC loop closed through 1 GH so out rests at VDD/2 |
| loop | pm_deg, ugf_mhz at every input level; loop gain at both range ends | loop broken by a series source at inn, input on a 50 mV grid from 0.1 V to VDD - 0.1 V, margins by measure.loopgain |
| follower_dc | offset_shift_mv; out - in at 0.1 V, VDD/2 and VDD - 0.1 V | DC sweep in 2 mV steps |
| offset_mc | vos_low_mv, vos_high_mv | offset at 0.2 V and VDD - 0.2 V, one mismatch sample a run |
| thd | thd_db | 0.8 Vpp at 10 kHz on VDD/2, two whole periods on a 100 ns grid after one to settle |
| supply | iq_ua | mean supply current of a transient at rest |
| function | track_err_mv | 100 us ramps from 0.1 V to VDD - 0.1 V and back |
| step | overshoot_pct | 10 mV steps up and down at 0.2 V, VDD/2 and VDD - 0.2 V |
| slew | slew_vus, ab_min_pct, fold node excursions | full-range steps and 100 mV steps in the pair overlap |
| startup | t_start_us for three cases | 1 us and 100 us supply ramps, and a zero-current state held through the operating point and released |
| noise | en_1k_nv | .noise at 1 kHz, including the 1 kohm source's 4 nV/rtHz |

The start-up time is the last moment at which the circuit was not running, counted from 90% of the supply or from the release. Running means that out is within 5 mV of in, that the reference resistor's voltage is within 2% of its value from a separate operating point, and that the start-up branch carries under 1% of the reference current. A run that ends without running prints the whole 60 us window, so it fails.

## Parts not built yet

The Verilog-A model will take gm and the slew current as the sum of two pair contributions, each with its own turn-off logistic in the common mode, because the unity-gain frequency roughly doubles where both pairs conduct. Its bench will print the absolute UGF error at 0.1 V, VDD/2 and VDD - 0.1 V. The drawn core will get a script of its own that measures substrate-tie distance (LU.b, 20 um) and wide-metal spacing, and fails on any violation, with one planted violation of each rule as its test.
