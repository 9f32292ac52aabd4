* wake: en rising after a long and a short sleep, along a slow ramp, and after a supply ramp with en low

.include ../spice/tolrailbuffer.spice

* supply: full from the start, or (ramp=1) a 1 us ramp from 0
.param ramp=0 high=0
vdd vdd 0 pwl(0 {(1 - ramp) * vdd} 1u {vdd})

* en: starts high (awake=1) or low, falls at fall, rises from rise over edge, through 1 kohm
.param awake=0 fall=1u rise=101u edge=1n
ven enable 0 pwl(0 {awake * vdd} {fall} {awake * vdd} {fall + 1n} 0 {rise} 0 {rise + edge} {vdd})
renable enable en 1k

* input at 0.3 V or (high=1) VDD - 0.3 V, away from VDD/2 where the load alone would rest; it follows a supply ramp
vsrc src 0 pwl(0 {(1 - ramp) * (0.3 + high * (vdd - 0.6))} 1u {0.3 + high * (vdd - 0.6)})
rsource src in 1k
xdut in out en vdd 0 tolrailbuffer

* load returned to VDD/2 by a divider that follows the supply
rload1 out vdd 40k
rload2 out 0 40k
cload out 0 10p

.save v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su)
.options method=gear reltol=1e-4
.control
set num_threads=1

* running reference voltage from an operating point at full supply with en high
alterparam awake = 1
reset
op
let vref = v(xdut.xamp.xbias.nr)
print vref > running.txt

* each case at each input level, with 30 us after en crosses VDD/2
foreach high 0 1
  alterparam high = $high

  * running, then asleep for 100 us
  alterparam ramp = 0
  alterparam awake = 1
  alterparam fall = 1u
  alterparam rise = 101u
  alterparam edge = 1n
  reset
  tran 10n 131u 0 50n
  wrdata sleep_long_{$high}.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su)

  * running, then asleep for 200 ns
  alterparam rise = 1.2u
  reset
  tran 10n 32u 0 50n
  wrdata sleep_short_{$high}.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su)

  * asleep from the operating point, en along a 10 us ramp
  alterparam awake = 0
  alterparam rise = 2u
  alterparam edge = 10u
  reset
  tran 10n 37u 0 50n
  wrdata en_ramp_{$high}.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su)

  * supply ramp with en low, en raised 20 us later
  alterparam ramp = 1
  alterparam rise = 20u
  alterparam edge = 1n
  reset
  tran 10n 50u 0 50n
  wrdata supply_ramp_{$high}.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su)
end
.endc
.end
