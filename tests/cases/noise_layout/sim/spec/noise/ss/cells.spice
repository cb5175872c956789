* stand-in of an extracted cell with three wiring resistors
.subckt fdota IN OUT VSS
Rw0 OUT IN 3k
Rw1 VSS__label1xt3 OUT 1k
Rw2 VSS__label1xt3 VSS 1
.ends
