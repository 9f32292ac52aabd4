* step_nodes: one 10 mV follower step with the first stage's nodes kept

.include ../../spice/rropamp.spice

* supply and a 10 mV step at 100 ns from the level
.param level={vdd/2} size=0.01 edge=1n
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {level} 100n {level} {100n+edge} {level+size})
rsource src inp 1k
xamp inp out out vdd vdd 0 rropamp

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-6 vntol=1e-8
.control

save v(src) v(out) v(inp) v(xamp.gp) v(xamp.gn) v(xamp.lt) v(xamp.lb) v(xamp.nd1) v(xamp.nd2) v(xamp.pd1) v(xamp.pd2)
+ v(xamp.vbn) v(xamp.vbp) v(xamp.vbnc) v(xamp.vbpc) v(xamp.xpairs.tn) v(xamp.xpairs.tp) v(xamp.xab.cz1) v(xamp.xab.cz2)
+ v(xamp.xab.vabp) v(xamp.xab.vabn) i(vdd)
tran 0.2n 2.1u 0 0.5n
meas tran out_final avg v(out) from=1.9u to=2.1u
linearize
wrdata nodes.txt v(src) v(out) v(inp) v(xamp.gp) v(xamp.gn) v(xamp.lt) v(xamp.lb) v(xamp.nd1) v(xamp.nd2) v(xamp.pd1) v(xamp.pd2)
+ v(xamp.vbn) v(xamp.vbp) v(xamp.vbnc) v(xamp.vbpc) v(xamp.xpairs.tn) v(xamp.xpairs.tp) v(xamp.xab.cz1) v(xamp.xab.cz2)
+ v(xamp.xab.vabp) v(xamp.xab.vabn) i(vdd)
.endc
.end
