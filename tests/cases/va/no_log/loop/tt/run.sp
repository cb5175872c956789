* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param cload=2e-12
.include cells.spice
VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5e-06
XDUT vdd 0 inp inn outp outn vcm ibias cmc cmg fdota_core
CLOAD outp outn {cload} m=1
.end
