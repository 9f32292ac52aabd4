* lone_clamp: one off NMOS clamp on gn, for comparison with the lifted pair

* gn at its ff_hot rest level, gate and source at vss
vgn gn 0 0.417
xclamp gn 0 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
op
let leak_pa = @n.xclamp.nsg13_lv_nmos[ide] * 1e12
echo "lone_clamp_pa = $&leak_pa"
.endc
.end
