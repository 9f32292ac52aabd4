v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopfold: fold chopper} -300 -160 0 0 0.6 0.6 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=nd1}
C {iopin.sym} -300 60 0 0 {name=p2 lab=nd2}
C {iopin.sym} -300 90 0 0 {name=p3 lab=nc1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=nc2}
C {iopin.sym} -300 150 0 0 {name=p5 lab=pd1}
C {iopin.sym} -300 180 0 0 {name=p6 lab=pd2}
C {iopin.sym} -300 210 0 0 {name=p7 lab=pc1}
C {iopin.sym} -300 240 0 0 {name=p8 lab=pc2}
C {iopin.sym} -300 270 0 0 {name=p9 lab=fa}
C {iopin.sym} -300 300 0 0 {name=p10 lab=fab}
C {iopin.sym} -300 330 0 0 {name=p11 lab=fb}
C {iopin.sym} -300 360 0 0 {name=p12 lab=fbb}
C {iopin.sym} -300 390 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p14 lab=vss}
T {top fold switches} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=mpa1 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=nd1}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=fab}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=nc1}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {2.3 mV at 26 uA (ss 1.14 V 70 C), 1.8 mV at 38 uA (ff 70 C)
minimum L: least gate charge for the conductance
8 fingers of 5u} 90 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=mpa1f w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=nd1}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=fa}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=nd1}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vdd}
T {half-size dummy on the complementary line
cancels the switch's edge charge on this node as it happens,
so the overlap of the phases leaves no dip} 90 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=mpa1c w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=nc1}
C {lab_pin.sym} -20 460 0 0 {name=l10 lab=fa}
C {lab_pin.sym} 20 490 0 1 {name=l11 lab=nc1}
C {lab_pin.sym} 20 460 0 1 {name=l12 lab=vdd}
T {dummy on nc1} 90 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mpa2 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l13 lab=nd2}
C {lab_pin.sym} 1080 80 0 0 {name=l14 lab=fab}
C {lab_pin.sym} 1120 110 0 1 {name=l15 lab=nc2}
C {lab_pin.sym} 1120 80 0 1 {name=l16 lab=vdd}
T {nd2 to nc2, as mpa1} 1190 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=mpa2f w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l17 lab=nd2}
C {lab_pin.sym} 1080 260 0 0 {name=l18 lab=fa}
C {lab_pin.sym} 1120 290 0 1 {name=l19 lab=nd2}
C {lab_pin.sym} 1120 260 0 1 {name=l20 lab=vdd}
T {dummy on nd2} 1190 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=mpa2c w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l21 lab=nc2}
C {lab_pin.sym} 1080 460 0 0 {name=l22 lab=fa}
C {lab_pin.sym} 1120 490 0 1 {name=l23 lab=nc2}
C {lab_pin.sym} 1120 460 0 1 {name=l24 lab=vdd}
T {dummy on nc2} 1190 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=mpb1 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l25 lab=nd1}
C {lab_pin.sym} 2180 80 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 2220 110 0 1 {name=l27 lab=nc2}
C {lab_pin.sym} 2220 80 0 1 {name=l28 lab=vdd}
T {nd1 to nc2, as mpa1} 2290 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 260 0 0 {name=mpb1f w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l29 lab=nd1}
C {lab_pin.sym} 2180 260 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 2220 290 0 1 {name=l31 lab=nd1}
C {lab_pin.sym} 2220 260 0 1 {name=l32 lab=vdd}
T {dummy on nd1} 2290 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 460 0 0 {name=mpb1c w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l33 lab=nc2}
C {lab_pin.sym} 2180 460 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 2220 490 0 1 {name=l35 lab=nc2}
C {lab_pin.sym} 2220 460 0 1 {name=l36 lab=vdd}
T {dummy on nc2} 2290 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 80 0 0 {name=mpb2 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 50 0 1 {name=l37 lab=nd2}
C {lab_pin.sym} 3280 80 0 0 {name=l38 lab=fbb}
C {lab_pin.sym} 3320 110 0 1 {name=l39 lab=nc1}
C {lab_pin.sym} 3320 80 0 1 {name=l40 lab=vdd}
T {nd2 to nc1, as mpa1} 3390 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 260 0 0 {name=mpb2f w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 230 0 1 {name=l41 lab=nd2}
C {lab_pin.sym} 3280 260 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 3320 290 0 1 {name=l43 lab=nd2}
C {lab_pin.sym} 3320 260 0 1 {name=l44 lab=vdd}
T {dummy on nd2} 3390 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 460 0 0 {name=mpb2c w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 430 0 1 {name=l45 lab=nc1}
C {lab_pin.sym} 3280 460 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 3320 490 0 1 {name=l47 lab=nc1}
C {lab_pin.sym} 3320 460 0 1 {name=l48 lab=vdd}
T {dummy on nc1} 3390 435 0 0 0.2 0.2 {}
T {bottom fold switches} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=mna1 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=pc1}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=fa}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=pd1}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {2.1 mV at 35 uA (ff 1.14 V 70 C), 1.0 mV at 20 uA (ss 0 C)
minimum L; 4 fingers of 5u} 90 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=mna1f w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=pd1}
C {lab_pin.sym} -20 960 0 0 {name=l54 lab=fab}
C {lab_pin.sym} 20 990 0 1 {name=l55 lab=pd1}
C {lab_pin.sym} 20 960 0 1 {name=l56 lab=vss}
T {half-size dummy on the complementary line, as on the top} 90 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=mna1c w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l57 lab=pc1}
C {lab_pin.sym} -20 1160 0 0 {name=l58 lab=fab}
C {lab_pin.sym} 20 1190 0 1 {name=l59 lab=pc1}
C {lab_pin.sym} 20 1160 0 1 {name=l60 lab=vss}
T {dummy on pc1} 90 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=mna2 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l61 lab=pc2}
C {lab_pin.sym} 1080 780 0 0 {name=l62 lab=fa}
C {lab_pin.sym} 1120 810 0 1 {name=l63 lab=pd2}
C {lab_pin.sym} 1120 780 0 1 {name=l64 lab=vss}
T {pd2 to pc2, as mna1} 1190 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=mna2f w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l65 lab=pd2}
C {lab_pin.sym} 1080 960 0 0 {name=l66 lab=fab}
C {lab_pin.sym} 1120 990 0 1 {name=l67 lab=pd2}
C {lab_pin.sym} 1120 960 0 1 {name=l68 lab=vss}
T {dummy on pd2} 1190 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=mna2c w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l69 lab=pc2}
C {lab_pin.sym} 1080 1160 0 0 {name=l70 lab=fab}
C {lab_pin.sym} 1120 1190 0 1 {name=l71 lab=pc2}
C {lab_pin.sym} 1120 1160 0 1 {name=l72 lab=vss}
T {dummy on pc2} 1190 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=mnb1 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 750 0 1 {name=l73 lab=pc2}
C {lab_pin.sym} 2180 780 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 2220 810 0 1 {name=l75 lab=pd1}
C {lab_pin.sym} 2220 780 0 1 {name=l76 lab=vss}
T {pd1 to pc2, as mna1} 2290 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=mnb1f w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l77 lab=pd1}
C {lab_pin.sym} 2180 960 0 0 {name=l78 lab=fbb}
C {lab_pin.sym} 2220 990 0 1 {name=l79 lab=pd1}
C {lab_pin.sym} 2220 960 0 1 {name=l80 lab=vss}
T {dummy on pd1} 2290 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1160 0 0 {name=mnb1c w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 1 {name=l81 lab=pc2}
C {lab_pin.sym} 2180 1160 0 0 {name=l82 lab=fbb}
C {lab_pin.sym} 2220 1190 0 1 {name=l83 lab=pc2}
C {lab_pin.sym} 2220 1160 0 1 {name=l84 lab=vss}
T {dummy on pc2} 2290 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 780 0 0 {name=mnb2 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 750 0 1 {name=l85 lab=pc1}
C {lab_pin.sym} 3280 780 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 3320 810 0 1 {name=l87 lab=pd2}
C {lab_pin.sym} 3320 780 0 1 {name=l88 lab=vss}
T {pd2 to pc1, as mna1} 3390 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 960 0 0 {name=mnb2f w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 930 0 1 {name=l89 lab=pd2}
C {lab_pin.sym} 3280 960 0 0 {name=l90 lab=fbb}
C {lab_pin.sym} 3320 990 0 1 {name=l91 lab=pd2}
C {lab_pin.sym} 3320 960 0 1 {name=l92 lab=vss}
T {dummy on pd2} 3390 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1160 0 0 {name=mnb2c w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1130 0 1 {name=l93 lab=pc1}
C {lab_pin.sym} 3280 1160 0 0 {name=l94 lab=fbb}
C {lab_pin.sym} 3320 1190 0 1 {name=l95 lab=pc1}
C {lab_pin.sym} 3320 1160 0 1 {name=l96 lab=vss}
T {dummy on pc1} 3390 1135 0 0 0.2 0.2 {}
T {All switches alike and all dummies alike: at each edge every fold node has one switch turning on
and one turning off, so both sides take equal charge.} 0 1400 0 0 0.2 0.2 {}
T {wire loads} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 40 1700 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1670 0 0 {name=l97 lab=nd1}
C {lab_pin.sym} 40 1730 0 0 {name=l98 lab=vss}
T {fold route} 10 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 1700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 1670 0 0 {name=l99 lab=nd2}
C {lab_pin.sym} 150 1730 0 0 {name=l100 lab=vss}
T {fold route} 120 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1700 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1670 0 0 {name=l101 lab=nc1}
C {lab_pin.sym} 260 1730 0 0 {name=l102 lab=vss}
T {fold route} 230 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 1700 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 370 1670 0 0 {name=l103 lab=nc2}
C {lab_pin.sym} 370 1730 0 0 {name=l104 lab=vss}
T {fold route} 340 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 1700 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l105 lab=pd1}
C {lab_pin.sym} 480 1730 0 0 {name=l106 lab=vss}
T {fold route} 450 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 590 1700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 590 1670 0 0 {name=l107 lab=pd2}
C {lab_pin.sym} 590 1730 0 0 {name=l108 lab=vss}
T {fold route} 560 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 1700 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1670 0 0 {name=l109 lab=pc1}
C {lab_pin.sym} 700 1730 0 0 {name=l110 lab=vss}
T {fold route} 670 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 810 1700 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 810 1670 0 0 {name=l111 lab=pc2}
C {lab_pin.sym} 810 1730 0 0 {name=l112 lab=vss}
T {fold route} 780 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 1700 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l113 lab=fa}
C {lab_pin.sym} 920 1730 0 0 {name=l114 lab=vss}
T {phase line} 890 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1030 1700 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1030 1670 0 0 {name=l115 lab=fab}
C {lab_pin.sym} 1030 1730 0 0 {name=l116 lab=vss}
T {phase line} 1000 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1700 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1140 1670 0 0 {name=l117 lab=fb}
C {lab_pin.sym} 1140 1730 0 0 {name=l118 lab=vss}
T {phase line} 1110 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1700 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1250 1670 0 0 {name=l119 lab=fbb}
C {lab_pin.sym} 1250 1730 0 0 {name=l120 lab=vss}
T {phase line} 1220 1745 0 0 0.15 0.15 {}
