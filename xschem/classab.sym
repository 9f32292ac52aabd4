v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -20 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 225 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lt dir=inout sim_pinnumber=1}
T {lt} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=lb dir=inout sim_pinnumber=2}
T {lb} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gp dir=inout sim_pinnumber=3}
T {gp} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gn dir=inout sim_pinnumber=4}
T {gn} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=out dir=inout sim_pinnumber=5}
T {out} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbn dir=inout sim_pinnumber=6}
T {vbn} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbp dir=inout sim_pinnumber=7}
T {vbp} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=enb dir=inout sim_pinnumber=8}
T {enb} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=enp dir=inout sim_pinnumber=9}
T {enp} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vdd dir=inout sim_pinnumber=10}
T {vdd} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout sim_pinnumber=11}
T {vss} -75 194 0 0 0.2 0.2 {}
