* tolrailbuffer: unity-gain buffer, inverting input tied to out

.include rropamp.spice

.subckt tolrailbuffer in out en vdd vss
xamp in out out en vdd vss rropamp

* the strap from inn to out on the drawn macro (run 2026-12-25-macro)
xcw_strap out vss cparasitic C=38.82f
.ends tolrailbuffer
