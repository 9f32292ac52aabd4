* startup: 1 us and 100 us supply ramps, and release from a forced zero-current state

.include ../spice/tolrailbuffer.spice

* supply: a ramp from 0, or (force=1) full from the start
.param ramp=1u force=0
vdd vdd 0 pwl(0 {force*vdd} {ramp} {vdd})

* input away from VDD/2, where the load alone would rest
vsrc src 0 0.3
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load returned to VDD/2 by a divider that follows the supply
rload1 out vdd 40k
rload2 out 0 40k
cload out 0 10p

* zero-current state: held through the operating point, released at t = 0 (force=1 only)
.ic v(xdut.xamp.xbias.nb1)=0 v(xdut.xamp.xbias.pb)={force*vdd} v(xdut.xamp.xbias.su)=0
+ v(xdut.xamp.vbn)=0 v(xdut.xamp.vbp)={force*vdd} v(xdut.xamp.vbnc)=0 v(xdut.xamp.vbpc)={force*vdd}
+ v(xdut.xamp.gp)={force*vdd} v(xdut.xamp.gn)=0 v(xdut.xamp.xab.vabp)={force*vdd} v(xdut.xamp.xab.vabn)=0 v(out)=0

* Read the start-up branch current from copies of M2 and M3 held at their nets' voltages,
* because the drawn bias is extracted and its own devices are renumbered. Whatever pb
* carries beyond M2's current (I3 - I2) is the start-up branch's, clamp leakage aside.
ecopy_nb1 copy_nb1 0 xdut.xamp.xbias.nb1 0 1
ecopy_nr copy_nr 0 xdut.xamp.xbias.nr 0 1
ecopy_m2d copy_m2d 0 xdut.xamp.xbias.m2d 0 1
ecopy_pb copy_pb 0 xdut.xamp.xbias.pb 0 1
vcopy_m2 copy_m2d copy_m2d_in 0
xcopy_m2 copy_m2d_in copy_nb1 copy_nr 0 sg13_lv_nmos w=64u l=2u ng=16 m=1
vcopy_m3 vdd copy_m3_in 0
xcopy_m3 copy_pb copy_pb copy_m3_in vdd sg13_lv_pmos w=16u l=2u ng=2 m=1

.save v(vdd) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) i(vcopy_m2) i(vcopy_m3)
.options method=gear reltol=1e-4
.control
* running reference voltage and current from an operating point at full supply
alterparam force=1
reset
op
let vref = v(xdut.xamp.xbias.nr)
let iref = i(vcopy_m2)
print vref iref > running.txt

* forced state, released at t = 0
tran 10n 60u
wrdata forced.txt v(vdd) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) i(vcopy_m3)-i(vcopy_m2)

* supply ramps of 1 us and 100 us
alterparam force=0
alterparam ramp=1u
reset
tran 10n 62u
wrdata ramp_fast.txt v(vdd) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) i(vcopy_m3)-i(vcopy_m2)
alterparam ramp=100u
reset
tran 10n 152u
wrdata ramp_slow.txt v(vdd) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) i(vcopy_m3)-i(vcopy_m2)
.endc
.end
