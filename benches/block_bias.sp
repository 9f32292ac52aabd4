* block_bias: reference current, bias voltages and supply current of the bias cell

* supply ramp, so the start-up branch fires as it does on silicon
vdd vdd 0 pwl(0 0 1u {vdd})

* bias alone: its lines drive only gates, so they are left open
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

* bias stays a schematic, so its reference diode can be probed
.save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(xbias.nr) i(vdd) @n.xbias.xm1.nsg13_lv_nmos[ids]
.options method=gear reltol=1e-5
.control
set num_threads=1

* average the settled state after the ramp
tran 10n 20u
let reference_mv = v(xbias.nr) * 1e3
let supply_ua = -i(vdd) * 1e6
meas tran vbn_v avg v(vbn) from=15u to=20u
meas tran vbnc_v avg v(vbnc) from=15u to=20u
meas tran vbp_v avg v(vbp) from=15u to=20u
meas tran vbpc_v avg v(vbpc) from=15u to=20u
meas tran vnr_mv avg reference_mv from=15u to=20u
meas tran iq_bias_ua avg supply_ua from=15u to=20u
let reference_ua = @n.xbias.xm1.nsg13_lv_nmos[ids] * 1e6
meas tran iref_ua avg reference_ua from=15u to=20u
.endc
.end
