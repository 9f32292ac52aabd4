* chop_mc: chopped mean of the follower's offset at 0.2 V and VDD - 0.2 V, one mismatch sample a run

.include ../spice/tolrailbuffer_chop.spice

* high=1 puts the input at VDD - 0.2 V, else 0.2 V; chop runs from 0.5 us
.param high=0
vdd vdd 0 {vdd}
vsrc src 0 {high ? vdd - 0.2 : 0.2}
rsource src in 1k
vchop chopsrc 0 pulse(0 {vdd} 0.5u 1n 1n 4.999u 10u)
rchop chopsrc chop 1k
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* mean over the first whole period, from one rising chop edge to the next; the run starts settled in phase A
.save v(in) v(out)
.options method=gear reltol=1e-5
.control
foreach high 0 1
  alterparam high = $high
  reset
  tran 50n 11u
  let error = v(out) - v(in)
  meas tran mean avg error from=0.5005u to=10.5005u
  let uv = mean * 1e6
  if $high = 0
    let mean_low_uv = uv
    print mean_low_uv
    set low_uv = "$&uv"
  else
    let mean_high_uv = uv
    print mean_high_uv
    let change_uv = uv - ($low_uv)
    print change_uv
  end
end
.endc
.end
