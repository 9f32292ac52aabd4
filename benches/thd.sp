* thd: follower distortion, 0.8 Vpp at 10 kHz on VDD/2

.include ../spice/tolrailbuffer.spice

* supply and tone
vdd vdd 0 {vdd}
vsrc src 0 sin({vdd/2} 0.4 10k)
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* one period to settle, two whole periods on a 100 ns grid
.options method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8
.control
tran 100n 300u 100u 20n
linearize v(out)
wrdata thd.txt v(out)
.endc
.end
