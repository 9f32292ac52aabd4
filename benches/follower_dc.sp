* follower_dc: systematic follower offset over the input range

.include ../spice/tolrailbuffer.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-5
.control
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.1
let middle = op1.supply / 2
dc vsrc 0.1 $&top 0.002
wrdata follower_dc.txt v(in) v(out)
let error = v(out) - v(in)
meas dc error_max max error
meas dc error_min min error
meas dc error_low find error at=0.1
meas dc error_high find error at=$&top
let offset_shift_mv = (error_max - error_min) * 1e3
let out_minus_in_low_mv = error_low * 1e3
let out_minus_in_high_mv = error_high * 1e3
print offset_shift_mv out_minus_in_low_mv out_minus_in_high_mv
alter vsrc dc = middle
op
let out_minus_in_mid_mv = (v(out) - v(in)) * 1e3
print out_minus_in_mid_mv
.endc
.end
