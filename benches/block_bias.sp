* block_bias: reference current, bias voltages and supply current of the bias cell

* supply ramp, so the start-up branch fires as it does on silicon
vdd vdd 0 pwl(0 0 1u {vdd})

* bias alone: its lines drive only gates, so they are left open
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

* Read the reference current from a copy of M2 held at its nets' voltages, because the
* drawn bias is extracted and its own devices are renumbered.
ecopy_nb1 copy_nb1 0 xbias.nb1 0 1
ecopy_nr copy_nr 0 xbias.nr 0 1
ecopy_m2d copy_m2d 0 xbias.m2d 0 1
vcopy_m2 copy_m2d copy_m2d_in 0
xcopy_m2 copy_m2d_in copy_nb1 copy_nr 0 sg13_lv_nmos w=64u l=2u ng=16 m=1

.save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(xbias.nr) v(xbias.su) i(vdd) i(vcopy_m2)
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
let reference_ua = i(vcopy_m2) * 1e6
meas tran iref_ua avg reference_ua from=15u to=20u
let startup_mv = v(xbias.su) * 1e3
meas tran su_mv avg startup_mv from=15u to=20u
.endc
.end
