* held: chopclk asleep with chop running, and its static leakage

.param fchop=100k cload=150f sleep=1 running=1 level=0
.csparam supply_v={vdd}

* supply, enable and chop through 1 kohm; with running=0 chop rests at level
vdd vdd 0 {vdd}
venb enb 0 {sleep * vdd}
vchop source 0 pulse({level * vdd} {running * vdd + (1 - running) * level * vdd} 1u 1n 1n {0.5/fchop - 1n} {1/fchop})
rchop source chop 1k

xdut chop enb ia iab ib ibb fa fab fb fbb vdd 0 chopclk

* gate load of the switch cells on each phase line
cia ia 0 {cload}
ciab iab 0 {cload}
cib ib 0 {cload}
cibb ibb 0 {cload}
cfa fa 0 {cload}
cfab fab 0 {cload}
cfb fb 0 {cload}
cfbb fbb 0 {cload}

.save v(chop) v(ia) v(iab) v(ib) v(ibb) v(fa) v(fab) v(fb) v(fbb) i(vdd) i(vchop)
.options method=gear reltol=1e-4
.control
set num_threads=1
let start = 6e-6
let stop = 46e-6

* run asleep with chop running, four whole periods after the first
tran 1n $&stop 0 20n
meas tran supply avg i(vdd) from=$&start to=$&stop
let sleep_running_na = -supply * 1e9
print sleep_running_na

* read each line's extremes; phase A is ia, ibb, fa, fbb at vdd and the rest at vss
let supply_level = supply_v
let held_deviation = vector(8)
let index = 0
foreach line ia ibb fa fbb
  meas tran lowest min v($line) from=$&start to=$&stop
  let held_deviation[index] = supply_level - lowest
  let index = index + 1
end
foreach line iab ib fab fb
  meas tran highest max v($line) from=$&start to=$&stop
  let held_deviation[index] = highest
  let index = index + 1
end
let held_deviation_mv = vecmax(held_deviation) * 1e3
print held_deviation_mv

* take the static leakage asleep and awake, chop resting low and high
foreach state 1 0
  foreach rest 0 1
    alterparam sleep = $state
    alterparam running = 0
    alterparam level = $rest
    reset
    tran 1n $&stop 0 200n
    meas tran supply avg i(vdd) from=$&start to=$&stop
    let leak = -supply * 1e9
    if $state > 0
      if $rest > 0
        let leak_sleep_chop_high_na = leak
        print leak_sleep_chop_high_na
      else
        let leak_sleep_chop_low_na = leak
        print leak_sleep_chop_low_na
      end
    else
      if $rest > 0
        let leak_phase_b_na = leak
        print leak_phase_b_na
      else
        let leak_phase_a_na = leak
        print leak_phase_a_na
      end
    end
  end
end
.endc
.end
