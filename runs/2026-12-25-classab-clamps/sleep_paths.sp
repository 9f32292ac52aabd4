* sleep_paths: leakage of inpairs, summing and classab with en low, by path

* supply and the bias lines at their power-down levels
vdd vdd 0 {vdd}
vvbn vbn 0 0
vvbnc vbnc 0 0
vvbp vbp 0 {vdd}
vvbpc vbpc 0 {vdd}
venb enb 0 {vdd}
venp enp 0 0

* each block's supply through its own 0 V source
vpairs vdd pairsvdd 0
vsum vdd sumvdd 0
vab vdd abvdd 0
xpairs in out vbn vbp nd1 nd2 pd1 pd2 pairsvdd 0 inpairs
xsum nd1 nd2 pd1 pd2 vbp vbpc vbnc left_top left_bottom gp gn sumvdd 0 summing
xab left_top left_bottom gp gn out vbn vbp enb enp abvdd 0 classab

* out held by another driver, with the input at the same level
vhold hold 0 0.1
vout hold out 0
vin in 0 0.1

.options reltol=1e-5
.control
op
let supply = v(vdd)
setplot const
let levels = vector(2)
let levels[0] = 0.1
let levels[1] = op1.supply - 0.1
let index = 0

foreach case low high
  let level = levels[index]
  alter vhold dc = $&level
  alter vin dc = $&level
  op

  * block supplies and out, in nA
  let supply_na = -i(vdd) * 1e9
  let pairs_na = i(vpairs) * 1e9
  let summing_na = i(vsum) * 1e9
  let classab_na = i(vab) * 1e9
  let blocks_na = pairs_na + summing_na + classab_na
  let out_na = i(vout) * 1e9
  echo "supply_{$case}_na = $&supply_na"
  echo "blocks_{$case}_na = $&blocks_na"
  echo "inpairs_{$case}_na = $&pairs_na"
  echo "summing_{$case}_na = $&summing_na"
  echo "classab_{$case}_na = $&classab_na"
  echo "out_{$case}_na = $&out_na"

  * each vdd-to-vss path by the current of its off device, in nA
  let pair_na = (@n.xab.xmabn.nsg13_lv_nmos[ids] + @n.xab.xmabp.nsg13_lv_pmos[ids]) * 1e9
  let p_stack_na = @n.xab.xmcut_spi.nsg13_lv_nmos[ids] * 1e9
  let n_stack_na = @n.xab.xmsni.nsg13_lv_pmos[ids] * 1e9
  let gp_fold_na = @n.xsum.xmpc2.nsg13_lv_pmos[ids] * 1e9
  let fold_sources_na = (@n.xsum.xmps1.nsg13_lv_pmos[ids] + @n.xsum.xmps2.nsg13_lv_pmos[ids]) * 1e9
  let pmos_tail_na = @n.xpairs.xmtp.nsg13_lv_pmos[ids] * 1e9
  let output_pmos_na = @n.xab.xmop.nsg13_lv_pmos[ids] * 1e9
  let gn_clamp_na = @n.xab.xmlift_gn.nsg13_lv_pmos[ids] * 1e9
  let paths_na = pair_na + p_stack_na + n_stack_na + gp_fold_na + fold_sources_na + pmos_tail_na + output_pmos_na + gn_clamp_na
  let rest_na = blocks_na - paths_na
  echo "path_pair_{$case}_na = $&pair_na"
  echo "path_p_stack_{$case}_na = $&p_stack_na"
  echo "path_n_stack_{$case}_na = $&n_stack_na"
  echo "path_gp_fold_{$case}_na = $&gp_fold_na"
  echo "path_fold_sources_{$case}_na = $&fold_sources_na"
  echo "path_pmos_tail_{$case}_na = $&pmos_tail_na"
  echo "path_output_pmos_{$case}_na = $&output_pmos_na"
  echo "path_gn_clamp_{$case}_na = $&gn_clamp_na"
  echo "paths_rest_{$case}_na = $&rest_na"
  let output_nmos_na = @n.xab.xmon.nsg13_lv_nmos[ids] * 1e9
  echo "output_nmos_{$case}_na = $&output_nmos_na"

  * device currents, drain to source, in nA
  foreach device mabn mspi mcut_spi mclamp_vabn mon mclamp_gn mfoot_gn mrn
    let id = @n.xab.x{$device}.nsg13_lv_nmos[ids] * 1e9
    echo "classab_{$device}_{$case}_na = $&id"
  end
  foreach device mabp msni mclamp_gp mclamp_vabp mop mlift_gn mrp
    let id = @n.xab.x{$device}.nsg13_lv_pmos[ids] * 1e9
    echo "classab_{$device}_{$case}_na = $&id"
  end
  foreach device mps1 mps2 mpc1 mpc2
    let id = @n.xsum.x{$device}.nsg13_lv_pmos[ids] * 1e9
    echo "summing_{$device}_{$case}_na = $&id"
  end
  foreach device mnc1 mnc2 mns1 mns2
    let id = @n.xsum.x{$device}.nsg13_lv_nmos[ids] * 1e9
    echo "summing_{$device}_{$case}_na = $&id"
  end
  foreach device mtp
    let id = @n.xpairs.x{$device}.nsg13_lv_pmos[ids] * 1e9
    echo "inpairs_{$device}_{$case}_na = $&id"
  end
  foreach device mtn
    let id = @n.xpairs.x{$device}.nsg13_lv_nmos[ids] * 1e9
    echo "inpairs_{$device}_{$case}_na = $&id"
  end

  * node voltages, in mV
  foreach node gp gn left_top left_bottom nd1 nd2 pd1 pd2 xab.vabp xab.vabn xab.sp1 xab.sn1 xab.spd xab.gnfoot xpairs.tn xpairs.tp
    let volt = v($node) * 1e3
    echo "node_{$node}_{$case}_mv = $&volt"
  end
  let index = index + 1
end
.endc
.end
