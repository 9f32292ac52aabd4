* chop_noise: input-referred noise of the chopped follower, 0.5 to 150 Hz, with chop held in phase A

.include ../spice/tolrailbuffer_chop.spice

* supply and input at mid-supply; chop held low
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
rsource src in 1k
vchop chop 0 0
xdut in out vdd chop vdd 0 tolrailbuffer_chop

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

* every element's share, up to 100 MHz for the output's total noise
.control
noise v(out) vsrc dec 20 0.5 100meg 1
setplot noise1
set filetype=ascii
write chop_noise.raw
.endc
.end
