# Power-down of bias

With en low, bias turns its reference, its start-up branch and its four cascode-bias stacks off and holds every output at the rail that turns its loads off: vbn and vbnc at vss, vbp and vbpc at vdd. en goes through two inverters (MI1 makes enb, MI2 makes enp), and every clamp and header in bias takes its gate from enb or enp, never from en, so all of them let go at MI1's threshold even on a slow en edge. Every figure below is from the bias schematic (xschem/bias.sch), simulated with the decks in runs/2026-12-25-power-down/bias at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, wcs) and ff_hot (ff, 1.32 V, 70 C, bcs). The printed values are in bias/figures.txt, bias/signoff-before.txt and bias/signoff-after.txt.

## Clamps and headers

| Device | Size (W/L) | Between | Gate | Why |
|---|---|---|---|---|
| MC1 | 1u/1u PMOS | pb and vdd | enp | turns M3, M4 and M5 off, so the reference and vbn's source are off |
| MC2 | 0.3u/1u NMOS | nb1 and vss | enb | turns M1, M2 and MS3 off |
| MC3 | 0.3u/1u NMOS | su and vss | enb | keeps MS1 off, so the start-up branch never pulls pb against MC1 |
| MC4 | 0.3u/1u NMOS | vbn and vss | enb | tails and the stack sinks off |
| MC5 | 0.3u/1u NMOS | vbnc and vss | enb | NMOS cascodes off |
| MC6 | 1u/1u PMOS | vbp and vdd | enp | fold sources off |
| MC7 | 1u/1u PMOS | vbpc and vdd | enp | PMOS cascodes off |
| MH1 | 16u/0.5u PMOS, bulk on pb | pb and M2's drain (m2d) | enb | ends the M2 path at an off PMOS |
| MH2 | 0.5u/1u PMOS | vdd and MS4's source (sh) | enb | cuts the start-up pull-up, which nb1 at vss would otherwise turn on into MC3 |

Each clamp pulls its node to the rail that turns its loads off, so the NMOS clamps are on while enb is high and the PMOS clamps are on while enp is low. Both headers are PMOS gated by enb, which is high in power-down and at vss in normal operation. Every gate in bias then sits on a clamped node (pb, nb1, su, vbn, vbnc, vbp or vbpc). The nodes left between clamps (m2d, sh, ms, nr, prep and the nrep chain) drive no gate except MS4's own diode.

## Leakage by path

The leakage deck (bias/leakage.sp) holds en at 0 V and reads each path at its off device from the power-down operating point. It also averages the supply current over a 5 us transient at rest. Bias runs alone, because its lines drive only gates, and at these levels those gates draw nothing. The figures are in nA.

| Path, vdd to vss | Off device | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| MC1, MH1, M2, R1 | MH1 (PMOS) | 0.05 | 0.002 | 2.00 |
| M4 into nb1 (MC2, M1) | M4 (PMOS) | 0.02 | 0.001 | 0.61 |
| MC1, MS1 | MS1 (NMOS only) | 0.13 | 0.004 | 4.20 |
| MH2, MS4, MS2 into su (MC3) | MH2 (PMOS) | 0.001 | 0.000 | 0.06 |
| M5 into vbn (MC4, M6) | M5 (PMOS) | 0.02 | 0.001 | 0.61 |
| MC6, M7 | M7 (NMOS only) | 2.87 | 0.17 | 50.2 |
| M11 into vbnc (MC5, vbnc stack) | M11 (PMOS) | 0.02 | 0.001 | 0.62 |
| MC7, M9 (the source chain and M10 join it, off) | M9 (NMOS only) | 2.87 | 0.17 | 50.2 |
| MI1P, MI1N | MI1N (NMOS only) | 0.13 | 0.004 | 4.20 |
| MI2P, MI2N | MI2P (PMOS) | 0.006 | 0.000 | 0.23 |
| MI1P into the on NMOS gates on enb (MC2 to MC5, MI2N) | gate oxide | 1.23 | 0.28 | 9.79 |
| Sum of the paths | | 7.34 | 0.63 | 122.7 |
| Supply current of bias alone | | 7.77 | 0.66 | 125.3 |

The budget for bias is 0.3 uA at ff_hot, with an aim of 30 nA at tt. The bias cell draws 125 nA and 7.8 nA. The gap between the sum and the supply current is junction leakage and the gate current of devices not listed. Two paths that end at an NMOS are left without a header: the vbp and vbpc diodes' sinks M7 and M9 (50 nA each at ff_hot). A header on each would take about 100 nA off at ff_hot, but it would put a series device into the vbp and vbpc branches, and the budget does not need it. Classab's NMOS clamps on enb draw their gate current through MI1P as well, about 5 nA per um2 of gate at ff_hot, so it shows in the buffer's supply current.

## With en high

block_bias with en tied to vdd (`signoff sim signoff/tolrailbuffer.toml block_bias --corner C --schematic`), before (commit cbc7c44) and after. The values come from each run's log.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | Largest change |
|---|---|---|---|---|---|---|---|
| iref_ua | 2.36623 | 2.36537 | 1.83909 | 1.83796 | 3.22846 | 3.22603 | -0.075% (ff_hot) |
| vbn_v | 0.247472 | 0.247455 | 0.293822 | 0.293798 | 0.198177 | 0.198135 | -0.021% (ff_hot) |
| vbnc_v | 0.486731 | 0.486684 | 0.486964 | 0.486902 | 0.513707 | 0.513485 | -0.043% (ff_hot) |
| vbp_v | 0.777508 | 0.777528 | 0.675300 | 0.675329 | 0.944890 | 0.944941 | +0.005% (ff_hot) |
| vbpc_v | 0.613487 | 0.613528 | 0.536613 | 0.536671 | 0.741881 | 0.741988 | +0.014% (ff_hot) |
| iq_bias_ua | 16.3443 | 16.3394 | 12.3410 | 12.3340 | 22.8849 | 22.8776 | -0.057% (ss_cold) |

At tt and ss_cold the iref change comes mostly from MH1's 1.9 to 2.3 mV drop, which lowers M2's Vds. At ff_hot most of it is MC2's off current out of nb1, 0.06% of the reference. The startup bench (`signoff sim ... startup --corner C --schematic`) still passes at every corner. Its worst start is 3.27, 4.22 and 2.08 us at tt, ss_cold and ff_hot, against 3.31, 4.22 and 2.11 us before. The start-up branch at the end carries 0.112, 0.003 and 3.85 nA, as before. From bias/enabled.sp, the pull-up (MH2, MS4, MS2) carries 0.117%, 0.008% and 0.441% of the reference. Both planted faults still fail the startup row at every corner, with all three cases missed (bias/signoff-after.txt). The patches were refreshed so that they apply without offset.

## Enable inverters

Both inverters use a PMOS of 3u/1u over an NMOS of 0.5u/1u. MI1 switches at 0.586, 0.552 and 0.664 V at tt, ss_cold and ff_hot, against VDD/2 of 0.600, 0.570 and 0.660 V (bias/inverters.sp). Each phase was loaded with 0.4 pF for classab's clamp gates. Under that load, enb moves 6 to 8 ns after en crosses VDD/2 and enp 12 to 16 ns after it.

## Wake

The buffer's wake bench (benches/wake.sp, `make power-down`) takes the whole buffer from power-down to running in four ways and reads nets only: out against in, the reference resistor's top node nr and su. Its figures, on the extracted core with this bias schematic, are in README.md beside this file. The reference starts in every case. During the supply ramp with en low nr stays at its power-down level, because MC2 holds nb1 and MC1 holds pb. When enb falls it couples through MH1's gate into pb and pulls pb down, which starts the reference at tt and ff_hot before the start-up branch acts. At ss_cold the kick is smaller, and su rises on the pull-up once MC3 lets go and finishes the start. The startup bench's forced zero-current state shows that the start-up branch starts the reference without this kick. These observations come from waveforms of pb, nb1 and su in sizing runs that were not kept.

The wake bench counts su under 50 mV as the start-up branch off. MS1 carries 1% of the reference at su = 80 mV at ff_hot, 170 mV at tt and 249 mV at ss_cold (bias/su_threshold.sp, MS1's drain at pb's operating point), so ff_hot sets the threshold. At 50 mV MS1 carries 0.45% of the reference at ff_hot, which leaves half the 1% for mismatch and extraction. With en high su rests at 0.4, 0.04 and 1.4 mV.

To repeat a run of a deck here from the project's root after `make netlist`:

```
runs/2026-12-25-power-down/bias/run.sh runs/2026-12-25-power-down/bias/leakage.sp ff_hot
```

run.sh adds the kit's corner libraries to the deck and writes its results to build/power-down/DECK-CORNER.

## Not run

Only the schematic was simulated, because bias is not drawn. No mismatch, no supply or temperature crossings and no sf or fs corner were run on the new devices, so the inverter threshold was checked at tt, ss_cold and ff_hot only.
