# classab in power-down

With en low, classab releases out and turns off its own branches. Seven devices do this, and every gate among them is driven from enb or enp, the two phases that bias buffers from en. All of them therefore change state at one threshold. gp is pulled to vdd and gn to vss, so both output devices are off. vabp is pulled to vdd and vabn to vss, so the class-AB pair, the replica floating source and both translinear stacks are off too, and no gate is left to float between the gp and gn clamps. Figures below come from run 2026-12-25-classab-clamps. The leakage figures are from the schematic with the bias lines forced to their power-down levels, because bias had no clamps yet.

## Clamps

| Device | Size (W/L, um) | Gate | Conducts while | Action | Reason |
|---|---|---|---|---|---|
| xmclamp_gp | PMOS 1/2 | enp | en low | gp to vdd | output PMOS off; a long PMOS leaks 52 pA into gp with en high at ff_hot |
| xmclamp_gn | NMOS 1/1 | enb | en low | gn to gnfoot | output NMOS off, in series with xmfoot_gn |
| xmfoot_gn | NMOS 1/1 | enb | en low | gnfoot to vss | lower half of the gn clamp |
| xmlift_gn | PMOS 1/1 | enb | en high | gnfoot to vdd | gives xmclamp_gn a Vgs of -gn with en high, so 9 pA reaches gn at ff_hot where one off NMOS would pass 4.5 nA |
| xmclamp_vabp | PMOS 1/2 | enp | en low | vabp to vdd | xmabp and xmrp off, which otherwise conduct from the gp clamp to the gn clamp |
| xmclamp_vabn | NMOS 1/1 | enb | en low | vabn to vss | xmabn, xmrn and the n stack off |
| xmcut_spi | NMOS 3/0.8 | enp | en high | in series between vabp and the p-stack sink xmspi | xmspi alone under the vabp clamp leaked 125 nA at ff_hot; two off NMOS in series leak 18 nA |

No PMOS header was added. The node under vabp sits at 0.15 to 0.47 V in normal operation, where a PMOS with its gate at 0 V does not conduct, so the p-stack path ends at an NMOS in series instead. A header for xmabn would sit in series with its drain inside the class-AB loop. At ss_cold gp is near 0.65 V, and a hand estimate (not simulated) gives a W/L near 100 to pass 13 uA with 10 mV of drop, which would put about 0.5 pF on gp. That path is left at 93 nA, inside the budget.

xmcut_spi drops 4 mV at ss_cold and 14 mV at ff_hot. xmspi keeps 41.7 mV between Vds and Vdsat at ss_cold, against 45.4 mV before (headroom-ss_cold.txt and run 2026-12-25-corners).

## Leakage with en low

Each row is a vdd-to-vss path through the three blocks, given by the current of its off device, in nA. out is held by an outside source at 0.1 V (low) or VDD - 0.1 V (high), with the input at the same level.

| Path | Off device | ff_hot low | ff_hot high | tt low | tt high |
|---|---|---|---|---|---|
| gp clamp, class-AB pair, gn clamp | xmabn (and xmabp) | 92.7 | 92.7 | 4.91 | 4.91 |
| vabp clamp, cut switch, p-stack sink | xmcut_spi with xmspi | 18.4 | 18.4 | 0.86 | 0.86 |
| n-stack source, vabn clamp | xmsni | 1.2 | 1.2 | 0.03 | 0.03 |
| gp clamp, PMOS cascode, NMOS pair, NMOS tail | xmpc2 | 8.0 | 8.0 | 0.23 | 0.23 |
| fold sources, NMOS pair, NMOS tail | xmps1, xmps2 | 11.0 | 11.0 | 0.29 | 0.29 |
| PMOS tail, PMOS pair, sinks | xmtp | 2.4 | 2.4 | 0.06 | 0.06 |
| output PMOS into out | xmop | 13.5 | 11.8 | 0.33 | 0.29 |
| gn clamp lift, foot | xmlift_gn | 0.09 | 0.09 | 0.002 | 0.002 |
| gate and junction currents | | 6.0 | 4.1 | 0.58 | 0.45 |
| Total supply current of inpairs, summing and classab | | 153 | 150 | 7.3 | 7.1 |

The budget for the three blocks is 0.4 uA at ff_hot, with an aim of 40 nA at tt, and both are met. At ss_cold the total is 0.45 nA.

The out leakage is the net current into out from the outside source.

| Corner | out at 0.1 V | out at VDD - 0.1 V |
|---|---|---|
| tt | 1.3 nA | 5.7 nA |
| ss_cold | 0.04 nA | 0.27 nA |
| ff_hot | 32 nA | 126 nA |

The limit of 1 uA holds at every corner. The aim of 0.1 uA is missed at ff_hot with out high, where the output NMOS leaks 105 nA and the NMOS input device on inn draws 33 nA of gate tunnelling current, less 12 nA from the output PMOS. The same gate current flows with en high, since inn is out.

## Normal operation

With en high at ff_hot, xmclamp_gn passes 9 pA into gn and xmclamp_gp 52 pA into gp, against the 1 nA that would move the input by about 10 uV. At tt they pass 1.1 and 1.4 pA. xmclamp_vabn passes 5.5 nA into vabn at ff_hot, which is a diode node carrying 6 uA.

| Figure | Corner | Schematic before | Schematic after | Extracted before | Extracted after |
|---|---|---|---|---|---|
| pm_deg, least | tt | 70.23 | 70.39 | 68.68 | 68.81 |
| ugf_mhz, least | tt | 3.810 | 3.808 | 3.676 | 3.673 |
| overshoot_pct, worst | tt | 1.53 | 1.55 | 2.13 | 2.15 |
| pm_deg, least | ff_hot | 63.55 | 63.78 | 62.15 | 62.34 |
| ugf_mhz, least | ff_hot | 4.712 | 4.715 | 4.626 | 4.630 |
| overshoot_pct, worst | ff_hot | 5.09 | 4.94 | 5.80 | 5.72 |
| openloop gain_db | ff_hot | 77.17 | 77.13 | 77.18 | 77.14 |
| follower_dc offset_shift_mv, worst at 1.14 and 1.32 V, 0 and 70 C | ff_hot | 0.216 | 0.215 | 0.217 | 0.215 |

Extracted means inpairs, summing and classab from their layouts with the joining loads of spice/rropamp.spice, and bias from its schematic.

## Layout

The clamps are drawn with the kit's generators inside the existing classab outline. One NMOS instance of three fingers holds xmclamp_gn, xmfoot_gn and xmclamp_vabn, and one PMOS instance of two fingers holds xmclamp_vabp and xmclamp_gp. Both sit right of the gp and gn risers with xmlift_gn between them, and xmcut_spi sits left of xmspi under the vabp riser. enb and enp rise to the top edge on Metal4, labelled as ports, and core.tcl takes both up to core ports. enp reaches xmcut_spi along a Metal3 line under the middle NMOS row.

| Check | Result |
|---|---|
| Magic DRC in the script | 0 errors in every cell |
| KLayout DRC and LVS, `signoff run signoff/core.toml --only drc,lvs` | both pass |
| `python3 -m measure.layout_rules build/layout/core.gds` | every rule holds |
| Layout fault pair_drain_on_other_line, applied to a copy | lvs of core fails |
| Miller fault, applied to a copy | both capacitors drawn at 15.91 um and matched |
| Areas | classab 6,868.7 um2 and core 17,475 um2, both unchanged |

The enb riser runs between the vbn and vbp risers in the channel, so the joining loads of vbn and vbp rose by 0.33 and 1.41 fF, and enb and enp carry 2.58 and 0.94 fF. spice/rropamp.spice holds the new loads.

## Open

The out leakage at ff_hot with out high (126 nA) is over the 0.1 uA aim. The whole buffer's sleep and wake figures, with the clamps of both cells, are in README.md beside this file.
