* chop_supply: supply current of the chopped follower with chop running, over whole periods

.include ../spice/tolrailbuffer_chop.spice

* supply and input at mid-supply; chop runs from 0.5 us
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
vchop chopsrc 0 pulse(0 {vdd} 0.5u 1n 1n 4.999u 10u)
rchop chopsrc chop 1k
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* the chop source's own current is left out: it is the hub's, not the buffer's
.save i(vdd)
.options method=gear reltol=1e-4
.control
tran 50n 21u
let supply_current = -i(vdd)
meas tran iq avg supply_current from=10.5005u to=20.5005u
let iq_ua = iq * 1e6
print iq_ua
.endc
.end
