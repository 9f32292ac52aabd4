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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 165 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=chop dir=inout sim_pinnumber=1}
T {chop} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=enb dir=inout sim_pinnumber=2}
T {enb} -75 14 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vdd dir=inout sim_pinnumber=11}
T {vdd} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout sim_pinnumber=12}
T {vss} -75 114 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ia dir=inout sim_pinnumber=3}
T {ia} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=iab dir=inout sim_pinnumber=4}
T {iab} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ib dir=inout sim_pinnumber=5}
T {ib} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ibb dir=inout sim_pinnumber=6}
T {ibb} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=fa dir=inout sim_pinnumber=7}
T {fa} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=fab dir=inout sim_pinnumber=8}
T {fab} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=fb dir=inout sim_pinnumber=9}
T {fb} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=fbb dir=inout sim_pinnumber=10}
T {fbb} 75 134 0 1 0.2 0.2 {}
