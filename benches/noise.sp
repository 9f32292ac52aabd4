* noise: input-referred noise density of the follower at mid-supply

.include ../spice/tolrailbuffer.spice

* supply and input; the 1 kohm source adds its own 4 nV/rtHz
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.control
noise v(out) vsrc lin 1 1k 1k
setplot noise1
let en_1k_nv = inoise_spectrum * 1e9
print en_1k_nv
.endc
.end
