v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta multiplier reference and cascode bias} -400 -680 0 0 0.6 0.6 {}
T {Beta multiplier core} -40 -530 0 0 0.45 0.45 {}
T {Start-up} 1060 -530 0 0 0.45 0.45 {}
T {Bias outputs} -40 50 0 0 0.45 0.45 {}
T {Wire loads} -40 480 0 0 0.45 0.45 {}
C {iopin.sym} -380 -430 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -370 0 0 {name=p3 lab=vbn}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -380 -310 0 0 {name=p5 lab=vbp}
C {iopin.sym} -380 -280 0 0 {name=p6 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=p8 lab=pb}
C {lab_pin.sym} 20 -370 0 1 {name=p9 lab=pb}
C {lab_pin.sym} 20 -400 0 1 {name=p10 lab=vdd}
T {mirror diode, 2.1 uA, gm/Id 14.5, moderate inv
4u fingers and L 2u as every vbp unit: gm/gds 200} 110 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=p12 lab=pb}
C {lab_pin.sym} 520 -370 0 1 {name=p13 lab=nb1}
C {lab_pin.sym} 520 -400 0 1 {name=p14 lab=vdd}
T {1:1 with M3, closes the loop
Vsd 0.91 V against 0.44 V costs 2% (gm/gds 480)} 610 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p15 lab=pb}
C {lab_pin.sym} -20 -200 0 0 {name=p16 lab=nb1}
C {lab_pin.sym} 20 -170 0 1 {name=p17 lab=nr}
C {lab_pin.sym} 20 -200 0 1 {name=p18 lab=vss}
T {K = 8: 16 fingers of 2u against 2 in M1
2.1 uA, gm/Id 28, weak inv: dVgs 91 mV on R1} 110 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=p19 lab=nb1}
C {lab_pin.sym} 480 -200 0 0 {name=p20 lab=nb1}
C {lab_pin.sym} 520 -170 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=p22 lab=vss}
T {2.2 uA, gm/Id 18, moderate inv
2u fingers as M2 and every vbn unit; L 2u for gds} 610 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=R1 w=1u l=165u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 1 {name=p23 lab=nr}
C {lab_pin.sym} 20 -30 0 1 {name=p24 lab=vss}
T {42.7 kohm on rppd (low TC) sets 2.1 uA from dVgs
w 1u keeps the edge term under 1%; corners move it 10%} 110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MS4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=p26 lab=ms}
C {lab_pin.sym} 1120 -370 0 1 {name=p27 lab=ms}
C {lab_pin.sym} 1120 -400 0 1 {name=p28 lab=vdd}
T {diode drop lifts ms, so MS2 cuts off
when nb1 rises; L 40u for nA currents} 1210 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=MS2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=p29 lab=ms}
C {lab_pin.sym} 1080 -250 0 0 {name=p30 lab=nb1}
C {lab_pin.sym} 1120 -220 0 1 {name=p31 lab=su}
C {lab_pin.sym} 1120 -250 0 1 {name=p32 lab=vdd}
T {pull-up on su: 3 to 24 nA at zero current
2 nA (0.1% of the reference) once nb1 is up} 1210 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=p33 lab=su}
C {lab_pin.sym} 1080 -100 0 0 {name=p34 lab=nb1}
C {lab_pin.sym} 1120 -70 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=p36 lab=vss}
T {holds su under 1 mV once nb1 is up
weak inv, still sinks 100 x the pull-up at ff} 1210 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=p37 lab=pb}
C {lab_pin.sym} 1580 -100 0 0 {name=p38 lab=su}
C {lab_pin.sym} 1620 -70 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=p40 lab=vss}
T {pulls pb low while su is high
w 0.5u: light gate on su, 4 nA off at ff 70 C} 1710 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=p42 lab=pb}
C {lab_pin.sym} 20 180 0 1 {name=p43 lab=vbn}
C {lab_pin.sym} 20 150 0 1 {name=p44 lab=vdd}
T {1:1 copy of the reference, 2.2 uA
keeps vbn loads out of the loop} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M6 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=p45 lab=vbn}
C {lab_pin.sym} -20 350 0 0 {name=p46 lab=vbn}
C {lab_pin.sym} 20 380 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=p48 lab=vss}
T {vbn diode: 2 units of w 2u l 2u
1.1 uA a unit, gm/Id 18, Vgs 0.29 V} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=p50 lab=vbp}
C {lab_pin.sym} 520 180 0 1 {name=p51 lab=vbp}
C {lab_pin.sym} 520 150 0 1 {name=p52 lab=vdd}
T {vbp diode: 2 units of w 4u l 2u
1.35 uA a unit, gm/Id 13, Vsg 0.46 V} 610 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=p53 lab=vbp}
C {lab_pin.sym} 480 350 0 0 {name=p54 lab=vbn}
C {lab_pin.sym} 520 380 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=p56 lab=vss}
T {2 vbn units, 2.7 uA: Vds 0.74 V
against 0.29 V in M6 adds 23% (gm/gds 30)} 610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M10 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=p58 lab=vbpc}
C {lab_pin.sym} 1020 180 0 1 {name=p59 lab=vbpc}
C {lab_pin.sym} 1020 150 0 1 {name=p60 lab=vdd}
T {vbpc diode, strong inv (gm/Id 5)
W/L 1/5 gives Vsg 0.71 V: sources keep 0.21 V} 1110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=p61 lab=vbpc}
C {lab_pin.sym} 980 350 0 0 {name=p62 lab=vbn}
C {lab_pin.sym} 1020 380 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=p64 lab=vss}
T {1 vbn unit, 1.2 uA into M10} 1110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=p66 lab=vbp}
C {lab_pin.sym} 1520 180 0 1 {name=p67 lab=vbnc}
C {lab_pin.sym} 1520 150 0 1 {name=p68 lab=vdd}
T {1 vbp unit, 1.36 uA into M12} 1610 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=M12 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=p69 lab=vbnc}
C {lab_pin.sym} 1480 350 0 0 {name=p70 lab=vbnc}
C {lab_pin.sym} 1520 380 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=p72 lab=vss}
T {vbnc diode, strong inv (gm/Id 6)
W/L 0.5/6 gives Vgs 0.52 V: sinks keep 0.2 V} 1610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=p73 lab=nb1}
C {lab_pin.sym} 0 610 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 580 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 550 0 0 {name=p75 lab=pb}
C {lab_pin.sym} 150 610 0 0 {name=p76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 580 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 550 0 0 {name=p77 lab=nr}
C {lab_pin.sym} 300 610 0 0 {name=p78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 580 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 550 0 0 {name=p79 lab=su}
C {lab_pin.sym} 450 610 0 0 {name=p80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 580 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 550 0 0 {name=p81 lab=ms}
C {lab_pin.sym} 600 610 0 0 {name=p82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 580 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 550 0 0 {name=p83 lab=vbn}
C {lab_pin.sym} 750 610 0 0 {name=p84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 580 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 550 0 0 {name=p85 lab=vbp}
C {lab_pin.sym} 900 610 0 0 {name=p86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 580 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1050 550 0 0 {name=p87 lab=vbnc}
C {lab_pin.sym} 1050 610 0 0 {name=p88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 580 0 0 {name=C9 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 550 0 0 {name=p89 lab=vbpc}
C {lab_pin.sym} 1200 610 0 0 {name=p90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 580 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 550 0 0 {name=p91 lab=vdd}
C {lab_pin.sym} 1350 610 0 0 {name=p92 lab=vss}
T {core nets 1 to 5 fF (short, inside the cell)
outputs 15 to 30 fF (routes to two or three blocks)} 1450 560 0 0 0.2 0.2 {}
