v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopclk: chopper phase generator} -300 -260 0 0 0.6 0.6 {}
C {iopin.sym} -300 30 0 0 {name=p1 lab=chop}
C {iopin.sym} -300 60 0 0 {name=p2 lab=enb}
C {iopin.sym} -300 90 0 0 {name=p3 lab=ia}
C {iopin.sym} -300 120 0 0 {name=p4 lab=iab}
C {iopin.sym} -300 150 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 180 0 0 {name=p6 lab=ibb}
C {iopin.sym} -300 210 0 0 {name=p7 lab=fa}
C {iopin.sym} -300 240 0 0 {name=p8 lab=fab}
C {iopin.sym} -300 270 0 0 {name=p9 lab=fb}
C {iopin.sym} -300 300 0 0 {name=p10 lab=fbb}
C {iopin.sym} -300 330 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p12 lab=vss}
T {Enable and input gate} 0 -200 0 0 0.4 0.4 {}
T {en low holds cb at vdd, so every node after it rests in phase A.
mnchop sits next to vss: asleep, gx stays discharged and a running chop
moves only the gates of mpchop and mnchop.} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -20 0 0 {name=mpen w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -20 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 40 10 0 1 {name=l3 lab=en}
C {lab_pin.sym} 40 -20 0 1 {name=l4 lab=vdd}
T {static while running, so minimum drive} 130 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 100 0 0 {name=mnen w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 70 0 1 {name=l5 lab=en}
C {lab_pin.sym} 0 100 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 40 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 220 0 0 {name=mpchop w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=l10 lab=chop}
C {lab_pin.sym} 40 250 0 1 {name=l11 lab=cb}
C {lab_pin.sym} 40 220 0 1 {name=l12 lab=vdd}
T {chop takes 9.4 fC an edge at tt,
its 5 fF of wire included} 130 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 340 0 0 {name=mpgate w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 340 0 0 {name=l14 lab=en}
C {lab_pin.sym} 40 370 0 1 {name=l15 lab=cb}
C {lab_pin.sym} 40 340 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 460 0 0 {name=mngate w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 430 0 1 {name=l17 lab=cb}
C {lab_pin.sym} 0 460 0 0 {name=l18 lab=en}
C {lab_pin.sym} 40 490 0 1 {name=l19 lab=gx}
C {lab_pin.sym} 40 460 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 580 0 0 {name=mnchop w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 550 0 1 {name=l21 lab=gx}
C {lab_pin.sym} 0 580 0 0 {name=l22 lab=chop}
C {lab_pin.sym} 40 610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 40 580 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 700 0 0 {name=mpbuf w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 670 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 700 0 0 {name=l26 lab=cb}
C {lab_pin.sym} 40 730 0 1 {name=l27 lab=ck}
C {lab_pin.sym} 40 700 0 1 {name=l28 lab=vdd}
T {ck = chop, drives both copies} 130 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 820 0 0 {name=mnbuf w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 790 0 1 {name=l29 lab=ck}
C {lab_pin.sym} 0 820 0 0 {name=l30 lab=cb}
C {lab_pin.sym} 40 850 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 40 820 0 1 {name=l32 lab=vss}
T {Early copy} 1100 -200 0 0 0.4 0.4 {}
T {two inverters, the same as the squaring pair
after the late stages, so the copies differ
only by the slow stages} 1100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -20 0 0 {name=mpe1 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -50 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 -20 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1140 10 0 1 {name=l35 lab=eb}
C {lab_pin.sym} 1140 -20 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=mne1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l37 lab=eb}
C {lab_pin.sym} 1100 100 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1140 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1140 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=mpe2 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l42 lab=eb}
C {lab_pin.sym} 1140 250 0 1 {name=l43 lab=e}
C {lab_pin.sym} 1140 220 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=mne2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 310 0 1 {name=l45 lab=e}
C {lab_pin.sym} 1100 340 0 0 {name=l46 lab=eb}
C {lab_pin.sym} 1140 370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1140 340 0 1 {name=l48 lab=vss}
T {Late copy} 2200 -200 0 0 0.4 0.4 {}
T {Two slow stages set the 4.2 to 5.8 ns between the copies over the corners,
which is the dead time and the overlap. Each MOS capacitor rests at Vgs = 0
while asleep (PMOS on d1, which rests high; NMOS on d2, which rests low),
so neither draws gate current then.} 2200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 0 0 0 {name=mpd1 w=0.75u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2200 0 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 2240 30 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 2240 0 0 1 {name=l52 lab=vdd}
T {0.75u against mnd2 0.15u/0.3u balances
the two chop edges to 0.1 ns at tt} 2330 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 120 0 0 {name=mnd1a w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 90 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 2200 120 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 2240 150 0 1 {name=l55 lab=sx}
C {lab_pin.sym} 2240 120 0 1 {name=l56 lab=vss}
T {off while asleep: two in series
for the stack effect} 2330 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 240 0 0 {name=mnd1b w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 210 0 1 {name=l57 lab=sx}
C {lab_pin.sym} 2200 240 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 2240 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2240 240 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 360 0 0 {name=mcap1 w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2200 360 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 2240 390 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2240 360 0 1 {name=l64 lab=vdd}
T {about 45 fF in inversion} 2330 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 480 0 0 {name=mpd2 w=0.6u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2200 480 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 2240 510 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 2240 480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 600 0 0 {name=mnd2 w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 570 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 2200 600 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 2240 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2240 600 0 1 {name=l72 lab=vss}
T {on while asleep: small gate area,
a 0.48u/2u drew 4.5 nA of gate current at ff_hot} 2330 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 720 0 0 {name=mcap2 w=2u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 690 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2200 720 0 0 {name=l74 lab=d2}
C {lab_pin.sym} 2240 750 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2240 720 0 1 {name=l76 lab=vss}
T {about 45 fF in inversion} 2330 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 840 0 0 {name=mpl1 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 810 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2200 840 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 2240 870 0 1 {name=l79 lab=lb}
C {lab_pin.sym} 2240 840 0 1 {name=l80 lab=vdd}
T {squares the slow edge of d2} 2330 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 960 0 0 {name=mnl1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 930 0 1 {name=l81 lab=lb}
C {lab_pin.sym} 2200 960 0 0 {name=l82 lab=d2}
C {lab_pin.sym} 2240 990 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2240 960 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1080 0 0 {name=mpl2 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1050 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2200 1080 0 0 {name=l86 lab=lb}
C {lab_pin.sym} 2240 1110 0 1 {name=l87 lab=l}
C {lab_pin.sym} 2240 1080 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1200 0 0 {name=mnl2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 1 {name=l89 lab=l}
C {lab_pin.sym} 2200 1200 0 0 {name=l90 lab=lb}
C {lab_pin.sym} 2240 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2240 1200 0 1 {name=l92 lab=vss}
T {Phase logic} 3300 -200 0 0 0.4 0.4 {}
T {n = NOR(e, l) is ia and fbb, d = NAND(e, l) is ibb and fa.
Every phase comes from these two nodes, so the input dead time
and the fold overlap are the same interval at each edge.
The late input l is next to the output in both stacks.} 3300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 0 0 0 {name=mpnor1 w=2.4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -30 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3300 0 0 0 {name=l94 lab=e}
C {lab_pin.sym} 3340 30 0 1 {name=l95 lab=nx}
C {lab_pin.sym} 3340 0 0 1 {name=l96 lab=vdd}
T {series pair, 4 x the NMOS width} 3430 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 120 0 0 {name=mpnor2 w=2.4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 90 0 1 {name=l97 lab=nx}
C {lab_pin.sym} 3300 120 0 0 {name=l98 lab=l}
C {lab_pin.sym} 3340 150 0 1 {name=l99 lab=n}
C {lab_pin.sym} 3340 120 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 240 0 0 {name=mnnor1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 210 0 1 {name=l101 lab=n}
C {lab_pin.sym} 3300 240 0 0 {name=l102 lab=e}
C {lab_pin.sym} 3340 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3340 240 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 360 0 0 {name=mnnor2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 330 0 1 {name=l105 lab=n}
C {lab_pin.sym} 3300 360 0 0 {name=l106 lab=l}
C {lab_pin.sym} 3340 390 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3340 360 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 480 0 0 {name=mpnand1 w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 450 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3300 480 0 0 {name=l110 lab=e}
C {lab_pin.sym} 3340 510 0 1 {name=l111 lab=d}
C {lab_pin.sym} 3340 480 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 600 0 0 {name=mpnand2 w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3300 600 0 0 {name=l114 lab=l}
C {lab_pin.sym} 3340 630 0 1 {name=l115 lab=d}
C {lab_pin.sym} 3340 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 720 0 0 {name=mnnand2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 690 0 1 {name=l117 lab=d}
C {lab_pin.sym} 3300 720 0 0 {name=l118 lab=l}
C {lab_pin.sym} 3340 750 0 1 {name=l119 lab=dx}
C {lab_pin.sym} 3340 720 0 1 {name=l120 lab=vss}
T {series pair, twice the NOR NMOS} 3430 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 840 0 0 {name=mnnand1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 810 0 1 {name=l121 lab=dx}
C {lab_pin.sym} 3300 840 0 0 {name=l122 lab=e}
C {lab_pin.sym} 3340 870 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3340 840 0 1 {name=l124 lab=vss}
T {Splitters} 4400 -200 0 0 0.4 0.4 {}
T {Each node feeds an inverter for its true lines and an always-on
transmission gate for its complements. The gate matches one inverter
delay, so each true and complement pair leaves within 40 ps.} 4400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -20 0 0 {name=mppn w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 -50 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 4400 -20 0 0 {name=l126 lab=n}
C {lab_pin.sym} 4440 10 0 1 {name=l127 lab=pn}
C {lab_pin.sym} 4440 -20 0 1 {name=l128 lab=vdd}
T {drives ia and fbb} 4530 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 100 0 0 {name=mnpn w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 70 0 1 {name=l129 lab=pn}
C {lab_pin.sym} 4400 100 0 0 {name=l130 lab=n}
C {lab_pin.sym} 4440 130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 4440 100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 220 0 0 {name=mntgn w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 190 0 1 {name=l133 lab=n}
C {lab_pin.sym} 4400 220 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 4440 250 0 1 {name=l135 lab=pnb}
C {lab_pin.sym} 4440 220 0 1 {name=l136 lab=vss}
T {drives iab and fb} 4530 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 340 0 0 {name=mptgn w=2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 310 0 1 {name=l137 lab=pnb}
C {lab_pin.sym} 4400 340 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 4440 370 0 1 {name=l139 lab=n}
C {lab_pin.sym} 4440 340 0 1 {name=l140 lab=vdd}
T {2u sets the match on a rising n:
1.2u left 53 ps} 4530 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 460 0 0 {name=mppd w=1.8u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 4400 460 0 0 {name=l142 lab=d}
C {lab_pin.sym} 4440 490 0 1 {name=l143 lab=pd}
C {lab_pin.sym} 4440 460 0 1 {name=l144 lab=vdd}
T {drives ibb and fa} 4530 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 580 0 0 {name=mnpd w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 550 0 1 {name=l145 lab=pd}
C {lab_pin.sym} 4400 580 0 0 {name=l146 lab=d}
C {lab_pin.sym} 4440 610 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4440 580 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 700 0 0 {name=mntgd w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 670 0 1 {name=l149 lab=d}
C {lab_pin.sym} 4400 700 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 4440 730 0 1 {name=l151 lab=pdb}
C {lab_pin.sym} 4440 700 0 1 {name=l152 lab=vss}
T {drives ib and fab} 4530 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 820 0 0 {name=mptgd w=2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 790 0 1 {name=l153 lab=pdb}
C {lab_pin.sym} 4400 820 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 4440 850 0 1 {name=l155 lab=d}
C {lab_pin.sym} 4440 820 0 1 {name=l156 lab=vdd}
T {Phase drivers} 5500 -200 0 0 0.4 0.4 {}
T {150 fF of switch gates and 20 fF of line: 0.44 to 0.79 ns edges
over the corners. PMOS at L 0.2u leaks a fifth of what 0.13u does;
3u in two fingers makes the rise match the fall.} 5500 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 -20 0 0 {name=mpia w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 -50 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 5500 -20 0 0 {name=l158 lab=pn}
C {lab_pin.sym} 5540 10 0 1 {name=l159 lab=ia}
C {lab_pin.sym} 5540 -20 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 100 0 0 {name=mnia w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 70 0 1 {name=l161 lab=ia}
C {lab_pin.sym} 5500 100 0 0 {name=l162 lab=pn}
C {lab_pin.sym} 5540 130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 5540 100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 220 0 0 {name=mpfbb w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 190 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 5500 220 0 0 {name=l166 lab=pn}
C {lab_pin.sym} 5540 250 0 1 {name=l167 lab=fbb}
C {lab_pin.sym} 5540 220 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 340 0 0 {name=mnfbb w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 310 0 1 {name=l169 lab=fbb}
C {lab_pin.sym} 5500 340 0 0 {name=l170 lab=pn}
C {lab_pin.sym} 5540 370 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 5540 340 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 460 0 0 {name=mpiab w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 430 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 5500 460 0 0 {name=l174 lab=pnb}
C {lab_pin.sym} 5540 490 0 1 {name=l175 lab=iab}
C {lab_pin.sym} 5540 460 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 580 0 0 {name=mniab w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 550 0 1 {name=l177 lab=iab}
C {lab_pin.sym} 5500 580 0 0 {name=l178 lab=pnb}
C {lab_pin.sym} 5540 610 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 5540 580 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 700 0 0 {name=mpfb w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 670 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 5500 700 0 0 {name=l182 lab=pnb}
C {lab_pin.sym} 5540 730 0 1 {name=l183 lab=fb}
C {lab_pin.sym} 5540 700 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 820 0 0 {name=mnfb w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 790 0 1 {name=l185 lab=fb}
C {lab_pin.sym} 5500 820 0 0 {name=l186 lab=pnb}
C {lab_pin.sym} 5540 850 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 5540 820 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 940 0 0 {name=mpibb w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 910 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 5500 940 0 0 {name=l190 lab=pd}
C {lab_pin.sym} 5540 970 0 1 {name=l191 lab=ibb}
C {lab_pin.sym} 5540 940 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 1060 0 0 {name=mnibb w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 1030 0 1 {name=l193 lab=ibb}
C {lab_pin.sym} 5500 1060 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 5540 1090 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 5540 1060 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 1180 0 0 {name=mpfa w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 1150 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 5500 1180 0 0 {name=l198 lab=pd}
C {lab_pin.sym} 5540 1210 0 1 {name=l199 lab=fa}
C {lab_pin.sym} 5540 1180 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 1300 0 0 {name=mnfa w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 1270 0 1 {name=l201 lab=fa}
C {lab_pin.sym} 5500 1300 0 0 {name=l202 lab=pd}
C {lab_pin.sym} 5540 1330 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 5540 1300 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 1420 0 0 {name=mpib w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 1390 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 5500 1420 0 0 {name=l206 lab=pdb}
C {lab_pin.sym} 5540 1450 0 1 {name=l207 lab=ib}
C {lab_pin.sym} 5540 1420 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 1540 0 0 {name=mnib w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 1510 0 1 {name=l209 lab=ib}
C {lab_pin.sym} 5500 1540 0 0 {name=l210 lab=pdb}
C {lab_pin.sym} 5540 1570 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 5540 1540 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 1660 0 0 {name=mpfab w=3u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 1630 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 5500 1660 0 0 {name=l214 lab=pdb}
C {lab_pin.sym} 5540 1690 0 1 {name=l215 lab=fab}
C {lab_pin.sym} 5540 1660 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 1780 0 0 {name=mnfab w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 1750 0 1 {name=l217 lab=fab}
C {lab_pin.sym} 5500 1780 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 5540 1810 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 5540 1780 0 1 {name=l220 lab=vss}
T {Wire loads} 6600 -200 0 0 0.4 0.4 {}
T {estimates for a compact drawn cell: 1 to 3 fF inside,
5 fF on the pins, 20 fF on each phase line
(runs to chopin or chopfold)} 6600 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6600 -20 0 0 {name=cchop model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6600 -50 0 0 {name=l221 lab=chop}
C {lab_pin.sym} 6600 10 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 80 0 0 {name=cenb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6600 50 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 6600 110 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 180 0 0 {name=cen model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6600 150 0 0 {name=l225 lab=en}
C {lab_pin.sym} 6600 210 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 280 0 0 {name=ccb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6600 250 0 0 {name=l227 lab=cb}
C {lab_pin.sym} 6600 310 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 380 0 0 {name=cgx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 350 0 0 {name=l229 lab=gx}
C {lab_pin.sym} 6600 410 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 480 0 0 {name=cck model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 450 0 0 {name=l231 lab=ck}
C {lab_pin.sym} 6600 510 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 580 0 0 {name=ceb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 550 0 0 {name=l233 lab=eb}
C {lab_pin.sym} 6600 610 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 680 0 0 {name=ce model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 650 0 0 {name=l235 lab=e}
C {lab_pin.sym} 6600 710 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 780 0 0 {name=cd1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6600 750 0 0 {name=l237 lab=d1}
C {lab_pin.sym} 6600 810 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 880 0 0 {name=csx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 850 0 0 {name=l239 lab=sx}
C {lab_pin.sym} 6600 910 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 980 0 0 {name=cd2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6600 950 0 0 {name=l241 lab=d2}
C {lab_pin.sym} 6600 1010 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1080 0 0 {name=clb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 1050 0 0 {name=l243 lab=lb}
C {lab_pin.sym} 6600 1110 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1180 0 0 {name=cl model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1150 0 0 {name=l245 lab=l}
C {lab_pin.sym} 6600 1210 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1280 0 0 {name=cnx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 1250 0 0 {name=l247 lab=nx}
C {lab_pin.sym} 6600 1310 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1380 0 0 {name=cn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1350 0 0 {name=l249 lab=n}
C {lab_pin.sym} 6600 1410 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1480 0 0 {name=cdx model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6600 1450 0 0 {name=l251 lab=dx}
C {lab_pin.sym} 6600 1510 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1580 0 0 {name=cd model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1550 0 0 {name=l253 lab=d}
C {lab_pin.sym} 6600 1610 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1680 0 0 {name=cpn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1650 0 0 {name=l255 lab=pn}
C {lab_pin.sym} 6600 1710 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1780 0 0 {name=cpnb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1750 0 0 {name=l257 lab=pnb}
C {lab_pin.sym} 6600 1810 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1880 0 0 {name=cpd model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1850 0 0 {name=l259 lab=pd}
C {lab_pin.sym} 6600 1910 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 1980 0 0 {name=cpdb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6600 1950 0 0 {name=l261 lab=pdb}
C {lab_pin.sym} 6600 2010 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2080 0 0 {name=cia model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2050 0 0 {name=l263 lab=ia}
C {lab_pin.sym} 6600 2110 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2180 0 0 {name=ciab model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2150 0 0 {name=l265 lab=iab}
C {lab_pin.sym} 6600 2210 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2280 0 0 {name=cib model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2250 0 0 {name=l267 lab=ib}
C {lab_pin.sym} 6600 2310 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2380 0 0 {name=cibb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2350 0 0 {name=l269 lab=ibb}
C {lab_pin.sym} 6600 2410 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2480 0 0 {name=cfa model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2450 0 0 {name=l271 lab=fa}
C {lab_pin.sym} 6600 2510 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2580 0 0 {name=cfab model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2550 0 0 {name=l273 lab=fab}
C {lab_pin.sym} 6600 2610 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2680 0 0 {name=cfb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2650 0 0 {name=l275 lab=fb}
C {lab_pin.sym} 6600 2710 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6600 2780 0 0 {name=cfbb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 2750 0 0 {name=l277 lab=fbb}
C {lab_pin.sym} 6600 2810 0 0 {name=l278 lab=vss}
