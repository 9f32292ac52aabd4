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
T {Cascode bias from replicas} 960 50 0 0 0.45 0.45 {}
C {iopin.sym} -380 -430 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -370 0 0 {name=p3 lab=vbn}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -380 -310 0 0 {name=p5 lab=vbp}
C {iopin.sym} -380 -280 0 0 {name=p6 lab=vbpc}
C {iopin.sym} -380 -250 0 0 {name=p135 lab=en}
C {iopin.sym} -380 -220 0 0 {name=p136 lab=enb}
C {iopin.sym} -380 -190 0 0 {name=p137 lab=enp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=p8 lab=pb}
C {lab_pin.sym} 20 -370 0 1 {name=p9 lab=pb}
C {lab_pin.sym} 20 -400 0 1 {name=p10 lab=vdd}
T {mirror diode, 2.3 uA, gm/Id 18, weak inv
8u fingers and L 2u as every vbp unit: gm/gds 250} 110 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=p12 lab=pb}
C {lab_pin.sym} 520 -370 0 1 {name=p13 lab=nb1}
C {lab_pin.sym} 520 -400 0 1 {name=p14 lab=vdd}
T {1:1 with M3, closes the loop
Vsd 0.95 V against 0.40 V costs 2% (gm/gds 610)} 610 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p15 lab=m2d}
C {lab_pin.sym} -20 -200 0 0 {name=p16 lab=nb1}
C {lab_pin.sym} 20 -170 0 1 {name=p17 lab=nr}
C {lab_pin.sym} 20 -200 0 1 {name=p18 lab=vss}
T {K = 8: 16 fingers of 4u against 2 in M1
2.3 uA, gm/Id 30, weak inv: dVgs 83 mV on R1} 110 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=p19 lab=nb1}
C {lab_pin.sym} 480 -200 0 0 {name=p20 lab=nb1}
C {lab_pin.sym} 520 -170 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=p22 lab=vss}
T {2.4 uA, gm/Id 21, weak inv
4u fingers as M2 and every vbn unit; L 2u for gds} 610 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=R1a w=1u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 1 {name=p23 lab=nr}
C {lab_pin.sym} 20 -30 0 1 {name=p198 lab=nr1}
C {sg13g2_pr/rppd.sym} 130 -60 0 0 {name=R1b w=1u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -90 0 1 {name=p199 lab=nr1}
C {lab_pin.sym} 130 -30 0 1 {name=p200 lab=nr2}
C {sg13g2_pr/rppd.sym} 240 -60 0 0 {name=R1c w=1u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -90 0 1 {name=p201 lab=nr2}
C {lab_pin.sym} 240 -30 0 1 {name=p202 lab=nr3}
C {sg13g2_pr/rppd.sym} 350 -60 0 0 {name=R1d w=1u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -90 0 1 {name=p203 lab=nr3}
C {lab_pin.sym} 350 -30 0 1 {name=p24 lab=vss}
T {R1, 36 kohm on rppd (low TC) sets 2.3 uA from dVgs
w 1u keeps the edge term under 1%; corners move it 10%
drawn as four straight 34.8u segments in series (R1a..R1d),
the height the cell has beside its rows; the three extra pairs
of heads add 210 ohm, which 0.8u less body takes back:
36.26 kohm as the one 140u segment (rppd value formula)} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MS4 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=p25 lab=sh}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=p42 lab=pb}
C {lab_pin.sym} 20 180 0 1 {name=p43 lab=vbn}
C {lab_pin.sym} 20 150 0 1 {name=p44 lab=vdd}
T {1:1 copy of the reference, 2.4 uA
keeps vbn loads out of the loop} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=p45 lab=vbn}
C {lab_pin.sym} -20 350 0 0 {name=p46 lab=vbn}
C {lab_pin.sym} 20 380 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=p48 lab=vss}
T {vbn diode: 2 units of w 4u l 2u
1.2 uA a unit, gm/Id 21, Vgs 0.25 V} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M8 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=p50 lab=vbp}
C {lab_pin.sym} 520 180 0 1 {name=p51 lab=vbp}
C {lab_pin.sym} 520 150 0 1 {name=p52 lab=vdd}
T {vbp diode: 2 units of w 8u l 2u
1.6 uA a unit, gm/Id 16, Vsg 0.42 V} 610 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=p53 lab=vbp}
C {lab_pin.sym} 480 350 0 0 {name=p54 lab=vbn}
C {lab_pin.sym} 520 380 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=p56 lab=vss}
T {2 vbn units, 3.2 uA: Vds 0.78 V
against 0.25 V in M6 adds 33% (gm/gds 30)} 610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M11 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=p58 lab=vbp}
C {lab_pin.sym} 1020 180 0 1 {name=p59 lab=vbnc}
C {lab_pin.sym} 1020 150 0 1 {name=p60 lab=vdd}
T {2 vbp units, 3.2 uA into the vbnc stack} 1110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M12 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p61 lab=vbnc}
C {lab_pin.sym} 980 300 0 0 {name=p62 lab=vbnc}
C {lab_pin.sym} 1020 330 0 1 {name=p63 lab=nrep}
C {lab_pin.sym} 1020 300 0 1 {name=p64 lab=vss}
T {replica of the NMOS cascodes: 3 fingers of 5u/1u,
1.07 uA a finger against their 1.2 uA} 1110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=p65 lab=nrep}
C {lab_pin.sym} 980 450 0 0 {name=p66 lab=vbnc}
C {lab_pin.sym} 1020 480 0 1 {name=p67 lab=nrep1}
C {lab_pin.sym} 1020 450 0 1 {name=p68 lab=vss}
T {four sink fingers (4u/4u) in series, gates on vbnc, in triode;
their drop sets nrep and so the sinks' Vds:
0.23 V at tt, 0.19 V at ss_cold, 0.30 V at ff_hot} 1110 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=p69 lab=nrep1}
C {lab_pin.sym} 980 600 0 0 {name=p70 lab=vbnc}
C {lab_pin.sym} 1020 630 0 1 {name=p71 lab=nrep2}
C {lab_pin.sym} 1020 600 0 1 {name=p72 lab=vss}
T {as M13} 1110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=p73 lab=nrep2}
C {lab_pin.sym} 980 750 0 0 {name=p74 lab=vbnc}
C {lab_pin.sym} 1020 780 0 1 {name=p75 lab=nrep3}
C {lab_pin.sym} 1020 750 0 1 {name=p76 lab=vss}
T {as M13} 1110 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M16 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=p77 lab=nrep3}
C {lab_pin.sym} 980 900 0 0 {name=p78 lab=vbnc}
C {lab_pin.sym} 1020 930 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=p80 lab=vss}
T {as M13} 1110 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=M17 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 1680 150 0 0 {name=p82 lab=vbpc}
C {lab_pin.sym} 1720 180 0 1 {name=p83 lab=prep2}
C {lab_pin.sym} 1720 150 0 1 {name=p84 lab=vdd}
T {three source fingers (8u/2u) in series, gates on vbpc, in triode;
their drop sets vdd - prep and so the fold sources' Vsd:
0.17 V at tt, 0.14 V at ss_cold, 0.21 V at ff_hot} 1810 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M18 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=p85 lab=prep2}
C {lab_pin.sym} 1680 300 0 0 {name=p86 lab=vbpc}
C {lab_pin.sym} 1720 330 0 1 {name=p87 lab=prep1}
C {lab_pin.sym} 1720 300 0 1 {name=p88 lab=vdd}
T {as M17} 1810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M19 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=p89 lab=prep1}
C {lab_pin.sym} 1680 450 0 0 {name=p90 lab=vbpc}
C {lab_pin.sym} 1720 480 0 1 {name=p91 lab=prep}
C {lab_pin.sym} 1720 450 0 1 {name=p92 lab=vdd}
T {as M17} 1810 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=M10 l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=p93 lab=prep}
C {lab_pin.sym} 1680 600 0 0 {name=p94 lab=vbpc}
C {lab_pin.sym} 1720 630 0 1 {name=p95 lab=vbpc}
C {lab_pin.sym} 1720 600 0 1 {name=p96 lab=vdd}
T {replica of the PMOS cascodes: 3 fingers of 5u/1u,
0.98 uA a finger as theirs} 1810 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=p97 lab=vbpc}
C {lab_pin.sym} 1680 750 0 0 {name=p98 lab=vbn}
C {lab_pin.sym} 1720 780 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 1720 750 0 1 {name=p100 lab=vss}
T {2 vbn units, 2.9 uA from the vbpc stack} 1810 710 0 0 0.2 0.2 {}
T {Enable inverters} 2200 -530 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -400 0 0 {name=MI1P l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -430 0 1 {name=p138 lab=vdd}
C {lab_pin.sym} 2220 -400 0 0 {name=p139 lab=en}
C {lab_pin.sym} 2260 -370 0 1 {name=p140 lab=enb}
C {lab_pin.sym} 2260 -400 0 1 {name=p141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -250 0 0 {name=MI1N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -280 0 1 {name=p142 lab=enb}
C {lab_pin.sym} 2220 -250 0 0 {name=p143 lab=en}
C {lab_pin.sym} 2260 -220 0 1 {name=p144 lab=vss}
C {lab_pin.sym} 2260 -250 0 1 {name=p145 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -400 0 0 {name=MI2P l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -430 0 1 {name=p146 lab=vdd}
C {lab_pin.sym} 3020 -400 0 0 {name=p147 lab=enb}
C {lab_pin.sym} 3060 -370 0 1 {name=p148 lab=enp}
C {lab_pin.sym} 3060 -400 0 1 {name=p149 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -250 0 0 {name=MI2N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -280 0 1 {name=p150 lab=enp}
C {lab_pin.sym} 3020 -250 0 0 {name=p151 lab=enb}
C {lab_pin.sym} 3060 -220 0 1 {name=p152 lab=vss}
C {lab_pin.sym} 3060 -250 0 1 {name=p153 lab=vss}
T {en from the hub: 6:1 in W at one L puts the threshold at
0.59, 0.55 and 0.66 V at tt, ss_cold and ff_hot, near VDD/2} 2350 -440 0 0 0.2 0.2 {}
T {L 1u: 4 nA off at ff 70 C while en is low
enb edge 7 ns into 0.4 pF of classab clamps} 2350 -290 0 0 0.2 0.2 {}
T {as MI1P: enp follows enb 6 to 8 ns later} 3150 -440 0 0 0.2 0.2 {}
T {as MI1N; on while en is low, 0.5 um2 of gate on enb} 3150 -290 0 0 0.2 0.2 {}
T {Power-down} 2200 50 0 0 0.45 0.45 {}
T {every clamp and header takes enb or enp, never en,
so all let go at MI1's threshold on a slow en edge} 2200 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 150 0 0 {name=MH1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 120 0 1 {name=p154 lab=pb}
C {lab_pin.sym} 2220 150 0 0 {name=p155 lab=enb}
C {lab_pin.sym} 2260 180 0 1 {name=p156 lab=m2d}
C {lab_pin.sym} 2260 150 0 1 {name=p157 lab=pb}
T {M2's header: with pb clamped, M2 alone leaks 0.30 uA at ff 70 C
off, 2 nA; on, it drops 2 mV (iref -0.08% at most); bulk on pb} 2350 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 0 {name=MH2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=p158 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=p159 lab=enb}
C {lab_pin.sym} 2260 330 0 1 {name=p160 lab=sh}
C {lab_pin.sym} 2260 300 0 1 {name=p161 lab=vdd}
T {pull-up's header: cuts the 3 to 24 nA that would flow
into MC3 while en is low} 2350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 450 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 420 0 1 {name=p162 lab=vdd}
C {lab_pin.sym} 2220 450 0 0 {name=p163 lab=enp}
C {lab_pin.sym} 2260 480 0 1 {name=p164 lab=pb}
C {lab_pin.sym} 2260 450 0 1 {name=p165 lab=vdd}
T {pb to vdd: M3, M4 and M5 off
carries the MH1 and MS1 leakage, 6 nA at ff 70 C} 2350 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=MC6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 1 {name=p166 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=p167 lab=enp}
C {lab_pin.sym} 2260 630 0 1 {name=p168 lab=vbp}
C {lab_pin.sym} 2260 600 0 1 {name=p169 lab=vdd}
T {vbp to vdd: fold sources off
carries M7 off, 50 nA at ff 70 C, within the budget} 2350 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 750 0 0 {name=MC7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 720 0 1 {name=p170 lab=vdd}
C {lab_pin.sym} 2220 750 0 0 {name=p171 lab=enp}
C {lab_pin.sym} 2260 780 0 1 {name=p172 lab=vbpc}
C {lab_pin.sym} 2260 750 0 1 {name=p173 lab=vdd}
T {vbpc to vdd: PMOS cascodes off
carries M9 off, 50 nA at ff 70 C, within the budget} 2350 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 150 0 0 {name=MC2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 120 0 1 {name=p174 lab=nb1}
C {lab_pin.sym} 2920 150 0 0 {name=p175 lab=enb}
C {lab_pin.sym} 2960 180 0 1 {name=p176 lab=vss}
C {lab_pin.sym} 2960 150 0 1 {name=p177 lab=vss}
T {nb1 to vss: M1, M2 and MS3 off, MS2 on
0.3 um2 as every NMOS clamp: an on gate leaks 5 nA/um2 at ff 70 C} 3050 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 300 0 0 {name=MC3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 1 {name=p178 lab=su}
C {lab_pin.sym} 2920 300 0 0 {name=p179 lab=enb}
C {lab_pin.sym} 2960 330 0 1 {name=p180 lab=vss}
C {lab_pin.sym} 2960 300 0 1 {name=p181 lab=vss}
T {su to vss: MS1 off, so it never pulls pb against MC1} 3050 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 450 0 0 {name=MC4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 420 0 1 {name=p182 lab=vbn}
C {lab_pin.sym} 2920 450 0 0 {name=p183 lab=enb}
C {lab_pin.sym} 2960 480 0 1 {name=p184 lab=vss}
C {lab_pin.sym} 2960 450 0 1 {name=p185 lab=vss}
T {vbn to vss: tails and stack sinks off
off, 2 nA out of the vbn diode at ff 70 C (vbn -0.02%)} 3050 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 600 0 0 {name=MC5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=p186 lab=vbnc}
C {lab_pin.sym} 2920 600 0 0 {name=p187 lab=enb}
C {lab_pin.sym} 2960 630 0 1 {name=p188 lab=vss}
C {lab_pin.sym} 2960 600 0 1 {name=p189 lab=vss}
T {vbnc to vss: NMOS cascodes off} 3050 560 0 0 0.2 0.2 {}
