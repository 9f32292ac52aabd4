* clamp_leakage: clamp currents into gp, gn and the stack gates with en high

.include ../../spice/tolrailbuffer.spice

* supply and input
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* ide is the whole drain terminal current (channel, junction, gate overlap and GIDL), into the clamp
.options reltol=1e-5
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
  foreach device mclamp_gn mclamp_vabn mcut_spi mfoot_gn
    let leak = @n.xdut.xamp.xab.x{$device}.nsg13_lv_nmos[ide] * 1e12
    echo "{$device}_{$case}_pa = $&leak"
  end
  foreach device mclamp_gp mclamp_vabp mlift_gn
    let leak = @n.xdut.xamp.xab.x{$device}.nsg13_lv_pmos[ide] * 1e12
    echo "{$device}_{$case}_pa = $&leak"
  end
  foreach node gp gn xab.vabp xab.vabn xab.gnfoot xab.spd
    let volt = v(xdut.xamp.$node) * 1e3
    echo "node_{$node}_{$case}_mv = $&volt"
  end
  let index = index + 1
end
.endc
.end
