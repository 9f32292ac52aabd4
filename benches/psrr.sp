* psrr: follower output against an AC source on vdd and then on vss, at 0.1 V, VDD/2 and VDD - 0.1 V

.include ../spice/tolrailbuffer.spice

* supply; vss is the buffer's own ground, apart from the ground of the input and the load
vdd vdd 0 dc {vdd} ac 1
vgnd vss 0 dc 0 ac 0
vsrc src 0 {vdd/2}
rsource src in 1k
xdut in out vdd vdd vss tolrailbuffer

* load
rload out mid 20k
vmid mid 0 {vdd/2}
cload out 0 10p

.control
set appendwrite
shell rm -f psrr.txt
op
let supply = v(vdd)
setplot const
let top = op1.supply - 0.1
let rail = 1
while rail < 3

  * drive one rail at a time
  if rail = 1
    alter @vdd[acmag] = 1
    alter @vgnd[acmag] = 0
  else
    alter @vdd[acmag] = 0
    alter @vgnd[acmag] = 1
  end
  foreach share 0 0.5 1
    let level = 0.1 + $share * (top - 0.1)
    alter vsrc dc = level
    ac dec 20 10 100meg
    let input = real(v(out)) * 0 + level
    let code = real(v(out)) * 0 + rail
    wrdata psrr.txt real(v(out)) imag(v(out)) input code
    setplot const
  end
  let rail = rail + 1
end
.endc
.end
