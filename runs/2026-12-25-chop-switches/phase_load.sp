* phase_load: phase line loads

* set the chop period, phase edges, input dead time and fold overlap
.param period=10u edge=1n dead=10n overlap=10n level=0.6 fold_top=1 fold_bottom=0.2

vdd vdd 0 {vdd}

* drive ideal input phases, breaking before making
via ia 0 pulse({vdd} 0 {period/2 - dead/2 - edge/2} {edge} {edge} {period/2 + dead - edge} {period})
viab iab 0 pulse(0 {vdd} {period/2 - dead/2 - edge/2} {edge} {edge} {period/2 + dead - edge} {period})
vib ib 0 pulse(0 {vdd} {period/2 + dead/2 - edge/2} {edge} {edge} {period/2 - dead - edge} {period})
vibb ibb 0 pulse({vdd} 0 {period/2 + dead/2 - edge/2} {edge} {edge} {period/2 - dead - edge} {period})

* drive ideal fold phases, making before breaking
vfa fa 0 pulse({vdd} 0 {period/2 + overlap/2 - edge/2} {edge} {edge} {period/2 - overlap - edge} {period})
vfab fab 0 pulse(0 {vdd} {period/2 + overlap/2 - edge/2} {edge} {edge} {period/2 - overlap - edge} {period})
vfb fb 0 pulse(0 {vdd} {period/2 - overlap/2 - edge/2} {edge} {edge} {period/2 + overlap - edge} {period})
vfbb fbb 0 pulse({vdd} 0 {period/2 - overlap/2 - edge/2} {edge} {edge} {period/2 + overlap - edge} {period})

* hold every signal node on an ideal source
vsignal signal 0 {level}
xin signal signal signal signal ia iab ib ibb vdd 0 chopin
vtop top 0 {fold_top}
vbottom bottom 0 {fold_bottom}
xfold top top top top bottom bottom bottom bottom fa fab fb fbb vdd 0 chopfold

.save v(vdd) i(via) i(viab) i(vib) i(vibb) i(vfa) i(vfab) i(vfb) i(vfbb)
.options method=gear reltol=1e-5
.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = op1.supply / 2
let levels[2] = op1.supply - 0.2
let top = op1.supply - 0.17
alterparam fold_top = $&top
let index = 0

* integrate each driver's charge over both edges at each level
foreach case low mid high
  let value = levels[index]
  alterparam level = $&value
  reset
  tran 0.1n 10.1u 0 2n
  let delivered = 0
  foreach line ia iab ib ibb fa fab fb fbb
    meas tran first integ i(v$line) from=4.9u to=5.1u
    meas tran second integ i(v$line) from=9.9u to=10.1u
    let charge = abs(first)
    if abs(second) > charge
      let charge = abs(second)
    end
    let c_{$line}_{$case}_ff = charge / op1.supply * 1e15
    print c_{$line}_{$case}_ff
    let rising = -first
    if -second > rising
      let rising = -second
    end
    let delivered = delivered + rising
  end
  let line_current_{$case}_na = delivered * 100e3 * 1e9
  print line_current_{$case}_na
  let index = index + 1
end

* hold phase A as in sleep, chopin at the lowest input and chopfold's nodes at vss
alterparam level = 0.1
alterparam fold_top = 0
alterparam fold_bottom = 0
reset
op
foreach line ia iab ib ibb fa fab fb fbb
  let i_{$line}_sleep_na = -i(v$line) * 1e9
  print i_{$line}_sleep_na
end
.endc
.end
