v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
T {@symname} -40 -170 0 0 0.3 0.3 {}
T {@name} -40 150 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=lt dir=inout sim_pinnumber=1}
T {lt} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=lb dir=inout sim_pinnumber=2}
T {lb} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=gp dir=inout sim_pinnumber=3}
T {gp} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gn dir=inout sim_pinnumber=4}
T {gn} -75 -36 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=out dir=inout sim_pinnumber=5}
T {out} -75 -6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn dir=inout sim_pinnumber=6}
T {vbn} -75 24 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=inout sim_pinnumber=7}
T {vbp} -75 54 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdd dir=inout sim_pinnumber=8}
T {vdd} -75 84 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout sim_pinnumber=9}
T {vss} -75 114 0 0 0.2 0.2 {}
