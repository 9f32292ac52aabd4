v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vbn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbnc dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vbpc dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=enb dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=enp dir=inout}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {vbn} 75 -47 0 1 0.2 0.2 {}
T {vbnc} 75 -27 0 1 0.2 0.2 {}
T {vbp} 75 -7 0 1 0.2 0.2 {}
T {vbpc} 75 13 0 1 0.2 0.2 {}
T {enb} 75 33 0 1 0.2 0.2 {}
T {enp} 75 53 0 1 0.2 0.2 {}
T {en} -75 -7 0 0 0.2 0.2 {}
