* phases: chopclk timing at both chop edges

.param fchop=100k cload=150f split=0
.csparam fchop={fchop}
.csparam supply={vdd}

* supply, enable and chop through 1 kohm
vdd vdd 0 {vdd}
venb enb 0 0
vchop source 0 pulse(0 {vdd} 1u 1n 1n {0.5/fchop - 1n} {1/fchop})
rchop source chop 1k

* integrate the charge into the chop pin on 1 pF: 1 mV is 1 fC
* The 1 Tohm gives the node its DC level and carries the DC part of the pin current, which is added back.
fcharge 0 charge vchop -1
ccharge charge 0 1p
rcharge charge 0 1t

xdut chop enb ia iab ib ibb fa fab fb fbb vdd 0 chopclk

* gate load of the switch cells on each phase line; split=1 puts 50 fF on the input lines and 300 fF
* on the fold lines, split=-1 the reverse
cia ia 0 {split == 0 ? cload : (split > 0 ? 50f : 300f)}
ciab iab 0 {split == 0 ? cload : (split > 0 ? 50f : 300f)}
cib ib 0 {split == 0 ? cload : (split > 0 ? 50f : 300f)}
cibb ibb 0 {split == 0 ? cload : (split > 0 ? 50f : 300f)}
cfa fa 0 {split == 0 ? cload : (split > 0 ? 300f : 50f)}
cfab fab 0 {split == 0 ? cload : (split > 0 ? 300f : 50f)}
cfb fb 0 {split == 0 ? cload : (split > 0 ? 300f : 50f)}
cfbb fbb 0 {split == 0 ? cload : (split > 0 ? 300f : 50f)}

.save v(charge) v(source) v(chop) v(xdut.e) v(xdut.l) v(ia) v(iab) v(ib) v(ibb) v(fa) v(fab) v(fb) v(fbb) i(vdd) i(vchop)
.options method=gear reltol=1e-4
.control
set num_threads=1
let stop = 1e-6 + 2.1 / fchop
tran 1n $&stop 0 20n

let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let rising = 1e-6 + 1 / fchop - 2e-9
let falling = 1e-6 + 1.5 / fchop - 2e-9

* time each line's crossing from the chop pin's own, after the rising chop edge (phase A to B)
* Delays are taken as trig-targ intervals because a crossing time near 10 us keeps only 10 ps in its printed value.
meas tran ia_f trig v(chop) val=$&half rise=1 td=$&rising targ v(ia) val=$&half fall=1 td=$&rising
meas tran iab_r trig v(chop) val=$&half rise=1 td=$&rising targ v(iab) val=$&half rise=1 td=$&rising
meas tran ib_r trig v(chop) val=$&half rise=1 td=$&rising targ v(ib) val=$&half rise=1 td=$&rising
meas tran ibb_f trig v(chop) val=$&half rise=1 td=$&rising targ v(ibb) val=$&half fall=1 td=$&rising
meas tran fa_f trig v(chop) val=$&half rise=1 td=$&rising targ v(fa) val=$&half fall=1 td=$&rising
meas tran fab_r trig v(chop) val=$&half rise=1 td=$&rising targ v(fab) val=$&half rise=1 td=$&rising
meas tran fb_r trig v(chop) val=$&half rise=1 td=$&rising targ v(fb) val=$&half rise=1 td=$&rising
meas tran fbb_f trig v(chop) val=$&half rise=1 td=$&rising targ v(fbb) val=$&half fall=1 td=$&rising

* time each line's crossing after the falling chop edge (phase B to A)
meas tran ia_r trig v(chop) val=$&half fall=1 td=$&falling targ v(ia) val=$&half rise=1 td=$&falling
meas tran iab_f trig v(chop) val=$&half fall=1 td=$&falling targ v(iab) val=$&half fall=1 td=$&falling
meas tran ib_f trig v(chop) val=$&half fall=1 td=$&falling targ v(ib) val=$&half fall=1 td=$&falling
meas tran ibb_r trig v(chop) val=$&half fall=1 td=$&falling targ v(ibb) val=$&half rise=1 td=$&falling
meas tran fa_r trig v(chop) val=$&half fall=1 td=$&falling targ v(fa) val=$&half rise=1 td=$&falling
meas tran fab_f trig v(chop) val=$&half fall=1 td=$&falling targ v(fab) val=$&half fall=1 td=$&falling
meas tran fb_f trig v(chop) val=$&half fall=1 td=$&falling targ v(fb) val=$&half fall=1 td=$&falling
meas tran fbb_r trig v(chop) val=$&half fall=1 td=$&falling targ v(fbb) val=$&half rise=1 td=$&falling

* delay between the early and late copies of chop inside the cell
meas tran early_r trig v(chop) val=$&half rise=1 td=$&rising targ v(xdut.e) val=$&half rise=1 td=$&rising
meas tran late_r trig v(chop) val=$&half rise=1 td=$&rising targ v(xdut.l) val=$&half rise=1 td=$&rising
meas tran early_f trig v(chop) val=$&half fall=1 td=$&falling targ v(xdut.e) val=$&half fall=1 td=$&falling
meas tran late_f trig v(chop) val=$&half fall=1 td=$&falling targ v(xdut.l) val=$&half fall=1 td=$&falling
let copy_delay_rise_ns = (late_r - early_r) * 1e9
let copy_delay_fall_ns = (late_f - early_f) * 1e9
print copy_delay_rise_ns copy_delay_fall_ns

* dead time of the input phases, NMOS and PMOS gates
let dead_rise_ns = (ib_r - ia_f) * 1e9
let dead_rise_pmos_ns = (ibb_f - iab_r) * 1e9
let dead_fall_ns = (ia_r - ib_f) * 1e9
let dead_fall_pmos_ns = (iab_f - ibb_r) * 1e9
print dead_rise_ns dead_rise_pmos_ns dead_fall_ns dead_fall_pmos_ns

* overlap of the fold phases, NMOS and PMOS gates
let overlap_rise_ns = (fa_f - fb_r) * 1e9
let overlap_rise_pmos_ns = (fab_r - fbb_f) * 1e9
let overlap_fall_ns = (fb_f - fa_r) * 1e9
let overlap_fall_pmos_ns = (fbb_r - fab_f) * 1e9
print overlap_rise_ns overlap_rise_pmos_ns overlap_fall_ns overlap_fall_pmos_ns

* take the shortest dead time and overlap of both edges
let dead_min_ns = min(min(dead_rise_ns, dead_rise_pmos_ns), min(dead_fall_ns, dead_fall_pmos_ns))
let overlap_min_ns = min(min(overlap_rise_ns, overlap_rise_pmos_ns), min(overlap_fall_ns, overlap_fall_pmos_ns))
print dead_min_ns overlap_min_ns

* centres of the dead time and the overlap, and their delay from the chop pin
let input_centre_rise = (ia_f + ib_r + iab_r + ibb_f) / 4
let fold_centre_rise = (fb_r + fa_f + fbb_f + fab_r) / 4
let input_centre_fall = (ib_f + ia_r + ibb_r + iab_f) / 4
let fold_centre_fall = (fa_r + fb_f + fab_f + fbb_r) / 4
let centre_offset_rise_ps = (fold_centre_rise - input_centre_rise) * 1e12
let centre_offset_fall_ps = (fold_centre_fall - input_centre_fall) * 1e12
let centre_delay_rise_ns = input_centre_rise * 1e9
let centre_delay_fall_ns = input_centre_fall * 1e9
print centre_offset_rise_ps centre_offset_fall_ps centre_delay_rise_ns centre_delay_fall_ns

* skew within each true and complement pair, complement minus true
let skew_ia_rise_ps = (iab_r - ia_f) * 1e12
let skew_ib_rise_ps = (ibb_f - ib_r) * 1e12
let skew_fa_rise_ps = (fab_r - fa_f) * 1e12
let skew_fb_rise_ps = (fbb_f - fb_r) * 1e12
let skew_ia_fall_ps = (iab_f - ia_r) * 1e12
let skew_ib_fall_ps = (ibb_r - ib_f) * 1e12
let skew_fa_fall_ps = (fab_f - fa_r) * 1e12
let skew_fb_fall_ps = (fbb_r - fb_f) * 1e12
print skew_ia_rise_ps skew_ib_rise_ps skew_fa_rise_ps skew_fb_rise_ps
print skew_ia_fall_ps skew_ib_fall_ps skew_fa_fall_ps skew_fb_fall_ps
let skews = vector(8)
let skews[0] = abs(skew_ia_rise_ps)
let skews[1] = abs(skew_ib_rise_ps)
let skews[2] = abs(skew_fa_rise_ps)
let skews[3] = abs(skew_fb_rise_ps)
let skews[4] = abs(skew_ia_fall_ps)
let skews[5] = abs(skew_ib_fall_ps)
let skews[6] = abs(skew_fa_fall_ps)
let skews[7] = abs(skew_fb_fall_ps)
let skew_worst_ps = vecmax(skews)
print skew_worst_ps

* time each line's 10 to 90 % edge at both chop edges
let rise_times = vector(8)
let fall_times = vector(8)
let index = 0
foreach line ia iab ib ibb fa fab fb fbb
  meas tran rise_time trig v($line) val=$&low rise=1 td=$&rising targ v($line) val=$&high rise=1 td=$&rising
  meas tran fall_time trig v($line) val=$&high fall=1 td=$&rising targ v($line) val=$&low fall=1 td=$&rising
  let rise_times[index] = rise_time * 1e9
  let fall_times[index] = fall_time * 1e9
  let index = index + 1
end
let rise_max_ns = vecmax(rise_times)
let rise_min_ns = vecmin(rise_times)
let fall_max_ns = vecmax(fall_times)
let fall_min_ns = vecmin(fall_times)
print rise_max_ns rise_min_ns fall_max_ns fall_min_ns

* chop pin current from its 1 kohm source: peak, charge of the rising edge, mean over one period
let edge_end = rising + 50e-9
let period_start = rising - 0.25 / fchop
let period_end = rising + 0.75 / fchop
meas tran chop_peak min i(vchop) from=$&rising to=$&edge_end
meas tran charge_before find v(charge) at=$&rising
meas tran charge_after find v(charge) at=$&edge_end
meas tran charge_start find v(charge) at=$&period_start
meas tran charge_end find v(charge) at=$&period_end
let chop_peak_ua = -chop_peak * 1e6
let chop_charge_fc = (charge_after - charge_before) * 1e-12 * 1e15
meas tran charge_level avg v(charge) from=$&period_start to=$&period_end
let chop_mean_pa = ((charge_end - charge_start) * 1e-12 * fchop + charge_level / 1e12) * 1e12
print chop_peak_ua chop_charge_fc chop_mean_pa
.endc
.end
