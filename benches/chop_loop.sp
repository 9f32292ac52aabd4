* chop_loop: loop gain of the chopped follower with chop held in each phase, on a 50 mV input grid

.include ../spice/rropamp_chop.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src inp 1k
vchop chop 0 0

* loop opened by a series source between out and inn: T = -v(out)/v(inn)
xamp inp inn out vdd chop vdd 0 rropamp_chop
vbreak inn out dc 0 ac 1

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-5
.control
set appendwrite
shell rm -f loop_0.txt loop_1.txt
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.1
let chop_high = op1.supply
* phase 0 holds chop low (phase A), 1 holds it high (phase B)
foreach phase 0 1
  if $phase = 1
    alter vchop dc = chop_high
  end
  let level = 0.1
  let last = 0
  while last = 0
    if level > top - 1e-6
      let level = top
      let last = 1
    end
    alter vsrc dc = level
    ac dec 50 1 1g
    let loopgain = -v(out) / v(inn)
    let input = real(loopgain) * 0 + level
    wrdata loop_{$phase}.txt real(loopgain) imag(loopgain) input
    setplot const
    let level = level + 0.05
  end
end
.endc
.end
