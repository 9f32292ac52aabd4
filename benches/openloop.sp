* openloop: rropamp open-loop gain with the output at mid-supply

.include ../spice/rropamp.spice

* supply and input
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsig sig cm dc 0 ac 1
rsource sig inp 1k

* the DC loop closes through lfb, so out rests at vdd/2; cfb grounds inn for AC
xamp inp inn out vdd vdd 0 rropamp
lfb out inn 1e9
cfb inn 0 1

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.options method=gear reltol=1e-5
.control
ac dec 20 0.01 1g
let gain = vdb(out) - vdb(inp)
meas ac gain_db find gain at=0.1
let phase = 180 / pi * cph(out / inp)
wrdata openloop.txt gain phase
.endc
.end
