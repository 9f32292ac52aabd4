* bias with en high: start-up branch and clamp currents against the reference

.include build/xschem/bias.spice

vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

.options method=gear reltol=1e-5
.control
op
let reference = @n.xbias.xm1.nsg13_lv_nmos[ids]
let pullup_pct = 100 * @n.xbias.xmh2.nsg13_lv_pmos[ids] / reference
let ms1_pct = 100 * @n.xbias.xms1.nsg13_lv_nmos[ids] / reference
let clamp_nb1_pct = 100 * @n.xbias.xmc2.nsg13_lv_nmos[ids] / reference
let header_drop_mv = 1e3 * (v(xbias.pb) - v(xbias.m2d))
let clamp_vbn_na = 1e9 * @n.xbias.xmc4.nsg13_lv_nmos[ids]
let clamp_vbnc_na = 1e9 * @n.xbias.xmc5.nsg13_lv_nmos[ids]
let clamp_vbp_na = 1e9 * @n.xbias.xmc6.nsg13_lv_pmos[ids]
let clamp_vbpc_na = 1e9 * @n.xbias.xmc7.nsg13_lv_pmos[ids]
let clamp_pb_na = 1e9 * @n.xbias.xmc1.nsg13_lv_pmos[ids]
let su_mv = 1e3 * v(xbias.su)
print reference pullup_pct ms1_pct clamp_nb1_pct header_drop_mv su_mv clamp_pb_na clamp_vbn_na clamp_vbnc_na clamp_vbp_na clamp_vbpc_na
echo "enabled.sp: done"
.endc
.end
