* clock_supply: chopclk supply current with chop running

.param fchop=100k cload=150f

* supply, enable and chop through 1 kohm
vdd vdd 0 {vdd}
venb enb 0 0
vchop source 0 pulse(0 {vdd} 1u 1n 1n {0.5/fchop - 1n} {1/fchop})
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

.save v(chop) v(ia) i(vdd) i(vchop)
.options method=gear reltol=1e-4
.control
set num_threads=1

* average over two whole periods after the first, at each chop frequency
foreach frequency 100e3 200e3
  alterparam fchop = $frequency
  reset
  let period = 1 / $frequency
  let start = 1e-6 + period - 0.25 * period
  let stop = start + 2 * period
  tran 1n $&stop 0 20n
  meas tran supply avg i(vdd) from=$&start to=$&stop
  meas tran chop_pin avg i(vchop) from=$&start to=$&stop
  let current_ua = -supply * 1e6
  let chop_pin_pa = -chop_pin * 1e12
  let khz = $frequency / 1e3
  echo "chop at $&khz kHz"
  if $frequency < 150e3
    let iq_100k_ua = current_ua
    let charge_per_period_pc = current_ua * 1e-6 * period * 1e12
    print iq_100k_ua charge_per_period_pc
  else
    let iq_200k_ua = current_ua
    print iq_200k_ua
  end
end
.endc
.end
