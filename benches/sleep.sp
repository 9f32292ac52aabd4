* sleep: supply current and out leakage with en low

.include ../spice/tolrailbuffer.spice

* supply ramp with en held low; high=1 puts in or out at VDD - 0.1 V, else 0.1 V
.param in_high=0 out_high=0
vdd vdd 0 pwl(0 0 1u {vdd})
ven enable 0 0
renable enable en 1k
vsrc src 0 pwl(0 0 1u {0.1 + in_high * (vdd - 0.2)})
rsource src in 1k

* 0 V sources in the buffer's vdd and out pins carry the figures
vsupply vdd dutvdd 0
vout outpin out 0
xdut in outpin en dutvdd 0 tolrailbuffer

* load and holding source beyond the out pin's meter; the load's midpoint ramps with the supply
rload out mid 20k
vmid mid 0 pwl(0 0 1u {vdd/2})
cload out 0 10p
vhold out 0 pwl(0 0 1u {0.1 + out_high * (vdd - 0.2)})

.save v(dutvdd) v(in) v(out) i(vsupply) i(vout)
.options method=gear reltol=1e-4
.control
set num_threads=1

* every combination of input and held output level, averaged 80 to 100 us after the ramp
foreach in_high 0 1
  foreach out_high 0 1
    alterparam in_high = $in_high
    alterparam out_high = $out_high
    reset
    tran 100n 100u
    meas tran supply_current avg i(vsupply) from=80u to=100u
    meas tran out_current avg i(vout) from=80u to=100u
    meas tran in_level avg v(in) from=80u to=100u
    meas tran out_level avg v(out) from=80u to=100u
    let iq_pd_ua = supply_current * 1e6
    let out_leak_na = abs(out_current) * 1e9
    let out_sourced_na = out_current * 1e9
    echo "in at $&in_level V, out held at $&out_level V: $&out_sourced_na nA out of the out pin"
    print iq_pd_ua out_leak_na
  end
end
.endc
.end
