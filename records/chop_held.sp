* chop_held: held phases of the chopped follower from operating points and from transients

.include ../spice/tolrailbuffer_chop.spice

* level 0, 1 or 2 puts the input at 0.2 V, VDD/2 or VDD - 0.2 V; mode 0 holds chop low, 1 high
.param level=0 mode=0
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 1 ? vdd / 2 : vdd - 0.2)}
rsource src in 1k
vchop chopsrc 0 {mode == 1 ? vdd : 0}
rchop chopsrc chop 1k
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.save v(in) v(out)
.options method=gear reltol=1e-5
.control
foreach level 0 1 2
  alterparam level = $level
  foreach mode 0 1
    alterparam mode = $mode
    reset
    op
    let held_op_uv = (v(out) - v(in)) * 1e6
    print held_op_uv
    tran 50n 21u
    let error = v(out) - v(in)
    meas tran held avg error from=0.5005u to=20.5005u
    let held_tran_uv = held * 1e6
    print held_tran_uv
  end
end
.endc
.end
