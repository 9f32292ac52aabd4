* core: the drawn amplifier core, three leaf cells joined

.subckt core inp inn out vbn vbnc vbp vbpc enb enp vdd vss
xpairs inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss inpairs
* summing with its cascode sources strapped to the fold nodes
xsum nd1 nd2 nd1 nd2 pd1 pd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd vss summing
xab lt lb gp gn out vbn vbp enb enp vdd vss classab
.ends core
