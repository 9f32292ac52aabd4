* step_load: 10 mV follower steps, both polarities, at 0.2 V, VDD/2 and VDD - 0.2 V into a load capacitance of cl

.include ../spice/tolrailbuffer.spice

* supply; each level settles 10 us, steps up 10 mV, then back 3 us later
.param low=0.2 mid={vdd/2} high={vdd-0.2} edge=1n cl=10p
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {low} 10u {low} {10u+edge} {low+0.01} 13u {low+0.01} {13u+edge} {low}
+ 16u {low} 18u {mid} 28u {mid} {28u+edge} {mid+0.01} 31u {mid+0.01} {31u+edge} {mid}
+ 34u {mid} 36u {high} 46u {high} {46u+edge} {high+0.01} 49u {high+0.01} {49u+edge} {high} 52u {high})
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 {cl}

.options method=gear reltol=1e-5
.control
tran 1n 52u 0 2n
linearize v(src) v(out)
wrdata step.txt v(src) v(out)
.endc
.end
