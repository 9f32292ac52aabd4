* rropamp: rail-to-rail op amp, four leaf cells joined

.subckt rropamp inp inn out vdd vss
xbias vdd vss vbn vbnc vbp vbpc bias
xpairs inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss inpairs
xsum nd1 nd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd vss summing
xab lt lb gp gn out vbn vbp vdd vss classab
.ends rropamp
