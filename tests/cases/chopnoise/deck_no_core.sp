* chopnoise case: the same hierarchy with its core renamed, so no core_chop

.lib /kit/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.option seed=1
.include cells.spice

.subckt core_plain inp inn out phase vbp vbn vdd vss
xin inp inn ga gb phase vdd vss chopswitch
xpairs ga gb vbn nd1 nd2 pd1 pd2 vdd vss pairs
xsum nd1 nd2 pd1 pd2 nc1 vbp out vdd vss fold
xcw_nd1 nd1 vss cparasitic c=3f
rdeg pd2 vss 10k
.ends core_plain

.subckt amp_chop inp inn out phase vdd vss
xcore inp inn out phase vbp vbn vdd vss core_plain
rbias vbp vss 50k
xmb vbn vbn vss vss sg13_lv_nmos w=1u l=2u
.ends amp_chop

vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
rsource src in 1k
vphase phase 0 0
xdut in out out phase vdd 0 amp_chop
cload out 0 10p

.control
noise v(out) vsrc dec 20 0.5 100meg 1
setplot noise1
set filetype=ascii
write chop_noise.raw
.endc
.end
