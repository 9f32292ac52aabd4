* settle: 10 mV steps at 0.2 V, VDD/2 and VDD - 0.2 V, then full-range steps, with a 1 uV floor

.include ../spice/tolrailbuffer.spice

* supply; 2 us after each small step and 5 us after each full-range one, slow ramps between levels
.param low=0.2 mid={vdd/2} high={vdd-0.2} bottom=0.1 top={vdd-0.1} edge=1n
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {low} 3u {low} {3u+edge} {low+0.01} 5u {low+0.01} {5u+edge} {low}
+ 7u {low} 8u {mid} 10u {mid} {10u+edge} {mid+0.01} 12u {mid+0.01} {12u+edge} {mid}
+ 14u {mid} 15u {high} 17u {high} {17u+edge} {high+0.01} 19u {high+0.01} {19u+edge} {high}
+ 21u {high} 23u {bottom} 25u {bottom} {25u+edge} {top} 30u {top} {30u+edge} {bottom} 35u {bottom})
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* 0.01 % of a 10 mV step is 1 uV: reltol and vntol sit well under it, and the step is capped at 1 ns
.options method=gear reltol=1e-6 vntol=1e-8
.control
save v(src) v(out)
tran 0.5n 35u 0 1n
linearize v(src) v(out)
wrdata settle.txt v(src) v(out)
.endc
.end
