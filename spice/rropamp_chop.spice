* rropamp_chop: the chopped op amp, bias and phase generator beside core_chop

.include core_chop.spice

.subckt rropamp_chop inp inn out en chop vdd vss
xbias vdd vss en vbn vbnc vbp vbpc enb enp bias
xclk chop enb ia iab ib ibb fa fab fb fbb vdd vss chopclk
xcore inp inn out vbn vbnc vbp vbpc enb enp ia iab ib ibb fa fab fb fbb vdd vss core_chop

* joining wires: the bias lines and enable phases as on the continuous macro (run 2026-12-25-summing-split),
* the phase lines estimated for a generator placed beside the choppers
xcw_vbn vbn vss cparasitic C=26.97f
xcw_vbp vbp vss cparasitic C=43.20f
xcw_vbnc vbnc vss cparasitic C=38.58f
xcw_vbpc vbpc vss cparasitic C=35.71f
xcw_inp inp vss cparasitic C=2.32f
xcw_inn inn vss cparasitic C=2.37f
xcw_out out vss cparasitic C=0.83f
xcw_enb enb vss cparasitic C=70f
xcw_enp enp vss cparasitic C=46.69f
xcw_chop chop vss cparasitic C=10f
xcw_ia ia vss cparasitic C=15f
xcw_iab iab vss cparasitic C=15f
xcw_ib ib vss cparasitic C=15f
xcw_ibb ibb vss cparasitic C=15f
xcw_fa fa vss cparasitic C=15f
xcw_fab fab vss cparasitic C=15f
xcw_fb fb vss cparasitic C=15f
xcw_fbb fbb vss cparasitic C=15f
.ends rropamp_chop
