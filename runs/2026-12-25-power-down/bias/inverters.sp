* enable inverters: threshold and delay into classab's clamp gates

.include build/xschem/bias.spice

* classab's clamp gates as a lumped load on each phase
.param cload=0.4p
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)
xbias vdd 0 en vbn vbnc vbp vbpc enb enp bias
cenb enb 0 {cload}
cenp enp 0 {cload}

.options method=gear reltol=1e-4
.control
* threshold from a slow sweep of en
dc ven 0 1.32 1m
let half = v(vdd)[0] / 2
meas dc threshold_v when v(enb)=$&half

* delays of both phases from en's 10 ns edges
tran 1n 5u
let half = v(vdd)[0] / 2
meas tran enb_fall trig v(en) val=$&half rise=1 targ v(enb) val=$&half fall=1
meas tran enp_rise trig v(en) val=$&half rise=1 targ v(enp) val=$&half rise=1
meas tran enb_rise trig v(en) val=$&half fall=1 targ v(enb) val=$&half rise=1
meas tran enp_fall trig v(en) val=$&half fall=1 targ v(enp) val=$&half fall=1
echo "inverters.sp: done"
.endc
.end
