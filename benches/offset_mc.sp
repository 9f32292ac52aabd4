* offset_mc: follower offset at 0.2 V and VDD - 0.2 V, one mismatch sample a run

.include ../spice/tolrailbuffer.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 0.2
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-5
.control
op
let vos_low_mv = (v(out) - v(in)) * 1e3
let high = v(vdd) - 0.2
print vos_low_mv
alter vsrc dc = high
op
let vos_high_mv = (v(out) - v(in)) * 1e3
print vos_high_mv
.endc
.end
