* noiseleaf: one common-source NMOS whose drain is the leaf's port d1

.subckt noiseleaf in d1 vdd vss
xm1 d1 in vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends noiseleaf
