* noise_out: output noise density of the follower at 0.2 V, VDD/2 and VDD - 0.2 V, 1 Hz to 1 GHz

.include ../spice/tolrailbuffer.spice

* supply and input; the 1 kohm source adds its own noise
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
rsource src in 1k
xdut in out vdd vdd 0 tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.control
set appendwrite
shell rm -f noise_out.txt
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.2
foreach share 0 0.5 1
  let level = 0.2 + $share * (top - 0.2)
  alter vsrc dc = level
  noise v(out) vsrc dec 20 1 1g
  setplot previous
  let input = onoise_spectrum * 0 + const.level
  wrdata noise_out.txt onoise_spectrum inoise_spectrum input
  setplot const
end
.endc
.end
