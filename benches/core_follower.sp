* core_follower: the drawn core as a follower, fed by the bias schematic

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias
xcore in out out vbn vbnc vbp vbpc enb enp vdd 0 core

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
dc vsrc 0.1 $&top 0.002
let error = v(out) - v(in)
meas dc error_max max error
meas dc error_min min error
let offset_shift_mv = (error_max - error_min) * 1e3
print offset_shift_mv
.endc
.end
