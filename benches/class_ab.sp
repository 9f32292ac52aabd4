* class_ab: least class-AB branch current during full-range and overlap steps

* device probes need the schematic, so this bench runs with --schematic outside CI

.include ../spice/tolrailbuffer.spice

* supply; rest at VDD/2, full-range steps at 20 and 30 us, 100 mV steps at 50 and 55 us
.param low=0.1 high={vdd-0.1} mid={vdd/2} edge=1n
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {mid} 10u {mid} 12u {low} 20u {low} {20u+edge} {high} 30u {high} {30u+edge} {low}
+ 40u {low} 42u {mid-0.05} 50u {mid-0.05} {50u+edge} {mid+0.05} 55u {mid+0.05} {55u+edge} {mid-0.05} 60u {mid-0.05})
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.save v(src) @n.xdut.xamp.xab.xmabp.nsg13_lv_pmos[ids] @n.xdut.xamp.xab.xmabn.nsg13_lv_nmos[ids]
.options method=gear reltol=1e-5
.control
tran 1n 60u 0 2n
linearize v(src) @n.xdut.xamp.xab.xmabp.nsg13_lv_pmos[ids] @n.xdut.xamp.xab.xmabn.nsg13_lv_nmos[ids]
wrdata class_ab.txt v(src) @n.xdut.xamp.xab.xmabp.nsg13_lv_pmos[ids] @n.xdut.xamp.xab.xmabn.nsg13_lv_nmos[ids]
.endc
.end
