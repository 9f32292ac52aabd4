* core_chop: the amplifier core between an input and a fold chopper

.subckt core_chop inp inn out vbn vbnc vbp vbpc enb enp ia iab ib ibb fa fab fb fbb vdd vss
xchopin inp inn ga gb ia iab ib ibb vdd vss chopin
xpairs ga gb vbn vbp nd1 nd2 pd1 pd2 vdd vss inpairs
xsum nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 vbp vbpc vbnc lt lb gp gn vdd vss summing
xfold nd1 nd2 nc1 nc2 pd1 pd2 pc1 pc2 fa fab fb fbb vdd vss chopfold
xab lt lb gp gn out vbn vbp enb enp vdd vss classab

* joining wires, estimated from the continuous core's channel (run 2026-12-25-summing-split) until drawn;
* the fold nets and cascode sources each take a short link to the fold chopper beside summing
xcw_ga ga vss cparasitic C=3f
xcw_gb gb vss cparasitic C=3f
xcw_nd1 nd1 vss cparasitic C=6f
xcw_nd2 nd2 vss cparasitic C=6f
xcw_pd1 pd1 vss cparasitic C=6f
xcw_pd2 pd2 vss cparasitic C=6f
xcw_nc1 nc1 vss cparasitic C=4f
xcw_nc2 nc2 vss cparasitic C=4f
xcw_pc1 pc1 vss cparasitic C=4f
xcw_pc2 pc2 vss cparasitic C=4f
xcw_lt lt vss cparasitic C=2.35f
xcw_lb lb vss cparasitic C=2.98f
xcw_gp gp vss cparasitic C=3.24f
xcw_gn gn vss cparasitic C=3.19f
.ends core_chop
