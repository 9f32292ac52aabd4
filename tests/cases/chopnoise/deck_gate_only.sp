* chopnoise case: a core_chop whose only device has its gate on a fold net

.subckt core_chop inp out nd1 nd2 pd1 pd2 vdd vss
xm1 out nd1 vss vss sg13_lv_nmos w=1u l=1u
.ends core_chop

vsrc in 0 dc 0.6 ac 1
xdut in out nd1 nd2 pd1 pd2 vdd 0 core_chop
