# tolrailbuffer

tolrailbuffer is a rail-to-rail unity-gain buffer that drives the SAR ADC of a wearable sensor hub. It is built on IHP SG13G2 with sg13_lv devices only and runs from 1.14 V to 1.32 V between 0 C and 70 C. Its main figure is the follower's systematic offset, which moves by at most 3 mV as the input goes from 0.1 V to VDD - 0.1 V, so the ADC sees one constant offset wherever the sensor signal sits. It is delivered as one hard macro, 332.66 um by 64 um (0.0213 mm2), with its GDS built from the Magic scripts in layout/ and a LEF for placement. The datasheet is doc/datasheet.md.

The amplifier is a complementary-input folded cascode with a floating class-AB output stage. A beta-multiplier reference biases two input pairs that fold into one summing stage. The summing stage drives a push-pull output through a Monticelli class-AB pair, and two Miller capacitors with nulling resistors compensate the loop.

The enable pin en (active high, CMOS levels on the buffer's own VDD) takes the buffer into power-down. bias turns en into enb and enp through two inverters, and every clamp in bias and classab takes its gate from one of them, so all release at one threshold. With en low the reference, the start-up branch, both tails, the fold sources and sinks, the class-AB stacks and both output devices are off, the supply current is under 0.3 uA, and out is released so that another driver can hold the ADC input. With en high the buffer is back within 1 mV of its input within a few microseconds, inside the wake row's 10 us.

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

The chopped variant tolrailbuffer_chop (in out en chop vdd vss) is the same buffer for electrode and bridge inputs between 0.5 and 150 Hz. An input chopper and a fold chopper swap the pairs, the fold sources and the mirror sinks at the chop clock's frequency (20 to 200 kHz, 100 kHz nominal), so their offset and 1/f noise leave the signal band. A transistor phase generator gives the input chopper break-before-make phases and the fold chopper make-before-break phases, centred on the same instant after each edge of chop. Its input noise over 0.5 to 150 Hz falls from 14.4 uV rms to an estimated 0.6 uV rms. The chopped cells are not drawn yet.

```
  chop ---> chopclk <-- enb (from bias)
              |  ia iab ib ibb               |  fa fab fb fbb
              v                              v
  in  --> chopin --ga,gb--> inpairs --nd,pd--> chopfold --nc,pc--> summing --lt,lb,gp,gn--> classab --> out
  inn --> chopin                     ^                            cascodes                              |
   ^                                 +-- summing's fold sources and mirror sinks on nd, pd              |
   |       bias (en) feeds vbn, vbp, vbnc, vbpc, enb and enp as in the continuous buffer                |
   +------------------------------ inn tied to out (tolrailbuffer_chop) --------------------------------+
```

## Results

The figures below come from `make views` (run 2026-12-25-macro-views). The View column says where each comes from: E is the extracted view, in which bias, inpairs, summing and classab run as extracted from the drawn macro and the wires that join them carry the loads read from the macro's own extraction (run 2026-12-25-macro), and M is the Verilog-A model fitted from the block benches. Each figure is the worst at that corner over the bench's conditions. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). Every row but the power-down rows is taken with en tied to vdd. The datasheet (doc/datasheet.md) gives every row in the schematic, extracted and model views, with the curves.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Open-loop DC gain, out at VDD/2 | >= 70 dB | E | 80.7 | 79.9 | 77.1 | met |
| Follower phase margin, input 0.1 V to VDD - 0.1 V | >= 55 deg | E | 64.9 | 67.6 | 60.4 | met |
| Follower unity-gain frequency, lowest | >= 3 MHz | E | 3.61 | 3.59 | 4.54 | met |
| Follower unity-gain frequency at ss, 1.14 V, 70 C | >= 3 MHz | E | | 3.08 | | met |
| Systematic offset shift, 1.14-1.32 V, 0-70 C | <= 3 mV | E | 0.20 | 0.20 | 0.21 | met |
| Offset sigma at 0.2 V, 30 mismatch samples | <= 2.5 mV | E | 1.17 | 1.43 | 1.02 | met |
| Offset sigma at VDD - 0.2 V, 30 mismatch samples | <= 2.5 mV | E | 1.58 | 1.62 | 1.43 | met |
| THD, 0.8 Vpp 10 kHz at 1.14 V, nominal devices (no mismatch) | <= -56 dB | E | -70.6 | -66.4 | -73.6 | met on nominal devices; with mismatch some parts exceed -56 dB at slow, cold corners at 1.14 V (design review P6) |
| Quiescent supply current | <= 250 uA at tt | E | 182 | | | met |
| Tracking error on a 0.1 V to VDD - 0.1 V triangle | <= 10 mV | E | 0.64 | 0.61 | 0.55 | met |
| 10 mV step overshoot | <= 20 % | E | 3.3 | 1.6 | 5.9 | met |
| Start-up time, three cases | <= 20 us | E | 3.2 | 4.2 | 2.0 | met |
| Model UGF error against the transistors | <= 15 % | M against E | 1.8 | 1.7 | 2.6 | met |
| Supply current with en low | <= 1 uA | E | 0.021 | 0.0018 | 0.29 | met |
| Current into the released out pin with en low | <= 1000 nA | E | 7.8 | 0.37 | 151 | met |
| Wake time, eight cases (leaf view: the whole macro's own extraction wakes more slowly, past 3.3 us at ss_cold, design review P6) | <= 10 us | E | 1.68 | 3.25 | 1.12 | met |
| Drawn macro's offset shift, 0.1 V to VDD - 0.1 V (plan) | <= 1 mV | E, macro alone | 0.15 | | | met |
| Macro area (plan) | <= 22,000 um2 | layout | 21,290 | | | met |
| Open-loop DC gain (stretch) | >= 80 dB | E | 80.7 | 79.9 | 77.1 | missed at ss_cold and ff_hot |
| Slew rate, slower edge (stretch) | >= 5 V/us | E | 5.56 | 3.36 | 9.33 | missed at ss_cold |
| Quiescent supply current at every corner (stretch) | <= 250 uA | E | 182 | 125 | 275 | missed at ff_hot |
| Input noise at 1 kHz (reported) | | E | 193 | 193 | 198 | nV/rtHz |

The chopped variant's rows come from the CI run of the chopped variant (run 2026-12-25-ci-chop). C is the chopped view: bias, inpairs, summing and classab extracted from the drawn macro, chopin, chopfold and chopclk from their schematics with estimated wire loads. Chop runs at 100 kHz. Each figure is the worst over 0.2 V, VDD/2 and VDD - 0.2 V.

| Row (chopped variant) | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Chopper's own error (chopped mean minus the held phases' mean) | <= 20 uV | C | 10.5 | 12.7 | 11.6 | met |
| Chopped mean at 0.2 V, sigma of 30 samples | <= 30 uV | C | 61.4 | | | missed |
| Chopped mean at VDD - 0.2 V, sigma of 30 samples | <= 30 uV | C | 70.4 | | | missed |
| Change of the chopped mean, 0.2 V to VDD - 0.2 V, sigma of 30 samples | <= 20 uV | C | 26.1 | | | missed |
| Settling after each chop edge to 73 uV, 1 kohm source | <= 1 us | C | 0.095 | 0.122 | 0.086 | met |
| The same from 1 Mohm | <= 2.5 us | C | 2.26 | 2.13 | 2.44 | met |
| Fold-net swing at each edge | <= 100 mV | C | 19.5 | 18.5 | 23.8 | met |
| Mean input current, chop running | <= 5 nA | C | 1.01 | 0.50 | 3.38 | met |
| Input noise, 0.5 to 150 Hz, continuous-time estimate | <= 1 uV rms | C | 0.58 | 0.62 | 0.59 | met |
| The same sampled at 200 kS/s without a filter (reported) | | C | 7.6 | 6.9 | 8.8 | uV rms |
| Phase margin, chop held in each phase | >= 55 deg | C | 62.8 | 64.9 | 58.1 | met |
| Unity-gain frequency, lowest, both phases | >= 3 MHz | C | 3.58 | 3.58 | 4.51 | met |
| Supply current, chop running | <= 250 uA at tt | C | 181.9 | | | met |
| Supply current with en low, chop running | <= 1 uA | C | 0.026 | 0.0024 | 0.356 | met |

At 100 mismatch samples the offset sigma is 1.45 and 1.89 mV at tt and 1.29 and 1.79 mV on the schematic (run 2026-12-25-sigma, taken before bias was drawn, with bias from its schematic). The 30-sample figures in the table move by about 13% from one set of draws to the next.

The whole buffer passes the kit's DRC and LVS on every cell and on the two top cells, its LEF passes signoff's checks, its area is within the plan's budget, and the kit's antenna deck finds no violation on it (run 2026-12-25-macro). On the drawn macro alone the offset shift is 0.15 mV at tt against the plan's 1 mV. Every planted fault is caught at every corner (run 2026-12-25-ci-chop): the two chopper faults fail the fold-net swing and the chopper's residual rows, both Miller faults (both capacitors at half their value) fail the phase margin and overshoot rows and move the model's fitted dominant pole and UGF, the three start-up faults and the two power-down faults reach the extracted bias through layout/bias.tcl, and the layout fault fails LVS. The continuous buffer's figures in the first table come from before summing's cascode sources were split; on the split summing the CI run reads the phase margin within 0.1 deg and the UGF within 0.01 MHz of them (60.3 deg and 3.59 MHz worst) and every other row within 2%. What is not met stands at the end of this file, in signoff/pending and in doc/design_review.rst.

For a SAR converter the buffer brings a 2 pF sampling capacitor from the opposite range end to within 73 uV (1/4 LSB at 12 bits) in 274 ns at tt and 226 ns at ss_cold, and 10 mV steps settle to 0.01% within 318 ns. Its output noise over its whole bandwidth is 190 uV rms at VDD/2 at tt, about twice the quantisation noise of a 12-bit converter at 1.2 V, so a 12-bit converter needs a filter or averaging. The datasheet's section on driving a SAR ADC has every figure (run 2026-12-25-adc-driver).

## Set-up

You need ngspice 45, xschem, Magic, OpenVAF, IHP's kit under `$PDK_ROOT/ihp-sg13g2`, the `signoff` command and Python 3 with NumPy, SciPy, matplotlib, pytest and the klayout module (requirements.txt). Two commands do everything:

| Command | What it does |
|---|---|
| `make` | netlists the seven schematics into build/xschem (and the levels above, without their wire loads, into build/spice), draws the whole buffer into build/layout (every cell's GDS and tolrailbuffer's LEF), compiles the Verilog-A model into build/model and runs every bench at the typical corner, writing build/results-tt.md |
| `make test` | runs the measurement tests, draws the whole buffer, measures its substrate-tie distance and wide-metal spacing, runs the kit's KLayout antenna deck on it (measure/antenna.py, one thread), then runs `signoff run` on each configuration in signoff/, prints signoff/pending, and fails on any antenna violation, on SIGNOFF FAIL or on ERROR |

Records too long for CI are make targets that write to runs/: `make headroom` (Vds - Vdsat of every stacked device, --schematic), `make crossings`, `make nqs` (the loop with non-quasi-static pairs), `make mismatch` (offset sigma with one block's mismatch at a time), `make sigma` (offset sigma at 100 mismatch samples on the schematic and on the extracted blocks), `make power-down` (the sleep and wake benches at the three corners, each case's figures kept), `make views` (every row's bench at the three corners on the schematic, the extracted blocks and the model), `make model-records` (the model's follower error on a 0.1 mV grid, a 64-period 1 kHz spectrum, and its 10 kHz THD beside the transistors'), `make plots` (the datasheet's curves, doc/plots.py), `make adc-driver` (track time, settling, supply rejection, output noise and larger loads at the three corners, with the curves of doc/adc_plots.py), `make -j 3 chop-records` (the chopped variant's measurement floor, chop at 20 and 200 kHz, the clock started and stopped, the crossings on its benches and its headroom against the continuous buffer's) and `make picture` (doc/tolrailbuffer.png and doc/core.png from the built GDS). Their configurations outside signoff/ are in records/.

CI runs `bash .ci/run`, which installs what the checks use and calls `make test`.

## Sign-off

The project needs `signoff`, the group's sign-off command. signoff/tolrailbuffer.toml runs the benches at every corner and with mismatch on the four leaf cells extracted from their layouts, holds each figure to the specification's limits (signoff/tolrailbuffer.limits.toml, a locked copy that is never edited) and to the project's own power-down rows (iq_pd, out_leak and wake, every corner), runs the model bench and plants the start-up faults, the half-Miller fault (once aimed at pm, once at stability) and the two power-down faults (startup_not_held_off aimed at iq_pd, nb1_clamp_on_enp aimed at wake). It also holds the chopped variant's rows, at every corner unless a row names tt, and its two faults: chopfold_on_input_phases gives the fold chopper the input chopper's break-before-make phases (aimed at chop_fold_dip), and input_phase_pair_crossed wires the input chopper's phase-B switches straight, so the loop inverts in phase B (aimed at chop_residual). The faults in bias patch layout/bias.tcl and xschem/bias.sch alike and rebuild both. signoff/macro.toml checks the whole macro: DRC and LVS of every cell and of both top cells, tolrailbuffer's LEF, the area goal, one row on the drawn macro alone (the follower's offset shift against the plan's 1 mV) and the layout fault. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The current verdicts are SIGNOFF PASS for signoff/macro.toml and SIGNOFF OPEN for signoff/tolrailbuffer.toml, whose three failing rows (the chopped variant's mismatch rows) stand in signoff/pending with the open items that are no rows: the chopped cells' layout, the model's chop input and one crossing (run 2026-12-25-ci-chop). CI takes about 23 minutes on 8 cores.

signoff does not check antennas, so `make test` runs the kit's KLayout antenna deck on the whole buffer's GDS itself (measure/antenna.py, one thread). It fails on any violation, on a report it cannot read and on a missing one.

## Cells and files

| Cell | Ports | File |
|---|---|---|
| bias | vdd vss en vbn vbnc vbp vbpc enb enp | xschem/bias.sch, layout/bias.tcl |
| inpairs | inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss | xschem/inpairs.sch, layout/inpairs.tcl |
| summing | nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 vbp vbpc vbnc lt lb gp gn vdd vss | xschem/summing.sch, layout/summing.tcl |
| classab | lt lb gp gn out vbn vbp enb enp vdd vss | xschem/classab.sch, layout/classab.tcl |
| core | inp inn out vbn vbnc vbp vbpc enb enp vdd vss | spice/core.spice, layout/core.tcl |
| rropamp | inp inn out en vdd vss | spice/rropamp.spice, layout/top.tcl |
| tolrailbuffer | in out en vdd vss | spice/tolrailbuffer.spice, layout/top.tcl |
| chopin | inp inn ga gb ia iab ib ibb vdd vss | xschem/chopin.sch |
| chopfold | nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 fa fab fb fbb vdd vss | xschem/chopfold.sch |
| chopclk | chop enb ia iab ib ibb fa fab fb fbb vdd vss | xschem/chopclk.sch |
| core_chop | inp inn out vbn vbnc vbp vbpc enb enp ia iab ib ibb fa fab fb fbb vdd vss | spice/core_chop.spice |
| rropamp_chop | inp inn out en chop vdd vss | spice/rropamp_chop.spice |
| tolrailbuffer_chop | in out en chop vdd vss | spice/tolrailbuffer_chop.spice |

summing keeps its cascodes' sources (nc1, nc2, pc1, pc2) on ports of their own. core straps them to the fold nodes (nd1, nd2, pd1, pd2), in spice/core.spice by net name and in the drawn core on the fold nodes' channel rows, so the continuous buffer is one circuit. core_chop puts chopfold between them. The chopped variant's three leaves are not drawn yet and carry estimated wire loads (cap_cpara), as do the joining wires in spice/core_chop.spice and spice/rropamp_chop.spice.

The four leaf cells are xschem schematics with each device's size argued beside it, edited directly. inpairs, summing and classab were first typed out in label style by a drafting script, which is retired. The levels above the leaf cells are hand-written SPICE, and spice/rropamp.spice and spice/tolrailbuffer.spice carry the joining wires' loads, read from the macro's extraction, for simulation only. `make netlist` copies the three levels into build/spice without those loads, and LVS compares the layout with the copies.

Every cell is drawn by a Magic Tcl proc in layout/ that places the kit's device generators and wires them by coordinates, and layout/build.tcl draws them all in one Magic run, fails on any Magic DRC error or Tcl error, and writes each cell's GDS and tolrailbuffer's LEF. layout/core.tcl places inpairs, summing and classab side by side with abutting rails and joins their ports in a Metal5 channel above them. layout/top.tcl places bias (57.62 um by 64 um) 2 um left of the core, bridges the rails on Metal2, extends the core's vbn and vbp channel rows over bias and runs vbnc, vbpc, enb and enp on four Metal5 tracks above the channel. tolrailbuffer straps inn to out on a fifth track. Every internal net of bias that a bench reads (nr, su, nb1, pb, m2d and the replica nodes) carries a label, so the extraction keeps its name.

![The whole buffer: bias, inpairs, summing and classab](doc/tolrailbuffer.png)

doc/tolrailbuffer.png and doc/core.png are generated by `make picture` (layout/render.py) from the built GDS. The macro measures 332.66 um by 64 um, 21,290 um2 as signoff reports it. Its pins, from build/layout/tolrailbuffer.lef, with the origin at the lower left corner:

| Pin | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|
| in | Metal4 | 69.85 to 70.35 | 39.04 to 64.00 | top |
| out | Metal4 | 280.02 to 280.52 | 63.70 to 64.00 | top |
| en | Metal4 | 22.97 to 23.47 | 33.70 to 64.00 | top |
| vdd | Metal2 | 57.62 to 59.62 | 49.01 to 64.00 | top |
| vss | Metal2 | 55.60 to 60.62 | 0.00 to 2.00 | bottom |

Every other piece of metal lies under the LEF's obstructions. Metal1 to Metal5 are obstructed over nearly the whole macro and TopMetal1 only over the Miller capacitors at the right end (x 281.7 to 330.9 um), so TopMetal2 is free to route over the macro.

| Folder | Contents |
|---|---|
| benches/ | one ngspice deck a bench, named as in the configurations |
| layout/ | the Magic Tcl of every cell (build.tcl draws them all), the EXTBlock fix for rppd and the picture script |
| measure/ | Python that turns written data into figures: loop gain, THD, start-up, wake, step, slew, settling, track time, supply rejection, output noise, layout rules, the antenna check, wiring capacitance, the chopped follower's whole-period figures, the chopped noise estimate, the headroom comparison and the datasheet's curves |
| model/ | the Verilog-A model (tolrailbuffer.va), its fit from the block benches (fit.py), the model bench (bench.py) and the runner that puts any bench deck on the fitted model (view.py) |
| records/ | configurations and netlist scripts for the records outside CI |
| tests/ | pytest cases for measure/, their inputs in tests/cases, planted faults in tests/faults |
| runs/ | recorded runs that the documents cite |
| doc/ | the datasheet (datasheet.md), the design review record (design_review.rst), the design notes (design_notes.md), the plot scripts (plots.py, adc_plots.py) and the PNGs they and layout/render.py generate |

## Benches

Follower benches drive `in` through 1 kohm and load `out` with 20 kohm to VDD/2 in parallel with 10 pF. Supplies follow the corner through `{vdd}`.

| Bench | Prints | How |
|---|---|---|
| openloop | gain_db | rropamp open loop at 0.1 Hz, DC loop closed through 1 GH so out rests at VDD/2 |
| loop | pm_deg, ugf_mhz at every input level; loop gain at both range ends | loop broken by a series source at inn, input on a 50 mV grid from 0.1 V to VDD - 0.1 V, margins by measure.loopgain |
| follower_dc | offset_shift_mv; out - in at 0.1 V, VDD/2 and VDD - 0.1 V | DC sweep in 2 mV steps; in signoff/macro.toml on the drawn macro alone |
| offset_mc | vos_low_mv, vos_high_mv | offset at 0.2 V and VDD - 0.2 V, one mismatch sample a run |
| thd | thd_db | 0.8 Vpp at 10 kHz on VDD/2, two whole periods on a 100 ns grid after one to settle |
| supply | iq_ua | mean supply current of a transient at rest |
| function | track_err_mv | 100 us ramps from 0.1 V to VDD - 0.1 V and back |
| step | overshoot_pct | 10 mV steps up and down at 0.2 V, VDD/2 and VDD - 0.2 V |
| slew | slew_vus, fold node excursions | full-range steps and 100 mV steps in the pair overlap, nets only |
| class_ab | ab_min_pct | the slew bench's steps, least class-AB branch current as % of rest; device probes, so --schematic outside CI |
| startup | t_start_us and startup_branch_na for three cases | 1 us and 100 us supply ramps, and a zero-current state held through the operating point and released; nets only (out, in, nr, su), with kit copies of M2 and M3 held at the voltages of nb1, nr, m2d and pb for the start-up branch's current |
| sleep | iq_pd_ua, out_leak_na | en low after a 1 us supply ramp, in and out each held at 0.1 V and VDD - 0.1 V; 0 V sources in the buffer's vdd and out pins carry the figures, the load and the source holding out sit beyond them |
| wake | wake_us for eight cases | en rising after a 100 us and a 200 ns sleep, along a 10 us ramp, and after a supply ramp with en low, in at 0.3 V and VDD - 0.3 V; nets only (out, in, nr, su) |
| noise | en_1k_nv | .noise at 1 kHz, including the 1 kohm source's 4 nV/rtHz |
| headroom | Vds - Vdsat of every stacked device, output currents | at rest and at both range ends; device probes, so --schematic outside CI |
| block_bias | iref_ua, vnr_mv, su_mv, vbn_v, vbnc_v, vbp_v, vbpc_v, iq_bias_ua | bias alone after a 1 us supply ramp; nets only, the reference current from a kit copy of M2 held at its nets' voltages |
| block_inpairs | gm_n, gm_p (uS) and both tail currents (uA) at 0.1 V, VDD/2, VDD - 0.1 V | the four cells with 0 V sources in the fold ports, DC loop through 1 GH, 50 mV common-mode grid, curves in block_inpairs.txt |
| block_summing | rout_gp, rout_gn (Mohm), the pairs' current imbalance (nA) | test sources between summing and classab, same loop and grid |
| block_classab | rest_current_ua, rout_kohm, swing into the load; gm of the output devices, gate-node capacitance, output resistance and the first stage's short-circuit transconductance against level | 0 V sources in classab's vdd, out, gp and gn ports; AC runs with gp, gn and the input driven in turn at every level of the same grid, curves in block_classab.txt and block_classab_first.txt |
| model | ugf_err_pct, each level's model and transistor UGF, p1_hz | command bench (model/bench.py): runs the three block benches, fits the model, then the loop bench's set-up at 0.1 V, VDD/2 and VDD - 0.1 V on the model and on the transistors |
| track | track_low_ns, track_high_ns, track_ns; the switch's ron at 0.1 V, VDD/2 and VDD - 0.1 V | a 2 pF cap_cmim reset to the opposite range end and switched onto out by a transmission gate; time until out and the capacitor stay within 73 uV |
| settle | t_small_0p1_ns, t_small_0p01_ns, t_full_0p1_ns, t_full_0p01_ns | 10 mV steps at 0.2 V, VDD/2 and VDD - 0.2 V and full-range steps both ways, to 0.1% and 0.01% of the step, on a 1 uV floor |
| psrr | psrr_vdd_1k_db, psrr_vdd_100k_db, psrr_vss_1k_db, psrr_vss_100k_db | AC on vdd and then on vss at 0.1 V, VDD/2 and VDD - 0.1 V, least of the three |
| noise_out | out_noise_uv at each level, out_noise_max_uv | .noise at the output from 1 Hz to 1 GHz at 0.2 V, VDD/2 and VDD - 0.2 V, integrated by measure.outnoise |
| step_load | overshoot_pct | the step bench with the load capacitance cl, run with --at cl=10p,20p,30p |
| chop | residual_uv, settle_us, fold_dip_mv, iin_na at 0.2 V, VDD/2 and VDD - 0.2 V | chopped follower: out - in from operating points with chop held low and high, then two whole chop periods at 100 kHz from the held phase A, reltol 1e-5; measure.chop reads out, in, the fold nets nd1, nd2, pd1 and pd2 and the source current by name |
| chop_1meg | settle_us at each level | the chop bench's transient from a 1 Mohm source, one period to settle and two measured |
| chop_mc | mean_low_uv, mean_high_uv, change_uv | chopped mean over one whole period at 0.2 V and VDD - 0.2 V, one mismatch sample a run |
| chop_noise | noise_uv, continuous_uv, sampled_uv, and the harmonics summed | .noise with chop held in phase A, each element's share; measure.chopnoise modulates the devices between the choppers (decided from the nets they touch in the run's netlist) to the odd harmonics of 100 kHz and back |
| chop_loop | pm_deg, ugf_mhz at every input level, in each phase | the loop bench on rropamp_chop with chop held low, then high |
| chop_supply | iq_ua | mean supply current over two chop periods with chop running |
| chop_sleep | iq_pd_ua | the sleep bench's four cases with chop running |
| chop_headroom | Vds - Vdsat of every stacked device in each phase, the fold switches' drops | --schematic outside CI; measure.headroom compares it with the headroom bench |

The start-up time is the last moment at which the circuit was not running, counted from 90% of the supply or from the release. Running means that out is within 5 mV of in, that the reference resistor's voltage is within 2% of its value from a separate operating point, that su is under 50 mV, and that the start-up branch carries under 1% of the reference current. Since bias is extracted, the branch's current is read from nets: the bench holds kit copies of M2 and M3 at the voltages of nb1, nr, m2d and pb, and whatever pb carries beyond M2's current is the start-up branch's. A run that ends without running prints the whole 60 us window, so it fails. The wake time is counted the same way from en crossing VDD/2, with out within 1 mV of in, the reference resistor within 2% of its value in an operating point with en high, and su under 50 mV, where the start-up device carries under 1% of the reference current at ff_hot.

## What is not met

The slew rate (a stretch row) is 3.36 V/us at ss_cold against 5 V/us, because the top of the rising edge runs on the NMOS tail alone, and the three attempts in run 2026-12-25-slew show that the phase margin pays for any more. The quiescent current at ff_hot (275 uA, the project's own stretch row) and the open-loop gain stretch row at ss_cold and ff_hot are missed too. The design review record lists the plan's aims that are not met: the 66 dB range-end loop gain (48 dB at ff_hot), the rest current's tracking over the corners and the 2 UT headroom for the NMOS cascodes at ff 70 C. The out pin's leakage with en low is 151 nA at ff_hot against the plan's aim of 0.1 uA (the limit is 1 uA), because the output NMOS keeps its 0.8 um length for gain and leaks about 105 nA there.

A 10 mV step at 0.2 V still takes 318 ns to settle to 0.01% at tt, because the NMOS tail runs in triode there and its step reaches vbp through vbn, which recovers in about 115 ns. It was left because the step at VDD - 0.2 V, set by the single pair's bandwidth, takes 315 ns (design review U3, run 2026-12-25-settling). The full-range rise at tt takes 538 ns to 0.01%, 111 ns longer than with the earlier 9.4 kohm nulling resistors, because its own slow tail now just crosses the band. The chopped variant misses its three mismatch rows: the chopped mean's sigma is 61.4 and 70.4 uV at 0.2 V and VDD - 0.2 V against 30 uV, and the change between them 26.1 uV against 20 uV (30 samples, tt). Chopping takes the random offset down by a factor of about 25, and the rest comes from the summing cascodes and the class-AB floating stacks, which lie outside the choppers. Four times the area on those devices meets the rows on the schematic, but the cells are shared with the continuous buffer and drawn, and the cascodes alone would take the macro far past its area budget (three attempts in run 2026-12-25-chop-mismatch). With a 1 Mohm source the settling after each edge takes 2.44 us at ff_hot against 2.5 us, the least margin of any row. At slow devices with best-case passives, 1.14 V and 0 C (a crossing outside CI) the chopped loop's phase margin is 52.6 deg against 55 deg, 4 deg under the continuous buffer's 56.6 deg (run 2026-12-25-chop-records). At 200 kHz the chopper's own error reaches 21.6 uV, over the 20 uV that its row holds at 100 kHz. signoff/pending lists these with the chopped cells' layout and the model's chop input, which are not built yet.

The specification has no logic, so there is no OpenROAD flow, no logic bench and no logic fault.
