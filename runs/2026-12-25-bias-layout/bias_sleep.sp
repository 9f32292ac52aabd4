* bias_sleep: the bias cell with en low, read through nets only

vdd vdd 0 {vdd}
xbias vdd 0 0 vbn vbnc vbp vbpc enb enp bias

.save v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(enb) v(enp) v(xbias.nr) v(xbias.su) v(xbias.nb1) v(xbias.pb) i(vdd)
.control
set num_threads=1
op
let iq_pd_na = -i(vdd) * 1e9
print v(vbn) v(vbnc) v(vbp) v(vbpc) v(enb) v(enp) v(xbias.nr) v(xbias.su) v(xbias.nb1) v(xbias.pb) iq_pd_na
.endc
.end
