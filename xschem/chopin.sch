v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopin: input chopper} -300 -160 0 0 0.6 0.6 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 60 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 90 0 0 {name=p3 lab=ga}
C {iopin.sym} -300 120 0 0 {name=p4 lab=gb}
C {iopin.sym} -300 150 0 0 {name=p5 lab=ia}
C {iopin.sym} -300 180 0 0 {name=p6 lab=iab}
C {iopin.sym} -300 210 0 0 {name=p7 lab=ib}
C {iopin.sym} -300 240 0 0 {name=p8 lab=ibb}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vss}
T {phase A: inp to ga} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=mna1 w=3.5u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=ia}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=ga}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mpa1 w=18u l=0.18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 1080 80 0 0 {name=l6 lab=iab}
C {lab_pin.sym} 1120 110 0 1 {name=l7 lab=ga}
C {lab_pin.sym} 1120 80 0 1 {name=l8 lab=vdd}
T {carries the path up to mid-supply (0.57 V at ss 0 C)
L 0.25u: within 2% of the most conductance per gate current
width capped by that gate current (1.6 nA/um2 at 0.2 V, ff 70 C),
which the in pin supplies; 2 fingers of 1.75u} 90 55 0 0 0.2 0.2 {}
T {fills in at and above mid-supply
L 0.18u: most conductance at 0.57 V per gate current at VDD - 0.2 V
path 1.79 kohm at 0.57 V, ss 1.14 V 0 C (limit 2 kohm)
body on vdd: a body on the signal would conduct on input steps
4 fingers of 4.5u} 1190 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=mna1s w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=iab}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=mpa1s w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 1080 260 0 0 {name=l14 lab=ia}
C {lab_pin.sym} 1120 290 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 1120 260 0 1 {name=l16 lab=vdd}
T {half-size dummy, half the switch's fingers
on the complementary line: takes up the half of the
switch's channel charge that lands on this side} 90 235 0 0 0.2 0.2 {}
T {half-size dummy, half the switch's fingers
on the complementary line: takes up the half of the
switch's channel charge that lands on this side} 1190 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=mna1g w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=ga}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=iab}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=ga}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=mpa1g w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l21 lab=ga}
C {lab_pin.sym} 1080 460 0 0 {name=l22 lab=ia}
C {lab_pin.sym} 1120 490 0 1 {name=l23 lab=ga}
C {lab_pin.sym} 1120 460 0 1 {name=l24 lab=vdd}
T {dummy on ga} 90 435 0 0 0.2 0.2 {}
T {dummy on ga} 1190 435 0 0 0.2 0.2 {}
T {phase A: inn to gb} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=mna2 w=3.5u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=inn}
C {lab_pin.sym} -20 780 0 0 {name=l26 lab=ia}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=gb}
C {lab_pin.sym} 20 780 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=mpa2 w=18u l=0.18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 1080 780 0 0 {name=l30 lab=iab}
C {lab_pin.sym} 1120 810 0 1 {name=l31 lab=gb}
C {lab_pin.sym} 1120 780 0 1 {name=l32 lab=vdd}
T {as mna1} 90 755 0 0 0.2 0.2 {}
T {as mpa1} 1190 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=mna2s w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=inn}
C {lab_pin.sym} -20 960 0 0 {name=l34 lab=iab}
C {lab_pin.sym} 20 990 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=mpa2s w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 1080 960 0 0 {name=l38 lab=ia}
C {lab_pin.sym} 1120 990 0 1 {name=l39 lab=inn}
C {lab_pin.sym} 1120 960 0 1 {name=l40 lab=vdd}
T {dummy on inn} 90 935 0 0 0.2 0.2 {}
T {dummy on inn} 1190 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=mna2g w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l41 lab=gb}
C {lab_pin.sym} -20 1160 0 0 {name=l42 lab=iab}
C {lab_pin.sym} 20 1190 0 1 {name=l43 lab=gb}
C {lab_pin.sym} 20 1160 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1160 0 0 {name=mpa2g w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l45 lab=gb}
C {lab_pin.sym} 1080 1160 0 0 {name=l46 lab=ia}
C {lab_pin.sym} 1120 1190 0 1 {name=l47 lab=gb}
C {lab_pin.sym} 1120 1160 0 1 {name=l48 lab=vdd}
T {dummy on gb} 90 1135 0 0 0.2 0.2 {}
T {dummy on gb} 1190 1135 0 0 0.2 0.2 {}
T {phase B: inp to gb} 0 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=mnb1 w=3.5u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l49 lab=inp}
C {lab_pin.sym} -20 1480 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 20 1510 0 1 {name=l51 lab=gb}
C {lab_pin.sym} 20 1480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1480 0 0 {name=mpb1 w=18u l=0.18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1450 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 1080 1480 0 0 {name=l54 lab=ibb}
C {lab_pin.sym} 1120 1510 0 1 {name=l55 lab=gb}
C {lab_pin.sym} 1120 1480 0 1 {name=l56 lab=vdd}
T {as mna1} 90 1455 0 0 0.2 0.2 {}
T {as mpa1} 1190 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=mnb1s w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l57 lab=inp}
C {lab_pin.sym} -20 1660 0 0 {name=l58 lab=ibb}
C {lab_pin.sym} 20 1690 0 1 {name=l59 lab=inp}
C {lab_pin.sym} 20 1660 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1660 0 0 {name=mpb1s w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1630 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 1080 1660 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1120 1690 0 1 {name=l63 lab=inp}
C {lab_pin.sym} 1120 1660 0 1 {name=l64 lab=vdd}
T {dummy on inp} 90 1635 0 0 0.2 0.2 {}
T {dummy on inp} 1190 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1860 0 0 {name=mnb1g w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l65 lab=gb}
C {lab_pin.sym} -20 1860 0 0 {name=l66 lab=ibb}
C {lab_pin.sym} 20 1890 0 1 {name=l67 lab=gb}
C {lab_pin.sym} 20 1860 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1860 0 0 {name=mpb1g w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1830 0 1 {name=l69 lab=gb}
C {lab_pin.sym} 1080 1860 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1120 1890 0 1 {name=l71 lab=gb}
C {lab_pin.sym} 1120 1860 0 1 {name=l72 lab=vdd}
T {dummy on gb} 90 1835 0 0 0.2 0.2 {}
T {dummy on gb} 1190 1835 0 0 0.2 0.2 {}
T {phase B: inn to ga} 0 2100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=mnb2 w=3.5u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l73 lab=inn}
C {lab_pin.sym} -20 2180 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 20 2210 0 1 {name=l75 lab=ga}
C {lab_pin.sym} 20 2180 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2180 0 0 {name=mpb2 w=18u l=0.18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2150 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 1080 2180 0 0 {name=l78 lab=ibb}
C {lab_pin.sym} 1120 2210 0 1 {name=l79 lab=ga}
C {lab_pin.sym} 1120 2180 0 1 {name=l80 lab=vdd}
T {as mna1} 90 2155 0 0 0.2 0.2 {}
T {as mpa1} 1190 2155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=mnb2s w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l81 lab=inn}
C {lab_pin.sym} -20 2360 0 0 {name=l82 lab=ibb}
C {lab_pin.sym} 20 2390 0 1 {name=l83 lab=inn}
C {lab_pin.sym} 20 2360 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2360 0 0 {name=mpb2s w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2330 0 1 {name=l85 lab=inn}
C {lab_pin.sym} 1080 2360 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1120 2390 0 1 {name=l87 lab=inn}
C {lab_pin.sym} 1120 2360 0 1 {name=l88 lab=vdd}
T {dummy on inn} 90 2335 0 0 0.2 0.2 {}
T {dummy on inn} 1190 2335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=mnb2g w=1.75u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l89 lab=ga}
C {lab_pin.sym} -20 2560 0 0 {name=l90 lab=ibb}
C {lab_pin.sym} 20 2590 0 1 {name=l91 lab=ga}
C {lab_pin.sym} 20 2560 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2560 0 0 {name=mpb2g w=9u l=0.18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2530 0 1 {name=l93 lab=ga}
C {lab_pin.sym} 1080 2560 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1120 2590 0 1 {name=l95 lab=ga}
C {lab_pin.sym} 1120 2560 0 1 {name=l96 lab=vdd}
T {dummy on ga} 90 2535 0 0 0.2 0.2 {}
T {dummy on ga} 1190 2535 0 0 0.2 0.2 {}
T {wire loads} 0 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 40 3000 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 40 2970 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 40 3030 0 0 {name=l98 lab=vss}
T {input route} 10 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 3000 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 150 2970 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 150 3030 0 0 {name=l100 lab=vss}
T {input route} 120 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3000 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l101 lab=ga}
C {lab_pin.sym} 260 3030 0 0 {name=l102 lab=vss}
T {gate route} 230 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 3000 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 370 2970 0 0 {name=l103 lab=gb}
C {lab_pin.sym} 370 3030 0 0 {name=l104 lab=vss}
T {gate route} 340 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 3000 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 2970 0 0 {name=l105 lab=ia}
C {lab_pin.sym} 480 3030 0 0 {name=l106 lab=vss}
T {phase line} 450 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 590 3000 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 590 2970 0 0 {name=l107 lab=iab}
C {lab_pin.sym} 590 3030 0 0 {name=l108 lab=vss}
T {phase line} 560 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 3000 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 2970 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 700 3030 0 0 {name=l110 lab=vss}
T {phase line} 670 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 810 3000 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 810 2970 0 0 {name=l111 lab=ibb}
C {lab_pin.sym} 810 3030 0 0 {name=l112 lab=vss}
T {phase line} 780 3045 0 0 0.15 0.15 {}
