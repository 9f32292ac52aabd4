* model_thd_1k: follower distortion, 0.8 Vpp at 1 kHz on VDD/2, over 64 periods

.include ../spice/tolrailbuffer.spice

* supply and tone
vdd vdd 0 {vdd}
vsrc src 0 sin({vdd/2} 0.4 1k)
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* one period to settle, then 64 whole periods on a 500 ns grid
.options method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
tran 500n 65m 1m 100n
linearize v(out)
wrdata model_thd_1k.txt v(out)
.endc
.end
