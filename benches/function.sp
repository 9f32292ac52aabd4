* function: the whole buffer tracks a slow triangle over the input range

.include ../spice/tolrailbuffer.spice

* supply and a 0.1 V to VDD - 0.1 V triangle, 100 us a ramp
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.1 10u 0.1 110u {vdd-0.1} 210u 0.1 215u 0.1)
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-4
.control
tran 20n 215u 0 50n
let error = abs(v(out) - v(in))
meas tran error_max max error from=10u to=210u
let track_err_mv = error_max * 1e3
print track_err_mv
.endc
.end
