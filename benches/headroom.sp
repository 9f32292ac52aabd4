* headroom: Vds - Vdsat of every stacked device, at rest and at both range ends

.include ../spice/tolrailbuffer.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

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
let index = 0

foreach case rest low high
  let level = levels[index]
  alter vsrc dc = $&level
  op

  * margins of the input pairs
  foreach device mn1 mn2 mtn
    let margin = (@n.xdut.xamp.xpairs.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xpairs.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo inpairs_{$device}_{$case}_mv = $&margin
  end
  foreach device mtp mp1 mp2
    let margin = (@n.xdut.xamp.xpairs.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xpairs.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo inpairs_{$device}_{$case}_mv = $&margin
  end

  * margins of the summing stage
  foreach device mps1 mps2 mpc1 mpc2
    let margin = (@n.xdut.xamp.xsum.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xsum.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo summing_{$device}_{$case}_mv = $&margin
  end
  foreach device mnc1 mnc2 mns1 mns2
    let margin = (@n.xdut.xamp.xsum.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xsum.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo summing_{$device}_{$case}_mv = $&margin
  end

  * margins of the class-AB stacks, pairs and output
  foreach device msp1 msp2 msni mrp mabp mop
    let margin = (@n.xdut.xamp.xab.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xab.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo classab_{$device}_{$case}_mv = $&margin
  end
  foreach device mspi msn2 msn1 mrn mabn mon
    let margin = (@n.xdut.xamp.xab.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xab.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo classab_{$device}_{$case}_mv = $&margin
  end

  * margins of the reference and the cascode bias stacks
  foreach device m1 m2 m6 m7 m9 m12 m13 m14 m15 m16
    let margin = (@n.xdut.xamp.xbias.x{$device}.nsg13_lv_nmos[vds] - @n.xdut.xamp.xbias.x{$device}.nsg13_lv_nmos[vdss]) * 1e3
    echo bias_{$device}_{$case}_mv = $&margin
  end
  foreach device m3 m4 m5 m8 m11 m10 m17 m18 m19
    let margin = (@n.xdut.xamp.xbias.x{$device}.nsg13_lv_pmos[vds] - @n.xdut.xamp.xbias.x{$device}.nsg13_lv_pmos[vdss]) * 1e3
    echo bias_{$device}_{$case}_mv = $&margin
  end

  * output currents and gate floors
  let current = abs(@n.xdut.xamp.xab.xmop.nsg13_lv_pmos[ids]) * 1e6
  echo mop_{$case}_ua = $&current
  let current = abs(@n.xdut.xamp.xab.xmon.nsg13_lv_nmos[ids]) * 1e6
  echo mon_{$case}_ua = $&current
  let floor = v(xdut.xamp.gn) * 1e3
  echo gn_{$case}_mv = $&floor
  let floor = (v(vdd) - v(xdut.xamp.gp)) * 1e3
  echo vdd_minus_gp_{$case}_mv = $&floor

  setplot const
  let index = index + 1
end
.endc
.end
