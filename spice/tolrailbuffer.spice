* tolrailbuffer: unity-gain buffer, inverting input tied to out

.include rropamp.spice

.subckt tolrailbuffer in out vdd vss
xamp in out out vdd vss rropamp
.ends tolrailbuffer
