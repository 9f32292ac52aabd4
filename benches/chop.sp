* chop: chopped follower at 0.2 V, VDD/2 and VDD - 0.2 V, with chop held in each phase and running

.include ../spice/tolrailbuffer_chop.spice

* level 0, 1 or 2 puts the input at 0.2 V, VDD/2 or VDD - 0.2 V
* mode 0 holds chop low (phase A), 1 holds it high (phase B), 2 runs it from 0.5 us
.param level=0 mode=0 period=10u
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 1 ? vdd / 2 : vdd - 0.2)}
rsource src in 1k
vchop chopsrc 0 pulse({mode == 1 ? vdd : 0} {mode == 0 ? 0 : vdd} 0.5u 1n 1n {period / 2 - 1n} {period})
rchop chopsrc chop 1k
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.save v(chop) v(in) v(out) i(vsrc) v(xdut.xamp.xcore.nd1) v(xdut.xamp.xcore.nd2) v(xdut.xamp.xcore.pd1) v(xdut.xamp.xcore.pd2)
.options method=gear reltol=1e-5
.control
foreach level 0 1 2
  alterparam level = $level

  * held phases from operating points
  alterparam mode = 0
  reset
  op
  let held = v(out) - v(in)
  set held_a = "$&held"
  alterparam mode = 1
  reset
  op
  let held = v(out) - v(in)
  echo "$held_a $&held" > chop_{$level}.held

  * two periods from the held phase A, whose state the first edge finds settled
  alterparam mode = 2
  reset
  tran 50n 21u
  let iin = -i(vsrc)
  wrdata chop_{$level}.txt v(chop) v(in) v(out) v(xdut.xamp.xcore.nd1) v(xdut.xamp.xcore.nd2) v(xdut.xamp.xcore.pd1) v(xdut.xamp.xcore.pd2) iin
end
.endc
.end
