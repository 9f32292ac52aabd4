v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {classab: floating class-AB control, push-pull output and Miller compensation} -600 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -560 -880 0 0 {name=p1 lab=lt}
C {iopin.sym} -560 -850 0 0 {name=p2 lab=lb}
C {iopin.sym} -560 -820 0 0 {name=p3 lab=gp}
C {iopin.sym} -560 -790 0 0 {name=p4 lab=gn}
C {iopin.sym} -560 -760 0 0 {name=p5 lab=out}
C {iopin.sym} -560 -730 0 0 {name=p6 lab=vbn}
C {iopin.sym} -560 -700 0 0 {name=p7 lab=vbp}
C {iopin.sym} -560 -670 0 0 {name=p8 lab=vdd}
C {iopin.sym} -560 -640 0 0 {name=p9 lab=vss}
T {p translinear stack} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=msp1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 20 -690 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=sp1}
C {lab_pin.sym} 20 -660 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -660 0 0 {name=l4 lab=sp1}
T {xmsp1 10u/0.5u ng=1
one finger of xmop (1/12): 7.6 uA, gm/Id 16; same 10u finger and L as xmop} 110 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=msp2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 20 -570 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} 20 -510 0 1 {name=l6 lab=vabp}
C {lab_pin.sym} 20 -540 0 1 {name=l7 lab=sp1}
C {lab_pin.sym} -20 -540 0 0 {name=l8 lab=vabp}
T {xmsp2 16u/2u ng=4
replica of xmabp: 7.6 uA, gm/Id 12; bulk on source as xmabp} 110 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=mspi l=2u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=vabp}
C {lab_pin.sym} 20 -390 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -420 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -420 0 0 {name=l12 lab=vbn}
T {xmspi 14u/2u ng=7
7 bias units (2u/2u as the bias diode) x 1.08 uA = 7.6 uA, gm/Id 18;
L 2u: gm/gds 27; Vds 0.28 V vs Vdsat 0.13 V (0.15 V vs 0.12 at ss 1.14 V 0 C)} 110 -445 0 0 0.2 0.2 {}
T {n translinear stack} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=msni l=2u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l14 lab=vabn}
C {lab_pin.sym} 20 -200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=vbp}
T {xmsni 28u/2u ng=7
7 bias units (4u/2u as the bias diode) x 1.34 uA = 9.4 uA, gm/Id 13;
L 2u: gm/gds 185} 110 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=msn2 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=vabn}
C {lab_pin.sym} 20 -50 0 1 {name=l18 lab=sn1}
C {lab_pin.sym} 20 -80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l20 lab=vabn}
T {xmsn2 6u/2u ng=3
replica of xmabn: 9.4 uA, gm/Id 12} 110 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=msn1 l=0.8u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 20 10 0 1 {name=l21 lab=sn1}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l24 lab=sn1}
T {xmsn1 2.5u/0.8u ng=1
one finger of xmon (1/12): 9.4 uA, gm/Id 12; same 2.5u finger and L as xmon} 110 15 0 0 0.2 0.2 {}
T {replica floating source} 900 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -660 0 0 {name=mrp l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 920 -690 0 1 {name=l25 lab=lt}
C {lab_pin.sym} 920 -630 0 1 {name=l26 lab=lb}
C {lab_pin.sym} 920 -660 0 1 {name=l27 lab=lt}
C {lab_pin.sym} 880 -660 0 0 {name=l28 lab=vabp}
T {xmrp 16u/2u ng=4
copy of xmabp: 8 uA, gm/Id 11; gives lt-lb the drop of gp-gn,
so the summing mirror input and output see equal Vds} 1010 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -540 0 0 {name=mrn l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 920 -570 0 1 {name=l29 lab=lt}
C {lab_pin.sym} 920 -510 0 1 {name=l30 lab=lb}
C {lab_pin.sym} 920 -540 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 880 -540 0 0 {name=l32 lab=vabn}
T {xmrn 6u/2u ng=3
copy of xmabn: 15 uA, gm/Id 10} 1010 -565 0 0 0.2 0.2 {}
T {class-AB pair} 900 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=mabp l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=gp}
C {lab_pin.sym} 920 -170 0 1 {name=l34 lab=gn}
C {lab_pin.sym} 920 -200 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 880 -200 0 0 {name=l36 lab=vabp}
T {xmabp 16u/2u ng=4
8 uA, gm/Id 11; 4 x 4u fingers as xmrp, xmsp2; L 2u: long-channel low Vth (R2);
bulk on source: no body effect in the loop, 70 mV more stack headroom} 1010 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=mabn l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 920 -110 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 920 -50 0 1 {name=l38 lab=gn}
C {lab_pin.sym} 920 -80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 880 -80 0 0 {name=l40 lab=vabn}
T {xmabn 6u/2u ng=3
15 uA, gm/Id 10; 3 x 2u fingers as xmrn, xmsn2; L 2u: low Vth, gm/gds 32;
its Vgs window with xmabp holds gp-gn at 0.43 V} 1010 -105 0 0 0.2 0.2 {}
T {output stage} 1800 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -660 0 0 {name=mop l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=x}
C {lab_pin.sym} 1820 -690 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 -630 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1820 -660 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 -660 0 0 {name=l44 lab=gp}
T {xmop 120u/0.5u ng=12
80 uA rest, gm/Id 17 (1.3 mS), moderate inversion; 12 x 10u fingers (PMOS limit 15u);
L 0.5u: low Vsg and Cgs for p2, gm/gds 130} 1910 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -540 0 0 {name=mon l=0.8u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=x}
C {lab_pin.sym} 1820 -570 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1820 -510 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1820 -540 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 -540 0 0 {name=l48 lab=gn}
T {xmon 30u/0.8u ng=12
80 uA rest, gm/Id 14 (1.1 mS); 12 x 2.5u fingers; L 0.8u: gm/gds 30 (NMOS gain is low),
Vgs 0.35 V: gn 12 mV over the summing cascode edge at tt (tight, see notes)} 1910 -565 0 0 0.2 0.2 {}
T {Miller compensation} 1800 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=cc1 model=cap_cmim w=30u l=30u m=1 spiceprefix=x}
C {lab_pin.sym} 1800 -230 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1800 -170 0 0 {name=l50 lab=cz1}
T {xcc1
1.35 pF: UGF gm_in/(2 pi 2 Cc) 10.7 MHz, both pairs on} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=rz1 w=1u l=24u model=rppd body=vss b=0 m=1 spiceprefix=x}
C {lab_pin.sym} 1800 -130 0 0 {name=l51 lab=cz1}
C {lab_pin.sym} 1800 -70 0 0 {name=l52 lab=gp}
T {xrz1
6.2 kohm > 1/gm_mop 0.75 kohm: RHP zero moved to LHP, 21 MHz (R4)} 1840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 20 0 0 {name=cc2 model=cap_cmim w=30u l=30u m=1 spiceprefix=x}
C {lab_pin.sym} 1800 -10 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1800 50 0 0 {name=l54 lab=cz2}
T {xcc2
1.35 pF, as xcc1, to the NMOS gate} 1840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 120 0 0 {name=rz2 w=1u l=24u model=rppd body=vss b=0 m=1 spiceprefix=x}
C {lab_pin.sym} 1800 90 0 0 {name=l55 lab=cz2}
C {lab_pin.sym} 1800 150 0 0 {name=l56 lab=gn}
T {xrz2
6.2 kohm, as xrz1} 1840 100 0 0 0.2 0.2 {}
T {estimated wire loads} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 20 300 0 0 {name=cw_out model=cparasitic C=60f spiceprefix=x}
C {lab_pin.sym} 20 270 0 0 {name=l57 lab=out}
C {lab_pin.sym} 20 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 300 0 0 {name=cw_gp model=cparasitic C=45f spiceprefix=x}
C {lab_pin.sym} 150 270 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 150 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 300 0 0 {name=cw_gn model=cparasitic C=35f spiceprefix=x}
C {lab_pin.sym} 280 270 0 0 {name=l61 lab=gn}
C {lab_pin.sym} 280 330 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 410 300 0 0 {name=cw_lt model=cparasitic C=30f spiceprefix=x}
C {lab_pin.sym} 410 270 0 0 {name=l63 lab=lt}
C {lab_pin.sym} 410 330 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 300 0 0 {name=cw_lb model=cparasitic C=12f spiceprefix=x}
C {lab_pin.sym} 540 270 0 0 {name=l65 lab=lb}
C {lab_pin.sym} 540 330 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 670 300 0 0 {name=cw_vabp model=cparasitic C=15f spiceprefix=x}
C {lab_pin.sym} 670 270 0 0 {name=l67 lab=vabp}
C {lab_pin.sym} 670 330 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=cw_vabn model=cparasitic C=12f spiceprefix=x}
C {lab_pin.sym} 800 270 0 0 {name=l69 lab=vabn}
C {lab_pin.sym} 800 330 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 930 300 0 0 {name=cw_sp1 model=cparasitic C=25f spiceprefix=x}
C {lab_pin.sym} 930 270 0 0 {name=l71 lab=sp1}
C {lab_pin.sym} 930 330 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 300 0 0 {name=cw_sn1 model=cparasitic C=5f spiceprefix=x}
C {lab_pin.sym} 1060 270 0 0 {name=l73 lab=sn1}
C {lab_pin.sym} 1060 330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1190 300 0 0 {name=cw_cz1 model=cparasitic C=5f spiceprefix=x}
C {lab_pin.sym} 1190 270 0 0 {name=l75 lab=cz1}
C {lab_pin.sym} 1190 330 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 300 0 0 {name=cw_cz2 model=cparasitic C=5f spiceprefix=x}
C {lab_pin.sym} 1320 270 0 0 {name=l77 lab=cz2}
C {lab_pin.sym} 1320 330 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 300 0 0 {name=cw_vbn model=cparasitic C=20f spiceprefix=x}
C {lab_pin.sym} 1450 270 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 1450 330 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 300 0 0 {name=cw_vbp model=cparasitic C=20f spiceprefix=x}
C {lab_pin.sym} 1580 270 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1580 330 0 0 {name=l82 lab=vss}
T {out: both output arrays, two cmim bottom plates, pin route. gp, gn: 12-finger gates, rppd head, route to summing;
gp, lt, sp1 also carry the n-well of xmabp, xmrp, xmsp2 (about 20 fF each). vbn, vbp: bias routes. Others: short local wires.} 0 370 0 0 0.2 0.2 {}
