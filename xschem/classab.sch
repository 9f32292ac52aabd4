v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {classab: floating class-AB control, push-pull output and Miller compensation} -300 -160 0 0 0.6 0.6 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=lt}
C {iopin.sym} -300 60 0 0 {name=p2 lab=lb}
C {iopin.sym} -300 90 0 0 {name=p3 lab=gp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=gn}
C {iopin.sym} -300 150 0 0 {name=p5 lab=out}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vss}
C {iopin.sym} -300 300 0 0 {name=p10 lab=enb}
C {iopin.sym} -300 330 0 0 {name=p11 lab=enp}
T {p translinear stack} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=msp1 w=5u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=sp1}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=sp1}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {one finger of xmop (1/14): 6.1 uA; same 5u finger and L as xmop} 110 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=msp2 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=vabp}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=vabp}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=sp1}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=sp1}
T {replica of xmabp at its density (1.5 uA a finger); bulk on source as xmabp} 110 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=mspi w=20u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=spd}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=vss}
T {5 bias units (4u/2u) = 6.1 uA, gm/Id 21;
Vds 0.28 V against Vdsat 0.12 V (1.9 UT over it at ss 1.14 V 0 C)} 110 335 0 0 0.2 0.2 {}
T {n translinear stack} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=msni w=32u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=vabn}
C {lab_pin.sym} -20 580 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l16 lab=vdd}
T {4 bias units (8u/2u) = 6.3 uA, gm/Id 16; L 2u: gm/gds 230} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=msn2 w=10u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=vabn}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=vabn}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=sn1}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=vss}
T {replica of xmabn: 1.3 uA a finger against its 1.45 uA} 110 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=msn1 w=1u l=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=sn1}
C {lab_pin.sym} -20 860 0 0 {name=l22 lab=sn1}
C {lab_pin.sym} 20 890 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l24 lab=vss}
T {one finger of xmon (1/14): 6.3 uA; same 1u finger and L as xmon} 110 835 0 0 0.2 0.2 {}
T {replica floating source} 1100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mrp w=28u l=2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l25 lab=lb}
C {lab_pin.sym} 1080 80 0 0 {name=l26 lab=vabp}
C {lab_pin.sym} 1120 50 0 1 {name=l27 lab=lt}
C {lab_pin.sym} 1120 80 0 1 {name=l28 lab=lt}
T {copy of xmabp: 8 uA, gm/Id 14; gives lt-lb the drop of gp-gn,
so the summing mirror input and output see equal Vds} 1210 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=mrn w=18u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l29 lab=lt}
C {lab_pin.sym} 1080 220 0 0 {name=l30 lab=vabn}
C {lab_pin.sym} 1120 250 0 1 {name=l31 lab=lb}
C {lab_pin.sym} 1120 220 0 1 {name=l32 lab=vss}
T {copy of xmabn: 15 uA, gm/Id 15} 1210 195 0 0 0.2 0.2 {}
T {class-AB pair} 1100 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 440 0 0 {name=mabp w=28u l=2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 1080 440 0 0 {name=l34 lab=vabp}
C {lab_pin.sym} 1120 410 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 1120 440 0 1 {name=l36 lab=gp}
T {10.6 uA, gm/Id 13; 7 x 4u fingers as xmrp, xmsp2; L 2u: long-channel low Vth (R2);
bulk on source: no body effect in the loop, 70 mV more stack headroom} 1210 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=mabn w=18u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 1080 580 0 0 {name=l38 lab=vabn}
C {lab_pin.sym} 1120 610 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 1120 580 0 1 {name=l40 lab=vss}
T {13.1 uA, gm/Id 16; 9 x 2u fingers as xmrn, xmsn2; L 2u: low Vth;
the split with xmabp keeps either output at 25 to 50% of rest at the rails} 1210 555 0 0 0.2 0.2 {}
T {output stage} 2200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=mop w=70u l=0.35u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l41 lab=out}
C {lab_pin.sym} 2180 80 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 2220 50 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 80 0 1 {name=l44 lab=vdd}
T {86 uA rest, gm/Id 15 (1.3 mS); 14 x 5u fingers;
L 0.35u: Vsg 0.45 V with little gate area, so p2 and the rz pole stay high} 2310 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=mon w=14u l=0.8u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l45 lab=out}
C {lab_pin.sym} 2180 220 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2220 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2220 220 0 1 {name=l48 lab=vss}
T {86 uA rest, gm/Id 10 (0.87 mS); 14 x 1u fingers in strong inv: Vgs 0.43 V,
the floor under gn for the summing sink and cascode (0.40 V at ff 1.14 V 70 C)} 2310 195 0 0 0.2 0.2 {}
T {Miller compensation} 2200 360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2200 440 0 0 {name=cc1a w=22.5u l=22.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 2200 470 0 0 {name=l50 lab=cz1}
T {0.78 pF; with xcc1b 1.55 pF to the PMOS gate;
two devices because the cmim generator stops at 30 um} 2310 415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 580 0 0 {name=cc1b w=22.5u l=22.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 550 0 0 {name=l51 lab=out}
C {lab_pin.sym} 2200 610 0 0 {name=l52 lab=cz1}
C {sg13g2_pr/rppd.sym} 2200 720 0 0 {name=rz1 w=1u l=28u body=vss b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2200 690 0 0 {name=l53 lab=cz1}
C {lab_pin.sym} 2200 750 0 0 {name=l54 lab=gp}
T {7.3 kohm > 1/gm_mop 0.77 kohm: RHP zero moved to the LHP near 16 MHz (R4);
9.4 kohm put it at 12 MHz, inside the loop bandwidth, and slowed small steps (run 2026-12-25-settling)} 2310 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 860 0 0 {name=cc2a w=22.5u l=22.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 830 0 0 {name=l55 lab=out}
C {lab_pin.sym} 2200 890 0 0 {name=l56 lab=cz2}
T {0.78 pF; with xcc2b 1.55 pF to the NMOS gate} 2310 835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=cc2b w=22.5u l=22.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=l57 lab=out}
C {lab_pin.sym} 2200 1030 0 0 {name=l58 lab=cz2}
C {sg13g2_pr/rppd.sym} 2200 1140 0 0 {name=rz2 w=1u l=28u body=vss b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2200 1110 0 0 {name=l59 lab=cz2}
C {lab_pin.sym} 2200 1170 0 0 {name=l60 lab=gn}
T {7.3 kohm, as xrz1} 2310 1115 0 0 0.2 0.2 {}
T {power-down clamps, every gate on enb or enp (one threshold)} 3300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 80 0 0 {name=mclamp_gp w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 110 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 3280 80 0 0 {name=l62 lab=enp}
C {lab_pin.sym} 3320 50 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3320 80 0 1 {name=l64 lab=vdd}
T {gp to vdd: xmop off; carries xmabn's leakage (93 nA at ff_hot);
long PMOS: 0.05 nA into gp with en high at ff_hot} 3410 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 220 0 0 {name=mclamp_gn w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 190 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 3280 220 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 3320 250 0 1 {name=l67 lab=gnfoot}
C {lab_pin.sym} 3320 220 0 1 {name=l68 lab=vss}
T {gn to vss: xmon off; one NMOS alone would leak 4.5 nA into gn at ff_hot,
so gnfoot is lifted to vdd with en high and this device sees Vgs = -gn} 3410 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 360 0 0 {name=mfoot_gn w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 330 0 1 {name=l69 lab=gnfoot}
C {lab_pin.sym} 3280 360 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 3320 390 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3320 360 0 1 {name=l72 lab=vss}
T {lower half of the gn clamp; with en high it leaks 7 nA from vdd, not into gn} 3410 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 500 0 0 {name=mlift_gn w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 530 0 1 {name=l73 lab=gnfoot}
C {lab_pin.sym} 3280 500 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 3320 470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3320 500 0 1 {name=l76 lab=vdd}
T {holds gnfoot at vdd with en high: 9 pA into gn at ff_hot} 3410 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 640 0 0 {name=mclamp_vabp w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 1 {name=l77 lab=vabp}
C {lab_pin.sym} 3280 640 0 0 {name=l78 lab=enp}
C {lab_pin.sym} 3320 610 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3320 640 0 1 {name=l80 lab=vdd}
T {vabp to vdd: with gp at vdd and gn at vss, xmabp and xmrp
would otherwise conduct from clamp to clamp} 3410 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 780 0 0 {name=mclamp_vabn w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 750 0 1 {name=l81 lab=vabn}
C {lab_pin.sym} 3280 780 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 3320 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3320 780 0 1 {name=l84 lab=vss}
T {vabn to vss: xmabn and xmrn off; its 5 nA with en high lands on a diode node} 3410 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 920 0 0 {name=mcut_spi w=3u l=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 890 0 1 {name=l85 lab=vabp}
C {lab_pin.sym} 3280 920 0 0 {name=l86 lab=enp}
C {lab_pin.sym} 3320 950 0 1 {name=l87 lab=spd}
C {lab_pin.sym} 3320 920 0 1 {name=l88 lab=vss}
T {in series with xmspi, whose gate bias is gone with en low: two off NMOS
leak 18 nA at ff_hot against 125 nA for xmspi alone under the vabp clamp;
drops 4 mV at ss_cold (of xmspi's 45 mV margin) and 14 mV at ff_hot} 3410 895 0 0 0.2 0.2 {}
