* chop_headroom: Vds - Vdsat of every stacked device of the chopped follower, chop held in each phase, and the fold switches' drops

.include ../spice/tolrailbuffer_chop.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
vchop chop 0 0
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* PSP gives vds and vdss with the device's own polarity, so PMOS figures need no sign change.
* Device figures need a --schematic run: extracted devices are renumbered.
.options method=gear reltol=1e-5
.control
op
let supply = v(vdd)
setplot const
let levels = vector(3)
let levels[0] = op1.supply / 2
let levels[1] = 0.1
let levels[2] = op1.supply - 0.1
let chop_high = op1.supply

* phase 0 holds chop low (a), 1 holds it high (b)
foreach phase 0 1
if $phase = 1
  alter vchop dc = chop_high
  set side = b
else
  set side = a
end
let index = 0
foreach case rest low high
  let level = levels[index]
  alter vsrc dc = $&level
  op

  * margins of the input pairs
  foreach device mn1 mn2 mtn
    let margin = (@n.xdut.xamp.xcore.xpairs.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xcore.xpairs.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo inpairs_{$device}_{$case}_{$side}_mv = $&margin
  end
  foreach device mtp mp1 mp2
    let margin = (@n.xdut.xamp.xcore.xpairs.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xcore.xpairs.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo inpairs_{$device}_{$case}_{$side}_mv = $&margin
  end

  * margins of the summing stage
  foreach device mps1 mps2 mpc1 mpc2
    let margin = (@n.xdut.xamp.xcore.xsum.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xcore.xsum.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo summing_{$device}_{$case}_{$side}_mv = $&margin
  end
  foreach device mnc1 mnc2 mns1 mns2
    let margin = (@n.xdut.xamp.xcore.xsum.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xcore.xsum.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo summing_{$device}_{$case}_{$side}_mv = $&margin
  end

  * margins of the class-AB stacks, pairs and output
  foreach device msp1 msp2 msni mrp mabp mop
    let margin = (@n.xdut.xamp.xcore.xab.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xcore.xab.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo classab_{$device}_{$case}_{$side}_mv = $&margin
  end
  foreach device mspi msn2 msn1 mrn mabn mon
    let margin = (@n.xdut.xamp.xcore.xab.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xcore.xab.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo classab_{$device}_{$case}_{$side}_mv = $&margin
  end

  * margins of the reference and the cascode bias stacks
  foreach device m1 m2 m6 m7 m9 m12 m13 m14 m15 m16
    let margin = (@n.xdut.xamp.xbias.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xbias.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo bias_{$device}_{$case}_{$side}_mv = $&margin
  end
  foreach device m3 m4 m5 m8 m11 m10 m17 m18 m19
    let margin = (@n.xdut.xamp.xbias.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xbias.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo bias_{$device}_{$case}_{$side}_mv = $&margin
  end

  * drops across the fold switches, from each fold node to the cascode source it feeds
  if $phase = 0
    let drop_nd1 = (v(xdut.xamp.xcore.nd1) - v(xdut.xamp.xcore.nc1)) * 1e3
    let drop_nd2 = (v(xdut.xamp.xcore.nd2) - v(xdut.xamp.xcore.nc2)) * 1e3
    let drop_pd1 = (v(xdut.xamp.xcore.pc1) - v(xdut.xamp.xcore.pd1)) * 1e3
    let drop_pd2 = (v(xdut.xamp.xcore.pc2) - v(xdut.xamp.xcore.pd2)) * 1e3
  else
    let drop_nd1 = (v(xdut.xamp.xcore.nd1) - v(xdut.xamp.xcore.nc2)) * 1e3
    let drop_nd2 = (v(xdut.xamp.xcore.nd2) - v(xdut.xamp.xcore.nc1)) * 1e3
    let drop_pd1 = (v(xdut.xamp.xcore.pc2) - v(xdut.xamp.xcore.pd1)) * 1e3
    let drop_pd2 = (v(xdut.xamp.xcore.pc1) - v(xdut.xamp.xcore.pd2)) * 1e3
  end
  echo switch_nd1_{$case}_{$side}_mv = $&drop_nd1
  echo switch_nd2_{$case}_{$side}_mv = $&drop_nd2
  echo switch_pd1_{$case}_{$side}_mv = $&drop_pd1
  echo switch_pd2_{$case}_{$side}_mv = $&drop_pd2

  * output currents and gate floors
  let current = abs(@n.xdut.xamp.xcore.xab.xmop.nsg13_lv_pmos[ids]) * 1e6
  echo mop_{$case}_{$side}_ua = $&current
  let current = abs(@n.xdut.xamp.xcore.xab.xmon.nsg13_lv_nmos[ids]) * 1e6
  echo mon_{$case}_{$side}_ua = $&current
  let floor = v(xdut.xamp.xcore.gn) * 1e3
  echo gn_{$case}_{$side}_mv = $&floor
  let floor = (v(vdd) - v(xdut.xamp.xcore.gp)) * 1e3
  echo vdd_minus_gp_{$case}_{$side}_mv = $&floor

  setplot const
  let index = index + 1
end
end
.endc
.end
