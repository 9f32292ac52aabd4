* chopnoise case: a core_chop that holds no device

.subckt core_chop inp out nd1 nd2 pd1 pd2 vss
.ends core_chop

vsrc in 0 dc 0.6 ac 1
rsource in mid 1k
xdut mid out nd1 nd2 pd1 pd2 0 core_chop
