* block_summing: summing stage's output resistance and the current imbalance it demands

* supply and input
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 1k

* cells as in rropamp, with a 0 V source in each fold port and each output port
* vnd1 and vnd2 read the NMOS drain currents, vpd1 and vpd2 the PMOS drain currents
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias
xpairs inp inn vbn vbp pairnd1 pairnd2 pairpd1 pairpd2 vdd 0 inpairs
vnd1 nd1 pairnd1 0
vnd2 nd2 pairnd2 0
vpd1 pairpd1 pd1 0
vpd2 pairpd2 pd2 0
xsum nd1 nd2 nd1 nd2 pd1 pd2 pd1 pd2 vbp vbpc vbnc lt lb sumgp sumgn vdd 0 summing
vgp gp sumgp dc 0 ac 0
vgn gn sumgn dc 0 ac 0
xab lt lb gp gn out vbn vbp enb enp vdd 0 classab

* the DC loop closes through lfb and cfb grounds inn for AC, so out rests at the common mode
lfb out inn 1e9
cfb inn 0 1

* The DC loop has a second state with gp and gn near vss, which the operating point found once at
* ss, 70 C, 1.32 V; a hint near the running levels keeps it on the follower's own state.
.nodeset v(gp)={vdd-0.45} v(gn)=0.45

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.save v(vdd) v(inp) v(out) v(sumgp) v(sumgn) i(vnd1) i(vnd2) i(vpd1) i(vpd2) i(vgp) i(vgn)
.options method=gear reltol=1e-5
.control
set num_threads=1

* find the range ends from the supply
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.1
let middle = op1.supply / 2

* build the common-mode grid, both ends exact, then VDD/2
let count = ceil((top - 0.1) / 0.05 - 1e-3) + 1
let levels = 0.1 + vector(count + 1) * 0.05
let levels[count - 1] = top
let levels[count] = middle
let imbalance_n_sweep = levels * 0
let imbalance_p_sweep = levels * 0
let rout_gp_sweep = levels * 0
let rout_gn_sweep = levels * 0

* take the imbalance from the operating point and rout from 1 Hz, one test source at a time
* vgp and vgn drive their current into the summing side, so v(sumgp) / i(vgp) is its own impedance
let index = 0
while index < count + 1
  alter vcm dc = levels[index]
  op

  * stop on an operating point that is not the follower's, so a wrong state never reaches the fit
  let stray = abs(v(out) - v(inp))
  let level_now = levels[index]
  if stray > 0.01
    echo "error: out is $&stray V from inp at the common mode $&level_now V, not the follower's operating point"
    quit 1
  end
  let imbalance_n = i(vnd1) - i(vnd2)
  let imbalance_p = i(vpd1) - i(vpd2)
  set imbalance_n_value = "$&imbalance_n"
  set imbalance_p_value = "$&imbalance_p"
  alter vgp acmag = 1
  alter vgn acmag = 0
  ac lin 1 1 1
  let resistance = real(v(sumgp) / i(vgp))
  set rout_gp_value = "$&resistance"
  alter vgp acmag = 0
  alter vgn acmag = 1
  ac lin 1 1 1
  let resistance = real(v(sumgn) / i(vgn))
  set rout_gn_value = "$&resistance"
  setplot const
  let imbalance_n_sweep[index] = $imbalance_n_value
  let imbalance_p_sweep[index] = $imbalance_p_value
  let rout_gp_sweep[index] = $rout_gp_value
  let rout_gn_sweep[index] = $rout_gn_value
  let index = index + 1
end

* write the curves in SI units for the model fit
set wr_vecnames
set wr_singlescale
setplot new
let vcm = const.levels[0, const.count - 1]
let imbalance_n = const.imbalance_n_sweep[0, const.count - 1]
let imbalance_p = const.imbalance_p_sweep[0, const.count - 1]
let rout_gp = const.rout_gp_sweep[0, const.count - 1]
let rout_gn = const.rout_gn_sweep[0, const.count - 1]
setscale vcm
wrdata block_summing.txt imbalance_n imbalance_p rout_gp rout_gn

* print the figures at 0.1 V, VDD/2 and VDD - 0.1 V
setplot const
let last = count - 1
let rout_gp_low_mohm = rout_gp_sweep[0] * 1e-6
let rout_gp_mid_mohm = rout_gp_sweep[count] * 1e-6
let rout_gp_high_mohm = rout_gp_sweep[last] * 1e-6
let rout_gn_low_mohm = rout_gn_sweep[0] * 1e-6
let rout_gn_mid_mohm = rout_gn_sweep[count] * 1e-6
let rout_gn_high_mohm = rout_gn_sweep[last] * 1e-6
let imbalance_n_low_na = imbalance_n_sweep[0] * 1e9
let imbalance_n_mid_na = imbalance_n_sweep[count] * 1e9
let imbalance_n_high_na = imbalance_n_sweep[last] * 1e9
let imbalance_p_low_na = imbalance_p_sweep[0] * 1e9
let imbalance_p_mid_na = imbalance_p_sweep[count] * 1e9
let imbalance_p_high_na = imbalance_p_sweep[last] * 1e9
print rout_gp_low_mohm rout_gp_mid_mohm rout_gp_high_mohm
print rout_gn_low_mohm rout_gn_mid_mohm rout_gn_high_mohm
print imbalance_n_low_na imbalance_n_mid_na imbalance_n_high_na
print imbalance_p_low_na imbalance_p_mid_na imbalance_p_high_na
.endc
.end
