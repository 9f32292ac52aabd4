* closed_loop: follower response and its poles and zeros at one input level

.include ../../spice/rropamp.spice

* supply and input
.param level={vdd/2}
vdd vdd 0 {vdd}
vsrc src 0 dc {level} ac 1
rsource src inp 1k
xamp inp out out vdd vdd 0 rropamp

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.control
op
ac dec 100 10k 1g
let response = v(out) / v(src)
wrdata closed_loop.txt real(response) imag(response)
meas ac response_10meg_db find vdb(out) at=10meg
.endc
.end
