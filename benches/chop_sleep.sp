* chop_sleep: supply current of the chopped follower with en low and chop running

.include ../spice/tolrailbuffer_chop.spice

* supply ramp with en held low; high=1 puts in and out at VDD - 0.1 V, else 0.1 V
.param in_high=0 out_high=0
vdd vdd 0 pwl(0 0 1u {vdd})
ven enable 0 0
renable enable en 1k
vsrc src 0 pwl(0 0 1u {0.1 + in_high * (vdd - 0.2)})
rsource src in 1k
vchop chopsrc 0 pulse(0 {vdd} 2u 1n 1n 4.999u 10u)
rchop chopsrc chop 1k

* a 0 V source in the buffer's vdd pin carries the figure
vsupply vdd dutvdd 0
xdut in out en chop dutvdd 0 tolrailbuffer_chop

* load and holding source on the released out pin; the load's midpoint ramps with the supply
rload out mid 20k
vmid mid 0 pwl(0 0 1u {vdd/2})
cload out 0 10p
vhold out 0 pwl(0 0 1u {0.1 + out_high * (vdd - 0.2)})

.save i(vsupply)
.options method=gear reltol=1e-4
.control

* every combination of input and held output level, averaged over the two whole periods from 82 us
foreach in_high 0 1
  foreach out_high 0 1
    alterparam in_high = $in_high
    alterparam out_high = $out_high
    reset
    tran 100n 102.5u
    meas tran supply_current avg i(vsupply) from=82.0005u to=102.0005u
    let iq_pd_ua = supply_current * 1e6
    print iq_pd_ua
  end
end
.endc
.end
