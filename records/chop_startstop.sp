* chop_startstop: the chopped follower on a moving input while its clock starts and stops

.include ../spice/tolrailbuffer_chop.spice

* 0.2 Vpp at 2 kHz on VDD/2; three chop periods start at 10.3 us, in mid-signal, and the clock stops low
vdd vdd 0 {vdd}
vsrc src 0 sin({vdd/2} 0.1 2k)
rsource src in 1k
vchop chopsrc 0 pulse(0 {vdd} 10.3u 1n 1n 4.999u 10u 3)
rchop chopsrc chop 1k
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* error before the start, after the start, while chopping, after the stop and later
.save v(in) v(out) v(chop)
.options method=gear reltol=1e-5
.control
tran 50n 60u
let error = abs(v(out) - v(in)) * 1e6
meas tran before_uv max error from=2u to=10.2u
meas tran after_start_uv max error from=10.2u to=12.3u
meas tran running_uv max error from=22.3u to=30.3u
meas tran after_stop_uv max error from=40.3u to=42.3u
meas tran stopped_uv max error from=50u to=60u
.endc
.end
