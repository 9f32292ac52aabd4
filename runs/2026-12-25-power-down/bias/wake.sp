* wake of the reference: four ways of raising en

.include build/xschem/bias.spice
.include build/xschem/inpairs.spice
.include build/xschem/summing.spice
.include build/xschem/classab.spice
.include spice/tolrailbuffer.spice

* supply at full, or ramped from 0 in 1 us (ramp=1)
.param ramp=0
vdd vdd 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})

* en starts high (high=1) or low, falls at fall and rises at rise over edge
.param high=1 fall=5u rise=105u edge=10n
ven en 0 pwl(0 {high*vdd} {fall} {high*vdd} {fall+10n} 0 {rise} 0 {rise+edge} {vdd})

* follower as in the startup bench, input away from VDD/2
vsrc src 0 0.3
rsource src in 1k
xdut in out en vdd 0 tolrailbuffer
rload1 out vdd 40k
rload2 out 0 40k
cload out 0 10p

.save v(vdd) v(en) v(in) v(out) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) v(xdut.xamp.xbias.pb) v(xdut.xamp.xbias.nb1)
.options method=gear reltol=1e-4
.control
* en-high operating point
op
let vref = v(xdut.xamp.xbias.nr)
let su = v(xdut.xamp.xbias.su)
print vref su > running.txt
echo "wake.sp: operating point done"

* sleep of 100 us
alterparam high=1
alterparam fall=5u
alterparam rise=105u
reset
tran 10n 125u
wrdata sleep_long.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) v(xdut.xamp.xbias.pb) v(xdut.xamp.xbias.nb1)
echo "wake.sp: long sleep done"

* sleep of 200 ns
alterparam rise=5.2u
reset
tran 10n 25u
wrdata sleep_short.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) v(xdut.xamp.xbias.pb) v(xdut.xamp.xbias.nb1)
echo "wake.sp: short sleep done"

* en ramp of 10 us from a power-down operating point
alterparam high=0
alterparam fall=1u
alterparam rise=5u
alterparam edge=10u
reset
tran 10n 35u
wrdata en_ramp.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) v(xdut.xamp.xbias.pb) v(xdut.xamp.xbias.nb1)
echo "wake.sp: en ramp done"

* supply ramp of 1 us with en low, en raised at 20 us
alterparam ramp=1
alterparam rise=20u
alterparam edge=10n
reset
tran 10n 40u
wrdata supply_ramp.txt v(vdd) v(en) v(out) v(in) v(xdut.xamp.xbias.nr) v(xdut.xamp.xbias.su) v(xdut.xamp.xbias.pb) v(xdut.xamp.xbias.nb1)
echo "wake.sp: supply ramp done"
.endc
.end
