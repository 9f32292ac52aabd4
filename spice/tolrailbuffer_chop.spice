* tolrailbuffer_chop: chopped unity-gain buffer, inverting input tied to out

.include rropamp_chop.spice

.subckt tolrailbuffer_chop in out en chop vdd vss
xamp in out out en chop vdd vss rropamp_chop

* the strap from inn to out, as on the continuous macro (run 2026-12-25-macro)
xcw_strap out vss cparasitic C=38.82f
.ends tolrailbuffer_chop
