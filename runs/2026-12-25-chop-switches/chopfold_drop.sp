* chopfold_drop: fold switch drop

.include ../../spice/tolrailbuffer.spice

* run the continuous buffer as a follower with the specification's source and load
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xbuffer in out vdd vdd 0 tolrailbuffer
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* hold one fold chopper in each phase, with each cascode's current on its cascode node
xheld_a nd1 nd2 nc1a nc2a pd1 pd2 pc1a pc2a high 0 0 high vdd 0 chopfold
xheld_b nd1 nd2 nc1b nc2b pd1 pd2 pc1b pc2b 0 high high 0 vdd 0 chopfold
vnd1 nd1 0 1
vnd2 nd2 0 1
vpd1 pd1 0 0.2
vpd2 pd2 0 0.2
inc1a nc1a 0 20u
inc2a nc2a 0 20u
inc1b nc1b 0 20u
inc2b nc2b 0 20u
ipc1a vdd pc1a 20u
ipc2a vdd pc2a 20u
ipc1b vdd pc1b 20u
ipc2b vdd pc2b 20u

* Cascode currents need a --schematic run: extracted devices are renumbered.
.options method=gear reltol=1e-6
.control
op
let supply = v(vdd)
setplot const
let levels = vector(5)
let levels[0] = 0.1
let levels[1] = 0.2
let levels[2] = op1.supply / 2
let levels[3] = op1.supply - 0.2
let levels[4] = op1.supply - 0.1
let index = 0
set drop_max = 0

foreach case low0p1 low0p2 mid high0p2 high0p1
  let level = levels[index]
  alter vsrc dc = $&level
  op

  * copy the buffer's cascode currents and fold node levels onto the held copies
  let ip1 = abs(@n.xbuffer.xamp.xsum.xmpc1.nsg13_lv_pmos[ids])
  let ip2 = abs(@n.xbuffer.xamp.xsum.xmpc2.nsg13_lv_pmos[ids])
  let in1 = abs(@n.xbuffer.xamp.xsum.xmnc1.nsg13_lv_nmos[ids])
  let in2 = abs(@n.xbuffer.xamp.xsum.xmnc2.nsg13_lv_nmos[ids])
  let vnd1 = v(xbuffer.xamp.nd1)
  let vnd2 = v(xbuffer.xamp.nd2)
  let vpd1 = v(xbuffer.xamp.pd1)
  let vpd2 = v(xbuffer.xamp.pd2)
  set ip1 = $&ip1
  set ip2 = $&ip2
  set in1 = $&in1
  set in2 = $&in2
  alter vnd1 dc = $&vnd1
  alter vnd2 dc = $&vnd2
  alter vpd1 dc = $&vpd1
  alter vpd2 dc = $&vpd2
  alter inc1a dc = $&ip1
  alter inc1b dc = $&ip1
  alter inc2a dc = $&ip2
  alter inc2b dc = $&ip2
  alter ipc1a dc = $&in1
  alter ipc1b dc = $&in1
  alter ipc2a dc = $&in2
  alter ipc2b dc = $&in2
  op

  * read the drops, phase B crossed
  let drops_p = vector(4)
  let drops_p[0] = v(nd1) - v(nc1a)
  let drops_p[1] = v(nd2) - v(nc2a)
  let drops_p[2] = v(nd1) - v(nc2b)
  let drops_p[3] = v(nd2) - v(nc1b)
  let drops_n = vector(4)
  let drops_n[0] = v(pc1a) - v(pd1)
  let drops_n[1] = v(pc2a) - v(pd2)
  let drops_n[2] = v(pc2b) - v(pd1)
  let drops_n[3] = v(pc1b) - v(pd2)
  let drop_p_mv = maximum(drops_p) * 1e3
  let drop_n_mv = maximum(drops_n) * 1e3
  let currents = vector(4)
  let currents[0] = $ip1
  let currents[1] = $ip2
  let currents[2] = $in1
  let currents[3] = $in2
  let current_ua = maximum(currents) * 1e6
  let ron_p_ohm = drops_p[0] / $ip1
  let ron_n_ohm = drops_n[0] / $in1
  echo switch_current_{$case}_ua = $&current_ua
  echo drop_p_{$case}_mv = $&drop_p_mv
  echo drop_n_{$case}_mv = $&drop_n_mv
  echo ron_p_{$case}_ohm = $&ron_p_ohm
  echo ron_n_{$case}_ohm = $&ron_n_ohm
  if drop_p_mv > $drop_max
    set drop_max = $&drop_p_mv
  end
  if drop_n_mv > $drop_max
    set drop_max = $&drop_n_mv
  end
  let index = index + 1
end
echo drop_max_mv = $drop_max
.endc
.end
