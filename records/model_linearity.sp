* model_linearity: follower error on a 0.1 mV input grid over the whole range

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

.options method=gear reltol=1e-6
.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.1

* sweep the whole range in 0.1 mV steps
dc vsrc 0.1 $&top 0.0001
let error = v(out) - v(in)
let points = length(error)
let error_max_mv = vecmax(error) * 1e3
let error_min_mv = vecmin(error) * 1e3
let offset_shift_fine_mv = error_max_mv - error_min_mv
let change = abs(error[1, points - 1] - error[0, points - 2])
let largest_change_uv = vecmax(change) * 1e6
print points error_max_mv error_min_mv offset_shift_fine_mv largest_change_uv
wrdata model_linearity.txt v(in) v(out)
.endc
.end
