* chopin_charge: input chopper charge and current

* set the chop period, phase edges and dead time
.param period=10u edge=1n dead=10n level=0.6

* bias the input pairs
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias
vnd nd 0 {vdd - 0.17}
vpd pd 0 0.2

* drive ideal phases, ia and ib breaking before making
via ia 0 pulse({vdd} 0 {period/2 - dead/2 - edge/2} {edge} {edge} {period/2 + dead - edge} {period})
viab iab 0 pulse(0 {vdd} {period/2 - dead/2 - edge/2} {edge} {edge} {period/2 + dead - edge} {period})
vib ib 0 pulse(0 {vdd} {period/2 + dead/2 - edge/2} {edge} {edge} {period/2 - dead - edge} {period})
vibb ibb 0 pulse({vdd} 0 {period/2 + dead/2 - edge/2} {edge} {edge} {period/2 - dead - edge} {period})

* feed the clocked chopper, inn from a stand-in for the follower's output
vsrc src 0 {level}
rsource src in 1k
vout drive 0 {level}
rout drive inn 100
cout inn 0 10p
xdut in inn ga gb ia iab ib ibb vdd 0 chopin
xpairs ga gb vbn vbp nd nd pd pd vdd 0 inpairs

* hold two more copies in phase A and phase B
vsrca srca 0 {level}
rsourcea srca ina 1k
routa drive inna 100
couta inna 0 10p
xhelda ina inna gaa gba high 0 0 high vdd 0 chopin
xpairsa gaa gba vbn vbp nd nd pd pd vdd 0 inpairs
vsrcb srcb 0 {level}
rsourceb srcb inb 1k
routb drive innb 100
coutb innb 0 10p
xheldb inb innb gab gbb 0 high high 0 vdd 0 chopin
xpairsb gab gbb vbn vbp nd nd pd pd vdd 0 inpairs

.save v(vdd) v(in) v(inn) v(ga) v(gb) i(vsrc) i(vsrca) i(vsrcb) i(vout)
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
let index = 0

* measure three whole periods and one edge of each kind at each level
foreach case low mid high
  let value = levels[index]
  alterparam level = $&value
  reset
  tran 0.2n 46u 0 5n
  meas tran charge_run integ i(vsrc) from=12.5u to=42.5u
  meas tran charge_held_a integ i(vsrca) from=12.5u to=42.5u
  meas tran charge_held_b integ i(vsrcb) from=12.5u to=42.5u
  meas tran current_a avg i(vsrca) from=40u to=46u
  meas tran current_b avg i(vsrcb) from=40u to=46u
  meas tran charge_ba integ i(vsrc) from=39.9u to=40.4u
  meas tran charge_ab integ i(vsrc) from=44.9u to=45.4u
  let split = v(ga) - v(gb)
  meas tran split_ba integ split from=39.9u to=40.4u
  meas tran split_ab integ split from=44.9u to=45.4u
  let held = -(charge_held_a + charge_held_b) / 2 / 30u
  let run = -charge_run / 30u
  let iin_held_{$case}_na = held * 1e9
  let iin_run_{$case}_na = run * 1e9
  let charge_period_{$case}_fc = (run - held) * 10u * 1e15
  let charge_ab_{$case}_fc = (-charge_ab + current_a * 0.1u + current_b * 0.4u) * 1e15
  let charge_ba_{$case}_fc = (-charge_ba + current_b * 0.1u + current_a * 0.4u) * 1e15
  let gate_split_ab_{$case}_mvns = split_ab * 1e12
  let gate_split_ba_{$case}_mvns = split_ba * 1e12
  print iin_held_{$case}_na iin_run_{$case}_na charge_period_{$case}_fc charge_ab_{$case}_fc charge_ba_{$case}_fc gate_split_ab_{$case}_mvns gate_split_ba_{$case}_mvns
  let index = index + 1
end
.endc
.end
