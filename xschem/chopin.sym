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
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 205 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=inout sim_pinnumber=1}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=inout sim_pinnumber=2}
T {inn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ga dir=inout sim_pinnumber=3}
T {ga} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gb dir=inout sim_pinnumber=4}
T {gb} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ia dir=inout sim_pinnumber=5}
T {ia} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=iab dir=inout sim_pinnumber=6}
T {iab} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib dir=inout sim_pinnumber=7}
T {ib} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibb dir=inout sim_pinnumber=8}
T {ibb} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout sim_pinnumber=9}
T {vdd} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout sim_pinnumber=10}
T {vss} -75 174 0 0 0.2 0.2 {}
