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
L 4 80 -20 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -20 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 285 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=nd1 dir=inout sim_pinnumber=1}
T {nd1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nd2 dir=inout sim_pinnumber=2}
T {nd2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nc1 dir=inout sim_pinnumber=3}
T {nc1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nc2 dir=inout sim_pinnumber=4}
T {nc2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pd1 dir=inout sim_pinnumber=5}
T {pd1} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=pd2 dir=inout sim_pinnumber=6}
T {pd2} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pc1 dir=inout sim_pinnumber=7}
T {pc1} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pc2 dir=inout sim_pinnumber=8}
T {pc2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=fa dir=inout sim_pinnumber=9}
T {fa} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=fab dir=inout sim_pinnumber=10}
T {fab} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=fb dir=inout sim_pinnumber=11}
T {fb} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=fbb dir=inout sim_pinnumber=12}
T {fbb} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vdd dir=inout sim_pinnumber=13}
T {vdd} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=vss dir=inout sim_pinnumber=14}
T {vss} -75 254 0 0 0.2 0.2 {}
