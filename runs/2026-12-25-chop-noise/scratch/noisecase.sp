* noisecase: per-device .noise shares of a small hierarchy on fold net nd1

* fold net nd1 reaches xm1 only through the leaf's port d1
.subckt core_chop in out vdd vss
xleaf in nd1 vdd vss noiseleaf
rfold nd1 nx 2k
xm2 nx nx vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm3 bp nd1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
rb bp vss 20k
xrdeg bp vss vss rppd w=0.5u l=5u
rout bp out 1k
.ends core_chop

vdd vdd 0 {vdd}
vsrc src 0 dc 0.55 ac 1
rsource src in 1k
xdut in out vdd 0 core_chop
cload out 0 1p

.control
op
print v(xdut.nd1) v(xdut.bp) v(out)
noise v(out) vsrc dec 3 0.5 200meg 1
setplot noise1
set filetype=ascii
write noisecase.raw
.endc
.end
