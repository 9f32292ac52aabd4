* block_inpairs: input pairs' transconductance and tail currents against common mode

* supply and input
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsig sig cm dc 0 ac 1
rsource sig inp 1k

* cells as in rropamp, with a 0 V source in each fold port
* vnd1 and vnd2 read the NMOS drain currents, vpd1 and vpd2 the PMOS drain currents
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias
xpairs inp inn vbn vbp pairnd1 pairnd2 pairpd1 pairpd2 vdd 0 inpairs
vnd1 nd1 pairnd1 0
vnd2 nd2 pairnd2 0
vpd1 pairpd1 pd1 0
vpd2 pairpd2 pd2 0
xsum nd1 nd2 nd1 nd2 pd1 pd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd 0 summing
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

.save v(vdd) v(inp) v(inn) v(out) i(vnd1) i(vnd2) i(vpd1) i(vpd2)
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
let gm_n_sweep = levels * 0
let gm_p_sweep = levels * 0
let itail_n_sweep = levels * 0
let itail_p_sweep = levels * 0

* take the tails from the operating point and gm from one AC point at 1 Hz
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
  let tail_n = i(vnd1) + i(vnd2)
  let tail_p = i(vpd1) + i(vpd2)
  set tail_n_value = "$&tail_n"
  set tail_p_value = "$&tail_p"
  ac lin 1 1 1
  let vid = v(inp) - v(inn)
  let pair_n = real((i(vnd2) - i(vnd1)) / vid)
  let pair_p = real((i(vpd1) - i(vpd2)) / vid)
  set pair_n_value = "$&pair_n"
  set pair_p_value = "$&pair_p"
  setplot const
  let itail_n_sweep[index] = $tail_n_value
  let itail_p_sweep[index] = $tail_p_value
  let gm_n_sweep[index] = $pair_n_value
  let gm_p_sweep[index] = $pair_p_value
  let index = index + 1
end

* write the curves in SI units for the model fit
set wr_vecnames
set wr_singlescale
setplot new
let vcm = const.levels[0, const.count - 1]
let gm_n = const.gm_n_sweep[0, const.count - 1]
let gm_p = const.gm_p_sweep[0, const.count - 1]
let itail_n = const.itail_n_sweep[0, const.count - 1]
let itail_p = const.itail_p_sweep[0, const.count - 1]
setscale vcm
wrdata block_inpairs.txt gm_n gm_p itail_n itail_p

* print the figures at 0.1 V, VDD/2 and VDD - 0.1 V
setplot const
let last = count - 1
let gm_n_low_us = gm_n_sweep[0] * 1e6
let gm_n_mid_us = gm_n_sweep[count] * 1e6
let gm_n_high_us = gm_n_sweep[last] * 1e6
let gm_p_low_us = gm_p_sweep[0] * 1e6
let gm_p_mid_us = gm_p_sweep[count] * 1e6
let gm_p_high_us = gm_p_sweep[last] * 1e6
let itail_n_low_ua = itail_n_sweep[0] * 1e6
let itail_n_mid_ua = itail_n_sweep[count] * 1e6
let itail_n_high_ua = itail_n_sweep[last] * 1e6
let itail_p_low_ua = itail_p_sweep[0] * 1e6
let itail_p_mid_ua = itail_p_sweep[count] * 1e6
let itail_p_high_ua = itail_p_sweep[last] * 1e6
print gm_n_low_us gm_n_mid_us gm_n_high_us
print gm_p_low_us gm_p_mid_us gm_p_high_us
print itail_n_low_ua itail_n_mid_ua itail_n_high_ua
print itail_p_low_ua itail_p_mid_ua itail_p_high_ua
.endc
.end
