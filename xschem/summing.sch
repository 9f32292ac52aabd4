v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing: folded cascode summing stage} -40 -520 0 0 0.6 0.6 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=nd1}
C {iopin.sym} -200 -375 0 0 {name=p2 lab=nd2}
C {iopin.sym} -200 -350 0 0 {name=p3 lab=pd1}
C {iopin.sym} -200 -325 0 0 {name=p4 lab=pd2}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -275 0 0 {name=p6 lab=vbpc}
C {iopin.sym} -200 -250 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -200 -225 0 0 {name=p8 lab=lt}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=lb}
C {iopin.sym} -200 -175 0 0 {name=p10 lab=gp}
C {iopin.sym} -200 -150 0 0 {name=p11 lab=gn}
C {iopin.sym} -200 -125 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p13 lab=vss}
T {fold sources} 0 -400 0 0 0.4 0.4 {}
T {PMOS cascodes} 0 -220 0 0 0.4 0.4 {}
T {NMOS cascodes} 0 -60 0 0 0.4 0.4 {}
T {wide swing mirror} 0 80 0 0 0.4 0.4 {}
T {wire loads} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=mps1 l=2u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {21 bias units (4u/2u) = 28 uA: at least 1.38 x (Itn + Itp) at every corner (R1)
gm/Id 13, moderate inv as the bias unit
finger and L of the unit} 90 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=mps2 l=2u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -270 0 1 {name=l7 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1120 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twin of mps1, interdigitated with it} 1190 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=mpc1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=nd1}
C {lab_pin.sym} -20 -160 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=lt}
C {lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {23 uA at mid, gm/Id 13.6
L 1u: gm/gds 46 with small Cgs on the fold node
8 fingers of 5u} 90 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=mpc2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l13 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1080 -160 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 -130 0 1 {name=l15 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1120 -160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twin of mpc1, drives gp} 1190 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mnc1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=lb}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {23 uA at mid, gm/Id 16
L 2u: NMOS gm/gds only 19 to 26, shorter loses gain
8 fingers of 4u} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=mnc2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1120 30 0 1 {name=l23 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {twin of mnc1, drives gn} 1190 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=mns1 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l25 sig_type=std_logic lab=pd1}
C {lab_pin.sym} -20 140 0 0 {name=l26 sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {28 uA at mid (31 at 0.2 V), gm/Id 12, moderate inv
L 4u for gm/gds and matching: WL 128 um2, 0.34 mV sigma Vt
mirror pole about 30 MHz} 90 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=mns2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l29 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1080 140 0 0 {name=l30 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1120 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 140 0 1 {name=l32 sig_type=std_logic lab=vss}
T {twin of mns1, interdigitated with it} 1190 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 400 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 40 370 0 0 {name=l33 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 40 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {fold node} 10 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 400 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l35 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 150 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fold node} 120 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l37 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 260 430 0 0 {name=l38 sig_type=std_logic lab=vss}
T {fold node} 230 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 400 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 370 370 0 0 {name=l39 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 370 430 0 0 {name=l40 sig_type=std_logic lab=vss}
T {fold node} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l41 sig_type=std_logic lab=lb}
C {lab_pin.sym} 480 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {mirror gate line} 450 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 590 400 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 590 370 0 0 {name=l43 sig_type=std_logic lab=lt}
C {lab_pin.sym} 590 430 0 0 {name=l44 sig_type=std_logic lab=vss}
T {to classab} 560 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 430 0 0 {name=l46 sig_type=std_logic lab=vss}
T {to output gate} 670 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 550 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 520 0 0 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} 40 580 0 0 {name=l48 sig_type=std_logic lab=vss}
T {to output gate} 10 595 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 550 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 520 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 150 580 0 0 {name=l50 sig_type=std_logic lab=vss}
T {bias route} 120 595 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 550 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 520 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 260 580 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bias route} 230 595 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 370 550 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 370 520 0 0 {name=l53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 370 580 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bias route} 340 595 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 550 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 520 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 580 0 0 {name=l56 sig_type=std_logic lab=vss}
T {supply} 450 595 0 0 0.15 0.15 {}
