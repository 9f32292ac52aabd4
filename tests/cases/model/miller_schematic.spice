* classab Miller path, schematic style
.subckt classab lt lb gp gn out vbn vbp vdd vss
Xmop out gp vdd vdd sg13_lv_pmos w=70u l=0.35u ng=14 m=1
Xmon out gn vss vss sg13_lv_nmos w=14u l=0.8u ng=14 m=1
Xcc1a out cz1 cap_cmim w=22.5u l=22.5u m=1
Xcc1b out cz1 cap_cmim w=22.5u l=22.5u m=1
Xrz1 cz1 gp vss rppd w=1u l=36u m=1 b=0
Xcc2a out cz2 cap_cmim w=22.5u l=22.5u m=1
Xcc2b out cz2 cap_cmim w=22.5u l=22.5u m=1
Xrz2 cz2 gn vss rppd w=1u l=36u m=1 b=0
.ends
.subckt bias vdd vss vbn vbnc vbp vbpc
Xrref nr vss vss rppd w=1u l=165u m=1 b=0
.ends
