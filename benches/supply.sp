* supply: quiescent supply current, from a transient at rest

.include ../spice/tolrailbuffer.spice

* supply and input at mid-supply
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-4
.control
tran 10n 20u
let supply_current = -i(vdd)
meas tran iq avg supply_current from=10u to=20u
let iq_ua = iq * 1e6
print iq_ua
.endc
.end
