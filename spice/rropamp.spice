* rropamp: rail-to-rail op amp, four leaf cells joined

.subckt rropamp inp inn out en vdd vss
xbias vdd vss en vbn vbnc vbp vbpc enb enp bias
xpairs inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss inpairs
* summing with its cascode sources strapped to the fold nodes
xsum nd1 nd2 nd1 nd2 pd1 pd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd vss summing
xab lt lb gp gn out vbn vbp enb enp vdd vss classab

* joining wires of the drawn macro, beyond the leaves' own extraction (run 2026-12-25-summing-split)
xcw_nd1 nd1 vss cparasitic C=4.89f
xcw_nd2 nd2 vss cparasitic C=11.14f
xcw_pd1 pd1 vss cparasitic C=6.27f
xcw_pd2 pd2 vss cparasitic C=12.91f
xcw_lt lt vss cparasitic C=2.35f
xcw_lb lb vss cparasitic C=2.98f
xcw_gp gp vss cparasitic C=3.24f
xcw_gn gn vss cparasitic C=3.19f
xcw_vbn vbn vss cparasitic C=26.97f
xcw_vbp vbp vss cparasitic C=43.20f
xcw_vbnc vbnc vss cparasitic C=38.58f
xcw_vbpc vbpc vss cparasitic C=35.71f
xcw_inp inp vss cparasitic C=2.32f
xcw_inn inn vss cparasitic C=2.37f
xcw_out out vss cparasitic C=0.83f
xcw_enb enb vss cparasitic C=64.62f
xcw_enp enp vss cparasitic C=46.69f
.ends rropamp
