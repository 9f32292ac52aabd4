* block_classab: output stage's rest current, output resistance, swing and small-signal curves

* supply and input
vdd vdd 0 {vdd}
vcm cm 0 dc {vdd/2} ac 0
rsource cm inp 1k

* cells as in rropamp, with 0 V sources in the output stage's supply, output and gate ports
* vsupply reads the current into its vdd port, vout feeds current into its out port
* vgp and vgn drive their current into the summing side, so -i(vgp) enters classab
xbias vdd 0 vdd vbn vbnc vbp vbpc biasenb biasenp bias
xpairs inp inn vbn vbp nd1 nd2 pd1 pd2 vdd 0 inpairs
xsum nd1 nd2 nd1 nd2 pd1 pd2 pd1 pd2 vbp vbpc vbnc lt lb sumgp sumgn vdd 0 summing
vgp gp sumgp dc 0 ac 0
vgn gn sumgn dc 0 ac 0
* enable phases held at their running levels, so the stage's clamps stay off
xab lt lb gp gn stageout vbn vbp 0 vdd stagevdd 0 classab
vsupply vdd stagevdd 0
vout out stageout dc 0 ac 1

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

* AC short of out for the level sweep, left open until then
cshort out 0 1e-18

.save v(vdd) v(inp) v(inn) v(out) v(stageout) v(gp) v(gn) v(sumgp) v(sumgn) i(vsupply) i(vout) i(vgp) i(vgn)
.options method=gear reltol=1e-5
.control
set num_threads=1

* read the rest current with the output at VDD/2
op
let supply = v(vdd)
let rest_current_ua = i(vsupply) * 1e6
print rest_current_ua

* read the open-loop output resistance at 1 Hz, load connected
ac lin 1 1 1
let rout_kohm = real(v(stageout) / i(vout)) * 1e-3
print rout_kohm

* drive the input to each rail, which takes gp and gn to their extremes
alter vcm dc = 0
op
let out_low_mv = v(out) * 1e3
print out_low_mv
setplot const
alter vcm dc = op1.supply
op
let vdd_minus_out_high_mv = (v(vdd) - v(out)) * 1e3
print vdd_minus_out_high_mv

* build the output-level grid of block_inpairs, both ends exact, then VDD/2
setplot const
let top = op1.supply - 0.1
let middle = op1.supply / 2
let count = ceil((top - 0.1) / 0.05 - 1e-3) + 1
let levels = 0.1 + vector(count + 1) * 0.05
let levels[count - 1] = top
let levels[count] = middle
let gm_out_sweep = levels * 0
let c_gate_sweep = levels * 0
let rout_sweep = levels * 0
let gm_first_sweep = levels * 0

* drive gp and gn in turn with out shorted, then the input with out loaded, at every level
* Each block's port currents against its port voltages over these runs give its admittance, so the
* summing side's Norton current is the first stage's short-circuit transconductance, and classab
* taken with gp, gn and out moving together carries no current in its Miller path.
set appendwrite
shell rm -f block_classab_first.txt
alter vout acmag = 0
let index = 0
while index < count + 1
  let level_now = levels[index]
  alter vcm dc = levels[index]
  op

  * stop on an operating point that is not the follower's, so a wrong state never reaches the fit
  let stray = abs(v(out) - v(inp))
  if stray > 0.01
    echo "error: out is $&stray V from inp at the common mode $&level_now V, not the follower's operating point"
    quit 1
  end

  alter cshort 1
  alter vgp acmag = 1
  ac dec 5 1 100meg
  set run_gp = $curplot
  alter vgp acmag = 0
  alter vgn acmag = 1
  ac dec 5 1 100meg
  set run_gn = $curplot
  alter vgn acmag = 0
  alter cshort 1e-18
  alter vcm acmag = 1
  ac dec 5 1 100meg
  set run_in = $curplot
  alter vcm acmag = 0

  * take the summing side's admittance from the gate runs
  let s1 = {$run_gp}.v(sumgp)
  let s2 = {$run_gn}.v(sumgp)
  let t1 = {$run_gp}.v(sumgn)
  let t2 = {$run_gn}.v(sumgn)
  let det = s1 * t2 - s2 * t1
  let y11 = ({$run_gp}.i(vgp) * t2 - {$run_gn}.i(vgp) * t1) / det
  let y12 = ({$run_gn}.i(vgp) * s1 - {$run_gp}.i(vgp) * s2) / det
  let y21 = ({$run_gp}.i(vgn) * t2 - {$run_gn}.i(vgn) * t1) / det
  let y22 = ({$run_gn}.i(vgn) * s1 - {$run_gp}.i(vgn) * s2) / det

  * write the first stage's short-circuit transconductance against frequency
  let norton = (y11 + y21) * v(sumgp) + (y12 + y22) * v(sumgn) - i(vgp) - i(vgn)
  let gm_first = -norton / (v(inp) - v(inn))
  let level = real(gm_first) * 0 + level_now
  wrdata block_classab_first.txt real(gm_first) imag(gm_first) level
  let gm_first_now = real(gm_first[0])
  set gm_first_value = "$&gm_first_now"
  setplot const
  let gm_first_sweep[index] = $gm_first_value

  * invert the classab port voltages at 1 Hz (index 0), one column a run
  let a1 = {$run_gp}.v(gp)[0]
  let a2 = {$run_gn}.v(gp)[0]
  let a3 = {$run_in}.v(gp)[0]
  let b1 = {$run_gp}.v(gn)[0]
  let b2 = {$run_gn}.v(gn)[0]
  let b3 = {$run_in}.v(gn)[0]
  let c1 = {$run_gp}.v(stageout)[0]
  let c2 = {$run_gn}.v(stageout)[0]
  let c3 = {$run_in}.v(stageout)[0]
  let det = a1 * (b2 * c3 - b3 * c2) - a2 * (b1 * c3 - b3 * c1) + a3 * (b1 * c2 - b2 * c1)
  let gates1 = (b2 * c3 - b3 * c2 + a3 * c2 - a2 * c3) / det
  let gates2 = (b3 * c1 - b1 * c3 + a1 * c3 - a3 * c1) / det
  let gates3 = (b1 * c2 - b2 * c1 + a2 * c1 - a1 * c2) / det
  let out1 = (a2 * b3 - a3 * b2) / det
  let out2 = (a3 * b1 - a1 * b3) / det
  let out3 = (a1 * b2 - a2 * b1) / det

  * weigh the out currents for gp and gn together, then for out alone
  let q1 = {$run_gp}.i(vout)[0]
  let q2 = {$run_gn}.i(vout)[0]
  let q3 = {$run_in}.i(vout)[0]
  let gm_out_sweep[index] = real(q1 * gates1 + q2 * gates2 + q3 * gates3)
  let rout_sweep[index] = 1 / real(q1 * out1 + q2 * out2 + q3 * out3)

  * invert the classab port voltages at 100 kHz (index 25)
  let omega = 2 * pi * real({$run_gp}.frequency[25])
  let a1 = {$run_gp}.v(gp)[25]
  let a2 = {$run_gn}.v(gp)[25]
  let a3 = {$run_in}.v(gp)[25]
  let b1 = {$run_gp}.v(gn)[25]
  let b2 = {$run_gn}.v(gn)[25]
  let b3 = {$run_in}.v(gn)[25]
  let c1 = {$run_gp}.v(stageout)[25]
  let c2 = {$run_gn}.v(stageout)[25]
  let c3 = {$run_in}.v(stageout)[25]
  let det = a1 * (b2 * c3 - b3 * c2) - a2 * (b1 * c3 - b3 * c1) + a3 * (b1 * c2 - b2 * c1)
  let all1 = (b2 * c3 - b3 * c2 + a3 * c2 - a2 * c3 + a2 * b3 - a3 * b2) / det
  let all2 = (b3 * c1 - b1 * c3 + a1 * c3 - a3 * c1 + a3 * b1 - a1 * b3) / det
  let all3 = (b1 * c2 - b2 * c1 + a2 * c1 - a1 * c2 + a1 * b2 - a2 * b1) / det

  * weigh the classab gate currents for all three ports together
  let g1 = -({$run_gp}.i(vgp)[25] + {$run_gp}.i(vgn)[25])
  let g2 = -({$run_gn}.i(vgp)[25] + {$run_gn}.i(vgn)[25])
  let g3 = -({$run_in}.i(vgp)[25] + {$run_in}.i(vgn)[25])
  let c_classab = imag(g1 * all1 + g2 * all2 + g3 * all3) / omega

  * add the summing side of gp and gn, driven together
  let s1 = {$run_gp}.v(sumgp)[25]
  let s2 = {$run_gn}.v(sumgp)[25]
  let t1 = {$run_gp}.v(sumgn)[25]
  let t2 = {$run_gn}.v(sumgn)[25]
  let det = s1 * t2 - s2 * t1
  let together1 = (t2 - s2) / det
  let together2 = (s1 - t1) / det
  let h1 = {$run_gp}.i(vgp)[25] + {$run_gp}.i(vgn)[25]
  let h2 = {$run_gn}.i(vgp)[25] + {$run_gn}.i(vgn)[25]
  let c_summing = imag(h1 * together1 + h2 * together2) / omega
  let c_gate_sweep[index] = c_classab + c_summing
  let index = index + 1
end

* write the curves in SI units for the model fit
unset appendwrite
set wr_vecnames
set wr_singlescale
setplot new
let vcm = const.levels[0, const.count - 1]
let gm_out = const.gm_out_sweep[0, const.count - 1]
let c_gate = const.c_gate_sweep[0, const.count - 1]
let rout = const.rout_sweep[0, const.count - 1]
setscale vcm
wrdata block_classab.txt gm_out c_gate rout

* print the figures at 0.1 V, VDD/2 and VDD - 0.1 V
setplot const
let last = count - 1
let gm_first_low_us = gm_first_sweep[0] * 1e6
let gm_first_mid_us = gm_first_sweep[count] * 1e6
let gm_first_high_us = gm_first_sweep[last] * 1e6
let gm_out_low_ms = gm_out_sweep[0] * 1e3
let gm_out_mid_ms = gm_out_sweep[count] * 1e3
let gm_out_high_ms = gm_out_sweep[last] * 1e3
let c_gate_low_ff = c_gate_sweep[0] * 1e15
let c_gate_mid_ff = c_gate_sweep[count] * 1e15
let c_gate_high_ff = c_gate_sweep[last] * 1e15
let rout_low_kohm = rout_sweep[0] * 1e-3
let rout_mid_kohm = rout_sweep[count] * 1e-3
let rout_high_kohm = rout_sweep[last] * 1e-3
print gm_first_low_us gm_first_mid_us gm_first_high_us
print gm_out_low_ms gm_out_mid_ms gm_out_high_ms
print c_gate_low_ff c_gate_mid_ff c_gate_high_ff
print rout_low_kohm rout_mid_kohm rout_high_kohm
.endc
.end
