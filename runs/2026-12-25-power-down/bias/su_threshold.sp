* start-up device current against su, for the su threshold of a wake bench

.include build/xschem/bias.spice

* bias with en high for pb and the reference current
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

* a copy of MS1 with its drain at pb's operating point
vdrain drain 0 0.8
vgate gate 0 0
xcopy drain gate 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1

.options method=gear reltol=1e-5
.control
op
let pb = v(xbias.pb)
let reference = @n.xbias.xm1.nsg13_lv_nmos[ids]
set pb_v = "$&pb"
set reference_a = "$&reference"
print pb reference
alter vdrain dc = $pb_v

* su at which MS1 carries 1% of the reference, and MS1's share at 30 and 50 mV
dc vgate 0 0.3 1m
let share_pct = -100 * i(vdrain) / $reference_a
meas dc su_at_1pct_v when share_pct=1
meas dc share_at_30mv_pct find share_pct at=0.03
meas dc share_at_50mv_pct find share_pct at=0.05
meas dc share_at_0mv_pct find share_pct at=0
echo "su_threshold.sp: done"
.endc
.end
