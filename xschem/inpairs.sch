v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inpairs: complementary input pairs} -40 -520 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -375 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -350 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -325 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=nd1}
C {iopin.sym} -200 -275 0 0 {name=p6 lab=nd2}
C {iopin.sym} -200 -250 0 0 {name=p7 lab=pd1}
C {iopin.sym} -200 -225 0 0 {name=p8 lab=pd2}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -175 0 0 {name=p10 lab=vss}
T {NMOS pair} 0 -300 0 0 0.4 0.4 {}
T {PMOS pair} 1100 -300 0 0 0.4 0.4 {}
T {wire loads} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=mn1 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=nd1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {4.5 uA at mid, gm/Id 24, weak inv
L 2u: under 2.3u for the transit pole (R10)
WL 48 um2 for 0.56 mV sigma Vt
6 fingers of 4u} 90 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=mn2 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=nd2}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twin of mn1, common-centroid with it} 90 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=mtn l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 80 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {8 bias units (2u/2u, 1.1 uA) = 8.7 uA nom, 9 uA at mid
gm/Id 17
finger and L of the unit so the ratio holds} 90 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=mtp l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -170 0 1 {name=l15 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1120 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {8 bias units (4u/2u, 1.35 uA) = 10.8 uA nom, 10.5 uA at mid
gm/Id 13
finger and L of the unit} 1190 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=mp1 l=1.4u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l17 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1080 -60 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1120 -60 0 1 {name=l20 sig_type=std_logic lab=tp}
T {5.2 uA, gm/Id 18.5, moderate inv
L 1.4u: limit for the transit pole (R10)
WL 39 um2 for 0.35 mV sigma Vt
body on tp
4 fingers of 7u} 1190 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mp2 l=1.4u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l21 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1080 80 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 110 0 1 {name=l23 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1120 80 0 1 {name=l24 sig_type=std_logic lab=tp}
T {twin of mp1, common-centroid with it} 1190 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 340 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 310 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 40 370 0 0 {name=l26 sig_type=std_logic lab=vss}
T {input route} 10 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 340 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 310 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 370 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input route} 120 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 340 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l29 sig_type=std_logic lab=tn}
C {lab_pin.sym} 260 370 0 0 {name=l30 sig_type=std_logic lab=vss}
T {NMOS common source} 230 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 340 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 370 310 0 0 {name=l31 sig_type=std_logic lab=tp}
C {lab_pin.sym} 370 370 0 0 {name=l32 sig_type=std_logic lab=vss}
T {PMOS source and well} 340 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 340 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=l33 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 480 370 0 0 {name=l34 sig_type=std_logic lab=vss}
T {fold route} 450 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 590 340 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 590 310 0 0 {name=l35 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 590 370 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fold route} 560 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 340 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 310 0 0 {name=l37 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 700 370 0 0 {name=l38 sig_type=std_logic lab=vss}
T {fold route} 670 385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 490 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 40 460 0 0 {name=l39 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 40 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {fold route} 10 535 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 490 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 460 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 150 520 0 0 {name=l42 sig_type=std_logic lab=vss}
T {bias route} 120 535 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 490 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 460 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bias route} 230 535 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 490 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 370 460 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 520 0 0 {name=l46 sig_type=std_logic lab=vss}
T {supply} 340 535 0 0 0.15 0.15 {}
