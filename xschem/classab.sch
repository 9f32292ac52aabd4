v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {classab: floating class-AB control, push-pull output and Miller compensation} -300 -160 0 0 0.6 0.6 {}
T {typed out by xschem/draft.py, sizes are edited there} -300 -100 0 0 0.3 0.3 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=lt}
C {iopin.sym} -300 60 0 0 {name=p2 lab=lb}
C {iopin.sym} -300 90 0 0 {name=p3 lab=gp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=gn}
C {iopin.sym} -300 150 0 0 {name=p5 lab=out}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vss}
T {p translinear stack} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=msp1 w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=sp1}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=sp1}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {one finger of xmop (1/12): 7.6 uA, gm/Id 16; same 10u finger and L as xmop} 110 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=msp2 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=vabp}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=vabp}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=sp1}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=sp1}
T {replica of xmabp: 7.6 uA, gm/Id 12; bulk on source as xmabp} 110 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=mspi w=14u l=2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vabp}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=vss}
T {7 bias units (2u/2u as the bias diode) x 1.08 uA = 7.6 uA, gm/Id 18;
L 2u: gm/gds 27; Vds 0.28 V vs Vdsat 0.13 V (0.15 V vs 0.12 at ss 1.14 V 0 C)} 110 335 0 0 0.2 0.2 {}
T {n translinear stack} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=msni w=28u l=2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=vabn}
C {lab_pin.sym} -20 580 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l16 lab=vdd}
T {7 bias units (4u/2u as the bias diode) x 1.34 uA = 9.4 uA, gm/Id 13;
L 2u: gm/gds 185} 110 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=msn2 w=6u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=vabn}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=vabn}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=sn1}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=vss}
T {replica of xmabn: 9.4 uA, gm/Id 12} 110 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=msn1 w=2.5u l=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=sn1}
C {lab_pin.sym} -20 860 0 0 {name=l22 lab=sn1}
C {lab_pin.sym} 20 890 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l24 lab=vss}
T {one finger of xmon (1/12): 9.4 uA, gm/Id 12; same 2.5u finger and L as xmon} 110 835 0 0 0.2 0.2 {}
T {replica floating source} 1100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mrp w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l25 lab=lb}
C {lab_pin.sym} 1080 80 0 0 {name=l26 lab=vabp}
C {lab_pin.sym} 1120 50 0 1 {name=l27 lab=lt}
C {lab_pin.sym} 1120 80 0 1 {name=l28 lab=lt}
T {copy of xmabp: 8 uA, gm/Id 11; gives lt-lb the drop of gp-gn,
so the summing mirror input and output see equal Vds} 1210 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=mrn w=6u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l29 lab=lt}
C {lab_pin.sym} 1080 220 0 0 {name=l30 lab=vabn}
C {lab_pin.sym} 1120 250 0 1 {name=l31 lab=lb}
C {lab_pin.sym} 1120 220 0 1 {name=l32 lab=vss}
T {copy of xmabn: 15 uA, gm/Id 10} 1210 195 0 0 0.2 0.2 {}
T {class-AB pair} 1100 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 440 0 0 {name=mabp w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 1080 440 0 0 {name=l34 lab=vabp}
C {lab_pin.sym} 1120 410 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 1120 440 0 1 {name=l36 lab=gp}
T {8 uA, gm/Id 11; 4 x 4u fingers as xmrp, xmsp2; L 2u: long-channel low Vth (R2);
bulk on source: no body effect in the loop, 70 mV more stack headroom} 1210 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=mabn w=6u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 1080 580 0 0 {name=l38 lab=vabn}
C {lab_pin.sym} 1120 610 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 1120 580 0 1 {name=l40 lab=vss}
T {15 uA, gm/Id 10; 3 x 2u fingers as xmrn, xmsn2; L 2u: low Vth, gm/gds 32;
its Vgs window with xmabp holds gp-gn at 0.43 V} 1210 555 0 0 0.2 0.2 {}
T {output stage} 2200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=mop w=120u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l41 lab=out}
C {lab_pin.sym} 2180 80 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 2220 50 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 80 0 1 {name=l44 lab=vdd}
T {80 uA rest, gm/Id 17 (1.3 mS), moderate inversion; 12 x 10u fingers (PMOS limit 15u);
L 0.5u: low Vsg and Cgs for p2, gm/gds 130} 2310 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=mon w=30u l=0.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l45 lab=out}
C {lab_pin.sym} 2180 220 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2220 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2220 220 0 1 {name=l48 lab=vss}
T {80 uA rest, gm/Id 14 (1.1 mS); 12 x 2.5u fingers; L 0.8u: gm/gds 30 (NMOS gain is low),
Vgs 0.35 V: gn 12 mV over the summing cascode edge at tt (tight, see notes)} 2310 195 0 0 0.2 0.2 {}
T {Miller compensation} 2200 360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2200 440 0 0 {name=cc1 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 2200 470 0 0 {name=l50 lab=cz1}
T {1.35 pF: UGF gm_in/(2 pi 2 Cc) 10.7 MHz, both pairs on} 2310 415 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 580 0 0 {name=rz1 w=1u l=24u body=vss b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2200 550 0 0 {name=l51 lab=cz1}
C {lab_pin.sym} 2200 610 0 0 {name=l52 lab=gp}
T {6.2 kohm > 1/gm_mop 0.75 kohm: RHP zero moved to LHP, 21 MHz (R4)} 2310 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 720 0 0 {name=cc2 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 690 0 0 {name=l53 lab=out}
C {lab_pin.sym} 2200 750 0 0 {name=l54 lab=cz2}
T {1.35 pF, as xcc1, to the NMOS gate} 2310 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 860 0 0 {name=rz2 w=1u l=24u body=vss b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2200 830 0 0 {name=l55 lab=cz2}
C {lab_pin.sym} 2200 890 0 0 {name=l56 lab=gn}
T {6.2 kohm, as xrz1} 2310 835 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 20 1100 0 0 {name=cw_out C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=out}
C {lab_pin.sym} 20 1130 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1100 0 0 {name=cw_gp C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 150 1070 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 150 1130 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1100 0 0 {name=cw_gn C=35f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l61 lab=gn}
C {lab_pin.sym} 280 1130 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 410 1100 0 0 {name=cw_lt C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 410 1070 0 0 {name=l63 lab=lt}
C {lab_pin.sym} 410 1130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1100 0 0 {name=cw_lb C=12f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l65 lab=lb}
C {lab_pin.sym} 540 1130 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 670 1100 0 0 {name=cw_vabp C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 670 1070 0 0 {name=l67 lab=vabp}
C {lab_pin.sym} 670 1130 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=cw_vabn C=12f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l69 lab=vabn}
C {lab_pin.sym} 800 1130 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1250 0 0 {name=cw_sp1 C=25f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l71 lab=sp1}
C {lab_pin.sym} 20 1280 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1250 0 0 {name=cw_sn1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 150 1220 0 0 {name=l73 lab=sn1}
C {lab_pin.sym} 150 1280 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1250 0 0 {name=cw_cz1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 280 1220 0 0 {name=l75 lab=cz1}
C {lab_pin.sym} 280 1280 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 410 1250 0 0 {name=cw_cz2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 410 1220 0 0 {name=l77 lab=cz2}
C {lab_pin.sym} 410 1280 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1250 0 0 {name=cw_vbn C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 540 1220 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 540 1280 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 670 1250 0 0 {name=cw_vbp C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 670 1220 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 670 1280 0 0 {name=l82 lab=vss}
T {out: both output arrays, two cmim bottom plates, pin route. gp, gn: 12-finger gates, rppd head, route to summing;
gp, lt, sp1 also carry the n-well of xmabp, xmrp, xmsp2 (about 20 fF each). vbn, vbp: bias routes. Others: short local wires.} 0 1330 0 0 0.2 0.2 {}
