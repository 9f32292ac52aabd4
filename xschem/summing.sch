v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing: folded cascode summing stage} -300 -160 0 0 0.6 0.6 {}
T {the cascodes' sources nc and pc are ports apart from the fold nodes nd and pd:
core straps them, core_chop puts the fold chopper between} -300 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=nd1}
C {iopin.sym} -300 60 0 0 {name=p2 lab=nd2}
C {iopin.sym} -300 90 0 0 {name=p3 lab=nc1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=nc2}
C {iopin.sym} -300 150 0 0 {name=p5 lab=pd1}
C {iopin.sym} -300 180 0 0 {name=p6 lab=pd2}
C {iopin.sym} -300 210 0 0 {name=p7 lab=pc1}
C {iopin.sym} -300 240 0 0 {name=p8 lab=pc2}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vbpc}
C {iopin.sym} -300 330 0 0 {name=p11 lab=vbnc}
C {iopin.sym} -300 360 0 0 {name=p12 lab=lt}
C {iopin.sym} -300 390 0 0 {name=p13 lab=lb}
C {iopin.sym} -300 420 0 0 {name=p14 lab=gp}
C {iopin.sym} -300 450 0 0 {name=p15 lab=gn}
C {iopin.sym} -300 480 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 510 0 0 {name=p17 lab=vss}
T {fold sources} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=mps1 w=144u l=2u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=nd1}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {18 bias units (8u/2u) = 27.5 uA: 1.36 to 1.41 x (Itn + Itp) over the corners (R1)
gm/Id 16, moderate inv as the bias unit, Vdsat 0.14 V
finger and L of the unit} 110 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=mps2 w=144u l=2u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l5 lab=nd2}
C {lab_pin.sym} 1080 80 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 1120 50 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1120 80 0 1 {name=l8 lab=vdd}
T {twin of mps1, interdigitated with it} 1210 55 0 0 0.2 0.2 {}
T {PMOS cascodes} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=mpc1 w=120u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=lt}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vbpc}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=nc1}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {23.7 uA at mid, gm/Id 20, weak inv
Vdsat near its 4 UT floor, so gp keeps room at ff 70 C
L 1u: gm/gds 130; 24 fingers of 5u} 110 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=mpc2 w=120u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l13 lab=gp}
C {lab_pin.sym} 1080 300 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 1120 270 0 1 {name=l15 lab=nc2}
C {lab_pin.sym} 1120 300 0 1 {name=l16 lab=vdd}
T {twin of mpc1, drives gp} 1210 275 0 0 0.2 0.2 {}
T {NMOS cascodes} 0 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=mnc1 w=100u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=lb}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=pc1}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=vss}
T {23.7 uA at mid, gm/Id 25, weak inv
Vdsat 0.12 V, the least an NMOS reaches, for the gn floor
L 1u: gm/gds 21; 20 fingers of 5u} 110 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=mnc2 w=100u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 1080 520 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 1120 550 0 1 {name=l23 lab=pc2}
C {lab_pin.sym} 1120 520 0 1 {name=l24 lab=vss}
T {twin of mnc1, drives gn} 1210 495 0 0 0.2 0.2 {}
T {wide swing mirror} 0 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=mns1 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l25 lab=pd1}
C {lab_pin.sym} -20 740 0 0 {name=l26 lab=lb}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l28 lab=vss}
T {30 uA at mid, gm/Id 9, strong inv
Vgs 0.42 V holds its own Vdsat and the cascode's, and equals gn,
so the left branch copies the right
L 4u for matching: WL 64 um2; mirror pole near 30 MHz} 110 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=mns2 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 710 0 1 {name=l29 lab=pd2}
C {lab_pin.sym} 1080 740 0 0 {name=l30 lab=lb}
C {lab_pin.sym} 1120 770 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 740 0 1 {name=l32 lab=vss}
T {twin of mns1, interdigitated with it} 1210 715 0 0 0.2 0.2 {}
