* fold_edge: fold node swing at the edges

* set the chop period, phase edges and overlap (a negative overlap is a dead time)
.param period=10u edge=1n overlap=10n

vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbnc vbp vbpc enb enp bias

* drive ideal fold phases
vfa fa 0 pulse({vdd} 0 {period/2 + overlap/2 - edge/2} {edge} {edge} {period/2 - overlap - edge} {period})
vfab fab 0 pulse(0 {vdd} {period/2 + overlap/2 - edge/2} {edge} {edge} {period/2 - overlap - edge} {period})
vfb fb 0 pulse(0 {vdd} {period/2 - overlap/2 - edge/2} {edge} {edge} {period/2 + overlap - edge} {period})
vfbb fbb 0 pulse({vdd} 0 {period/2 - overlap/2 - edge/2} {edge} {edge} {period/2 + overlap - edge} {period})
xdut nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 fa fab fb fbb vdd 0 chopfold

* bias the input pairs at VDD/2
vlevel level 0 {vdd/2}
xpairs level level vbn vbp nd1 nd2 pd1 pd2 vdd 0 inpairs

* copy summing's fold sources and PMOS cascodes
xps1 nd1 vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18 m=1
xps2 nd2 vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18 m=1
xpc1 drain vbpc nc1 vdd sg13_lv_pmos w=120u l=1u ng=24 m=1
xpc2 drain vbpc nc2 vdd sg13_lv_pmos w=120u l=1u ng=24 m=1
vdrain drain 0 {vdd/2}

* copy summing's NMOS cascodes and sinks, the sinks on a diode at their rest current
xnc1 drain vbnc pc1 0 sg13_lv_nmos w=100u l=1u ng=20 m=1
xnc2 drain vbnc pc2 0 sg13_lv_nmos w=100u l=1u ng=20 m=1
xns1 pd1 gate 0 0 sg13_lv_nmos w=16u l=4u ng=4 m=1
xns2 pd2 gate 0 0 sg13_lv_nmos w=16u l=4u ng=4 m=1
xdiode gate gate 0 0 sg13_lv_nmos w=16u l=4u ng=4 m=1
idiode vdd gate 28u

.save v(nd1) v(nd2) v(pd1) v(pd2) v(nc1) v(pc1)
.options method=gear reltol=1e-5
.control
set num_threads=1

* run three overlaps, then a 10 ns dead time
let overlaps = vector(4)
let overlaps[0] = 10n
let overlaps[1] = 5n
let overlaps[2] = 2n
let overlaps[3] = -10n
let run = 0
foreach case overlap10 overlap5 overlap2 dead10
  let value = overlaps[run]
  alterparam overlap = $&value
  reset
  tran 0.1n 10.6u 0 2n
  foreach node nd1 nd2 pd1 pd2
    meas tran held_ab find v($node) at=4.9u
    meas tran high_ab max v($node) from=4.95u to=5.5u
    meas tran low_ab min v($node) from=4.95u to=5.5u
    meas tran held_ba find v($node) at=9.9u
    meas tran high_ba max v($node) from=9.95u to=10.5u
    meas tran low_ba min v($node) from=9.95u to=10.5u
    let rises = vector(2)
    let rises[0] = high_ab - held_ab
    let rises[1] = high_ba - held_ba
    let falls = vector(2)
    let falls[0] = held_ab - low_ab
    let falls[1] = held_ba - low_ba
    let rise_{$case}_{$node}_mv = maximum(rises) * 1e3
    let fall_{$case}_{$node}_mv = maximum(falls) * 1e3
    print rise_{$case}_{$node}_mv fall_{$case}_{$node}_mv
  end
  let run = run + 1
end
.endc
.end
