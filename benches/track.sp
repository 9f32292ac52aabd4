* track: a SAR ADC's sampling capacitor on out, reset to the opposite range end

.include ../spice/tolrailbuffer.spice

* supply; the input sits at 0.1 V for the first sample and at VDD - 0.1 V for the second
.param low=0.1 high={vdd-0.1} edge=1n
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {low} 8.2u {low} 10u {high} 18.1u {high})
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* sampling capacitor on cap_cmim, 36.5 um square for 2.0 pF at tt
xcs cs 0 cap_cmim w=36.5u l=36.5u

* sampling switch: NMOS 20u/0.13u and PMOS 40u/0.13u, 5 um fingers
xsn out clk cs 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsp out clkb cs vdd sg13_lv_pmos w=40u l=0.13u ng=8

* reset switch of the same size to the opposite range end
vreset reset 0 pwl(0 {high} 8.4u {high} 8.5u {low} 18.1u {low})
xrn reset rst cs 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrp reset rstb cs vdd sg13_lv_pmos w=40u l=0.13u ng=8

* switch phases through a clock driver's 200 ohm: reset until 10 ns before each sample, track for 3 us
vclk clkd 0 pwl(0 0 5u 0 {5u+edge} {vdd} 8u {vdd} {8u+edge} 0 15u 0 {15u+edge} {vdd} 18u {vdd} {18u+edge} 0 18.1u 0)
vclkb clkbd 0 pwl(0 {vdd} 5u {vdd} {5u+edge} 0 8u 0 {8u+edge} {vdd} 15u {vdd} {15u+edge} 0 18u 0 {18u+edge} {vdd} 18.1u {vdd})
vrst rstd 0 pwl(0 {vdd} 4.99u {vdd} {4.99u+edge} 0 9u 0 {9u+edge} {vdd} 14.99u {vdd} {14.99u+edge} 0 18.1u 0)
vrstb rstbd 0 pwl(0 0 4.99u 0 {4.99u+edge} {vdd} 9u {vdd} {9u+edge} 0 14.99u 0 {14.99u+edge} {vdd} 18.1u {vdd})
rclk clkd clk 200
rclkb clkbd clkb 200
rrst rstd rst 200
rrstb rstbd rstb 200

* on-resistance of the same switch at 0.1 V, VDD/2 and VDD - 0.1 V, 10 mV across it
vra_low ra_low 0 {low}
vrb_low rb_low 0 {low+0.01}
xtn_low ra_low vdd rb_low 0 sg13_lv_nmos w=20u l=0.13u ng=4
xtp_low ra_low 0 rb_low vdd sg13_lv_pmos w=40u l=0.13u ng=8
vra_mid ra_mid 0 {vdd/2}
vrb_mid rb_mid 0 {vdd/2+0.01}
xtn_mid ra_mid vdd rb_mid 0 sg13_lv_nmos w=20u l=0.13u ng=4
xtp_mid ra_mid 0 rb_mid vdd sg13_lv_pmos w=40u l=0.13u ng=8
vra_high ra_high 0 {high}
vrb_high rb_high 0 {high+0.01}
xtn_high ra_high vdd rb_high 0 sg13_lv_nmos w=20u l=0.13u ng=4
xtp_high ra_high 0 rb_high vdd sg13_lv_pmos w=40u l=0.13u ng=8

.options method=gear reltol=1e-6 vntol=1e-8
.control
save v(src) v(out) v(cs) v(clk) i(vrb_low) i(vrb_mid) i(vrb_high)
tran 0.5n 18.1u 0 1n
let ron_low_ohm = 0.01 / abs(i(vrb_low)[0])
let ron_mid_ohm = 0.01 / abs(i(vrb_mid)[0])
let ron_high_ohm = 0.01 / abs(i(vrb_high)[0])
print ron_low_ohm ron_mid_ohm ron_high_ohm
linearize v(src) v(out) v(cs) v(clk)
wrdata track.txt v(src) v(out) v(cs) v(clk)
.endc
.end
