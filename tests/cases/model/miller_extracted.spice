* classab Miller path, extracted style with renumbered devices and one capacitor a side
.subckt classab lt lb gp gn out vbn vbp vdd vss
X0 vss gn out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.8u pre_layout=0
X16 out net_4 cap_cmim l=15.9u
+ w=15.9u
X53 net_9 gn vss rppd l=36u w=1u
X54 out net_9 cap_cmim l=15.9u w=15.9u
X75 gp net_4 vss rppd l=36u w=1u
Cw4 net_4 out 5.98e-15
.ends classab
