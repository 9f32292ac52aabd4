* leakage: chopclk's static current by device, asleep

.param cload=150f sleep=1 level=0

* supply, enable and chop resting at level
vdd vdd 0 {vdd}
venb enb 0 {sleep * vdd}
vchop source 0 {level * vdd}
rchop source chop 1k

xdut chop enb ia iab ib ibb fa fab fb fbb vdd 0 chopclk

* gate load of the switch cells on each phase line
cia ia 0 {cload}
ciab iab 0 {cload}
cib ib 0 {cload}
cibb ibb 0 {cload}
cfa fa 0 {cload}
cfab fab 0 {cload}
cfb fb 0 {cload}
cfbb fbb 0 {cload}

.options method=gear reltol=1e-4
.control
set num_threads=1

* print each device's channel and gate current at the operating point, in nA
op
let total_na = -i(vdd) * 1e9
print total_na

* list every device of the chopclk netlist, one per line
let drain = @n.xdut.xmpen.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpen.nsg13_lv_pmos[ige] * 1e9
echo "xmpen drain $&drain gate $&gate"
let drain = @n.xdut.xmnen.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnen.nsg13_lv_nmos[ige] * 1e9
echo "xmnen drain $&drain gate $&gate"
let drain = @n.xdut.xmpchop.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpchop.nsg13_lv_pmos[ige] * 1e9
echo "xmpchop drain $&drain gate $&gate"
let drain = @n.xdut.xmpgate.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpgate.nsg13_lv_pmos[ige] * 1e9
echo "xmpgate drain $&drain gate $&gate"
let drain = @n.xdut.xmngate.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmngate.nsg13_lv_nmos[ige] * 1e9
echo "xmngate drain $&drain gate $&gate"
let drain = @n.xdut.xmnchop.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnchop.nsg13_lv_nmos[ige] * 1e9
echo "xmnchop drain $&drain gate $&gate"
let drain = @n.xdut.xmpbuf.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpbuf.nsg13_lv_pmos[ige] * 1e9
echo "xmpbuf drain $&drain gate $&gate"
let drain = @n.xdut.xmnbuf.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnbuf.nsg13_lv_nmos[ige] * 1e9
echo "xmnbuf drain $&drain gate $&gate"
let drain = @n.xdut.xmpe1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpe1.nsg13_lv_pmos[ige] * 1e9
echo "xmpe1 drain $&drain gate $&gate"
let drain = @n.xdut.xmne1.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmne1.nsg13_lv_nmos[ige] * 1e9
echo "xmne1 drain $&drain gate $&gate"
let drain = @n.xdut.xmpe2.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpe2.nsg13_lv_pmos[ige] * 1e9
echo "xmpe2 drain $&drain gate $&gate"
let drain = @n.xdut.xmne2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmne2.nsg13_lv_nmos[ige] * 1e9
echo "xmne2 drain $&drain gate $&gate"
let drain = @n.xdut.xmpd1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpd1.nsg13_lv_pmos[ige] * 1e9
echo "xmpd1 drain $&drain gate $&gate"
let drain = @n.xdut.xmnd1a.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnd1a.nsg13_lv_nmos[ige] * 1e9
echo "xmnd1a drain $&drain gate $&gate"
let drain = @n.xdut.xmnd1b.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnd1b.nsg13_lv_nmos[ige] * 1e9
echo "xmnd1b drain $&drain gate $&gate"
let drain = @n.xdut.xmcap1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmcap1.nsg13_lv_pmos[ige] * 1e9
echo "xmcap1 drain $&drain gate $&gate"
let drain = @n.xdut.xmpd2.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpd2.nsg13_lv_pmos[ige] * 1e9
echo "xmpd2 drain $&drain gate $&gate"
let drain = @n.xdut.xmnd2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnd2.nsg13_lv_nmos[ige] * 1e9
echo "xmnd2 drain $&drain gate $&gate"
let drain = @n.xdut.xmcap2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmcap2.nsg13_lv_nmos[ige] * 1e9
echo "xmcap2 drain $&drain gate $&gate"
let drain = @n.xdut.xmpl1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpl1.nsg13_lv_pmos[ige] * 1e9
echo "xmpl1 drain $&drain gate $&gate"
let drain = @n.xdut.xmnl1.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnl1.nsg13_lv_nmos[ige] * 1e9
echo "xmnl1 drain $&drain gate $&gate"
let drain = @n.xdut.xmpl2.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpl2.nsg13_lv_pmos[ige] * 1e9
echo "xmpl2 drain $&drain gate $&gate"
let drain = @n.xdut.xmnl2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnl2.nsg13_lv_nmos[ige] * 1e9
echo "xmnl2 drain $&drain gate $&gate"
let drain = @n.xdut.xmpnor1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpnor1.nsg13_lv_pmos[ige] * 1e9
echo "xmpnor1 drain $&drain gate $&gate"
let drain = @n.xdut.xmpnor2.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpnor2.nsg13_lv_pmos[ige] * 1e9
echo "xmpnor2 drain $&drain gate $&gate"
let drain = @n.xdut.xmnnor1.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnnor1.nsg13_lv_nmos[ige] * 1e9
echo "xmnnor1 drain $&drain gate $&gate"
let drain = @n.xdut.xmnnor2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnnor2.nsg13_lv_nmos[ige] * 1e9
echo "xmnnor2 drain $&drain gate $&gate"
let drain = @n.xdut.xmpnand1.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpnand1.nsg13_lv_pmos[ige] * 1e9
echo "xmpnand1 drain $&drain gate $&gate"
let drain = @n.xdut.xmpnand2.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpnand2.nsg13_lv_pmos[ige] * 1e9
echo "xmpnand2 drain $&drain gate $&gate"
let drain = @n.xdut.xmnnand2.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnnand2.nsg13_lv_nmos[ige] * 1e9
echo "xmnnand2 drain $&drain gate $&gate"
let drain = @n.xdut.xmnnand1.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnnand1.nsg13_lv_nmos[ige] * 1e9
echo "xmnnand1 drain $&drain gate $&gate"
let drain = @n.xdut.xmppn.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmppn.nsg13_lv_pmos[ige] * 1e9
echo "xmppn drain $&drain gate $&gate"
let drain = @n.xdut.xmnpn.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnpn.nsg13_lv_nmos[ige] * 1e9
echo "xmnpn drain $&drain gate $&gate"
let drain = @n.xdut.xmntgn.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmntgn.nsg13_lv_nmos[ige] * 1e9
echo "xmntgn drain $&drain gate $&gate"
let drain = @n.xdut.xmptgn.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmptgn.nsg13_lv_pmos[ige] * 1e9
echo "xmptgn drain $&drain gate $&gate"
let drain = @n.xdut.xmppd.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmppd.nsg13_lv_pmos[ige] * 1e9
echo "xmppd drain $&drain gate $&gate"
let drain = @n.xdut.xmnpd.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnpd.nsg13_lv_nmos[ige] * 1e9
echo "xmnpd drain $&drain gate $&gate"
let drain = @n.xdut.xmntgd.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmntgd.nsg13_lv_nmos[ige] * 1e9
echo "xmntgd drain $&drain gate $&gate"
let drain = @n.xdut.xmptgd.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmptgd.nsg13_lv_pmos[ige] * 1e9
echo "xmptgd drain $&drain gate $&gate"
let drain = @n.xdut.xmpia.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpia.nsg13_lv_pmos[ige] * 1e9
echo "xmpia drain $&drain gate $&gate"
let drain = @n.xdut.xmnia.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnia.nsg13_lv_nmos[ige] * 1e9
echo "xmnia drain $&drain gate $&gate"
let drain = @n.xdut.xmpfbb.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpfbb.nsg13_lv_pmos[ige] * 1e9
echo "xmpfbb drain $&drain gate $&gate"
let drain = @n.xdut.xmnfbb.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnfbb.nsg13_lv_nmos[ige] * 1e9
echo "xmnfbb drain $&drain gate $&gate"
let drain = @n.xdut.xmpiab.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpiab.nsg13_lv_pmos[ige] * 1e9
echo "xmpiab drain $&drain gate $&gate"
let drain = @n.xdut.xmniab.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmniab.nsg13_lv_nmos[ige] * 1e9
echo "xmniab drain $&drain gate $&gate"
let drain = @n.xdut.xmpfb.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpfb.nsg13_lv_pmos[ige] * 1e9
echo "xmpfb drain $&drain gate $&gate"
let drain = @n.xdut.xmnfb.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnfb.nsg13_lv_nmos[ige] * 1e9
echo "xmnfb drain $&drain gate $&gate"
let drain = @n.xdut.xmpibb.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpibb.nsg13_lv_pmos[ige] * 1e9
echo "xmpibb drain $&drain gate $&gate"
let drain = @n.xdut.xmnibb.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnibb.nsg13_lv_nmos[ige] * 1e9
echo "xmnibb drain $&drain gate $&gate"
let drain = @n.xdut.xmpfa.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpfa.nsg13_lv_pmos[ige] * 1e9
echo "xmpfa drain $&drain gate $&gate"
let drain = @n.xdut.xmnfa.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnfa.nsg13_lv_nmos[ige] * 1e9
echo "xmnfa drain $&drain gate $&gate"
let drain = @n.xdut.xmpib.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpib.nsg13_lv_pmos[ige] * 1e9
echo "xmpib drain $&drain gate $&gate"
let drain = @n.xdut.xmnib.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnib.nsg13_lv_nmos[ige] * 1e9
echo "xmnib drain $&drain gate $&gate"
let drain = @n.xdut.xmpfab.nsg13_lv_pmos[ids] * 1e9
let gate = @n.xdut.xmpfab.nsg13_lv_pmos[ige] * 1e9
echo "xmpfab drain $&drain gate $&gate"
let drain = @n.xdut.xmnfab.nsg13_lv_nmos[ids] * 1e9
let gate = @n.xdut.xmnfab.nsg13_lv_nmos[ige] * 1e9
echo "xmnfab drain $&drain gate $&gate"
.endc
.end
