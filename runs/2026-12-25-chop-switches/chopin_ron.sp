* chopin_ron: input chopper on-resistance

* hold one copy in each phase
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xa inpa inna gaa gba high 0 0 high vdd 0 chopin
xb inpb innb gab gbb 0 high high 0 vdd 0 chopin

* put 1 mV across every path
vlevel level 0 {vdd/2}
vinpa inpa level 0
vinna inna level 0
vgaa gaa level 1m
vgba gba level 1m
vinpb inpb level 0
vinnb innb level 0
vgab gab level 1m
vgbb gbb level 1m

.options reltol=1e-6
.control
op
let top = v(vdd) - 0.1
let middle = v(vdd) / 2
set top = $&top
set middle = $&middle
dc vlevel 0.1 $top 0.005
let ron_a1 = 1m / abs(i(vgaa)) / 1e3
let ron_a2 = 1m / abs(i(vgba)) / 1e3
let ron_b1 = 1m / abs(i(vgbb)) / 1e3
let ron_b2 = 1m / abs(i(vgab)) / 1e3
foreach path a1 a2 b1 b2
  meas dc ron_{$path}_mid_kohm find ron_{$path} at=$middle
  meas dc ron_{$path}_max_kohm max ron_{$path}
  meas dc ron_{$path}_low_kohm find ron_{$path} at=0.1
  let last = ron_{$path}[length(ron_{$path}) - 1]
  echo ron_{$path}_high_kohm = $&last
end
* find the level of the largest resistance
let worst = v(level)[0]
let largest = ron_a1[0]
let index = 0
while index < length(ron_a1)
  if ron_a1[index] > largest
    let largest = ron_a1[index]
    let worst = v(level)[index]
  end
  let index = index + 1
end
echo ron_worst_level_v = $&worst
wrdata chopin_ron.txt ron_a1 ron_a2 ron_b1 ron_b2
.endc
.end
