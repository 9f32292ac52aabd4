* strapped, a made-up extraction of a level that joins the block's nets a and b into s
.subckt strapped s vss
Cw0 s vss 20e-15
.ends strapped
