* cells of the chopnoise cases

* input chopper: its switches reach only the gate nets
.subckt chopswitch inp inn ga gb phase vdd vss
xs1 ga phase inp vss sg13_lv_nmos w=1u l=0.13u
xs2 gb phase
+ inn vss sg13_lv_nmos w=1u l=0.13u
.ends chopswitch

* input pairs: drains (and one source) reach the fold nets only through the ports
.subckt pairs ga gb vbn d1 d2 d3 d4 vdd vss
xm1 d1 ga tail vss sg13_lv_nmos w=4u l=1u
xm2 tail gb d2 vss sg13_lv_nmos w = 4u l = 1u
xm3 d3 ga ptail vdd sg13_lv_pmos w=8u l=1u ; pmos pair
xm4 d4 gb ptail vdd sg13_lv_pmos w=8u l=1u
xtail tail vbn vss vss sg13_lv_nmos w=2u l=2u
xptail ptail vss vdd vdd sg13_lv_pmos w=2u l=2u
.ends pairs

* fold: sources and switch on the fold nets, cascode and gain device off them
.subckt fold nd1 nd2 pd1 pd2 nc1 vbp out vdd vss
xsrc1 nd1 vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsw1 nd1 vss nc1 vdd sg13_lv_pmos w=2u l=0.13u
xcas1 out vbp nc1 vdd sg13_lv_pmos w=4u l=0.5u
xg out nd2 vss vss sg13_lv_nmos w=2u l=0.5u
r1 nd2 vdd 100k
xrp pd1 vss vss rppd w=0.5u l=5u
.ends fold
