* power-down leakage of bias by path

.include build/xschem/bias.spice

* bias alone with en low
vdd vdd 0 {vdd}
ven en 0 0
xbias vdd 0 en vbn vbnc vbp vbpc enb enp bias

.options method=gear reltol=1e-5
.control
* device currents at the power-down operating point
op
let reference_m2 = @n.xbias.xmh1.nsg13_lv_pmos[ids]
let reference_m4 = @n.xbias.xm4.nsg13_lv_pmos[ids]
let startup_ms1 = @n.xbias.xms1.nsg13_lv_nmos[ids]
let startup_pullup = @n.xbias.xmh2.nsg13_lv_pmos[ids]
let line_vbn = @n.xbias.xm5.nsg13_lv_pmos[ids]
let line_vbp = @n.xbias.xm7.nsg13_lv_nmos[ids]
let line_vbnc = @n.xbias.xm11.nsg13_lv_pmos[ids]
let line_vbpc = @n.xbias.xm9.nsg13_lv_nmos[ids]
let inverter_en = @n.xbias.xmi1n.nsg13_lv_nmos[ids]
let inverter_enb = @n.xbias.xmi2p.nsg13_lv_pmos[ids]
let gates_on_enb = @n.xbias.xmi1p.nsg13_lv_pmos[ids] - inverter_en
let paths = reference_m2 + reference_m4 + startup_ms1 + startup_pullup + line_vbn + line_vbp + line_vbnc + line_vbpc + inverter_en + inverter_enb + gates_on_enb
print reference_m2 reference_m4 startup_ms1 startup_pullup line_vbn line_vbp line_vbnc line_vbpc inverter_en inverter_enb gates_on_enb paths
print v(vbn) v(vbnc) v(vbp) v(vbpc) v(enb) v(enp) v(xbias.pb) v(xbias.nb1) v(xbias.su) v(xbias.nr)

* supply current from a transient at rest
tran 10n 5u
let supply = -i(vdd)
meas tran supply_na avg supply from=1u to=5u
let supply_na = supply_na * 1e9
print supply_na
echo "leakage.sp: done"
.endc
.end
