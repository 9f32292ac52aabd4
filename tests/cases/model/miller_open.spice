* classab without nulling resistors
.subckt classab lt lb gp gn out vbn vbp vdd vss
Xcc1 out gp cap_cmim w=22.5u l=22.5u m=1
Xcc2 out gn cap_cmim w=22.5u l=22.5u m=1
.ends
