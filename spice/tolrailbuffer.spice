* tolrailbuffer: unity-gain buffer, inverting input tied to out

.include rropamp.spice

.subckt tolrailbuffer in out en vdd vss
xamp in out out en vdd vss rropamp
.ends tolrailbuffer
