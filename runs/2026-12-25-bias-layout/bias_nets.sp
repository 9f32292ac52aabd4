* bias_nets: block_bias read through nets only, so that it runs on the extracted bias as on the schematic

* supply ramp, so the start-up branch fires as it does on silicon
vdd vdd 0 pwl(0 0 1u {vdd})

* bias alone: its lines drive only gates, so they are left open
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

* the reference current is the voltage on nr over R1's 36.26 kohm (the rppd value formula at tt)
.save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(xbias.nr) v(xbias.su) v(xbias.nb1) v(xbias.pb) i(vdd)
.options method=gear reltol=1e-5
.control
set num_threads=1
tran 10n 20u
let reference_mv = v(xbias.nr) * 1e3
let supply_ua = -i(vdd) * 1e6
let su_mv = v(xbias.su) * 1e3
meas tran vbn_v avg v(vbn) from=15u to=20u
meas tran vbnc_v avg v(vbnc) from=15u to=20u
meas tran vbp_v avg v(vbp) from=15u to=20u
meas tran vbpc_v avg v(vbpc) from=15u to=20u
meas tran vnr_mv avg reference_mv from=15u to=20u
meas tran su_mv avg su_mv from=15u to=20u
meas tran iq_bias_ua avg supply_ua from=15u to=20u
let iref = v(xbias.nr) / 36.26e3 * 1e6
meas tran iref_ua avg iref from=15u to=20u
.endc
.end
