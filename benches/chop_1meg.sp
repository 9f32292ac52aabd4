* chop_1meg: chopped follower fed from a 1 Mohm source, settling after each chop edge

.include ../spice/tolrailbuffer_chop.spice

* level 0, 1 or 2 puts the input at 0.2 V, VDD/2 or VDD - 0.2 V
* chop runs from 0.5 us
.param level=0 period=10u
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 1 ? vdd / 2 : vdd - 0.2)}
rsource src in 1meg
vchop chopsrc 0 pulse(0 {vdd} 0.5u 1n 1n {period / 2 - 1n} {period})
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

  * one period to settle, then two to measure
  reset
  tran 50n 31u
  let iin = -i(vsrc)
  wrdata chop_1meg_{$level}.txt v(chop) v(in) v(out) v(xdut.xamp.xcore.nd1) v(xdut.xamp.xcore.nd2) v(xdut.xamp.xcore.pd1) v(xdut.xamp.xcore.pd2) iin
end
.endc
.end
