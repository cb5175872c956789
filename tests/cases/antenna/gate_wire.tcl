# An nfet gate (1 um wide, 0.5 um long) whose poly rises through li and metal1
# to a metal2 wire.  ANTENNA_CASE picks the wire, and the GDS is written as
# antenna_CASE.gds into the current folder.
#
# The kit's partial model holds the metal2 sidewall area on a gate net to 400
# times the gate area (antenna m1,m2,m3 sidewall 400) when no diffusion is on
# the net.  Gate 0.5 um2, so 200 um2 of sidewall.  Metal2 is 0.36 um thick and
# the wire 0.3 um wide, so a wire of length L has 2 (L + 0.3) 0.36 um2:
#   long   L = 280 um   201.8 um2, ratio 403.6, just past the limit
#   short  L = 275 um   198.2 um2, ratio 396.4, just inside
#   jump   the long wire cut 3 um from the gate and bridged in metal3, so the
#          gate sees only the 2.9 um stub on metal2 (ratio 4.6) and the 3.5 um
#          bridge on metal3 (0.845 um thick, 2 (3.5 + 0.4) 0.845 um2, ratio 13.2)
#   bare   the long wire and no transistor, which must not pass as clean
# The vias add less than 0.2 to each ratio.

snap internal
drc off

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

set case $env(ANTENNA_CASE)
if {$case ni {long short jump bare}} {
    puts stderr "gate_wire.tcl: unknown ANTENNA_CASE '$case'"
    exit 1
}
cellname create antenna_$case
load antenna_$case

# GATE
if {$case ne "bare"} {
    rect ndiff -0.6 0 1.1 1
}
rect poly 0 -0.3 0.5 1.9
rect pc 0.165 1.4 0.335 1.57
rect li 0.08 1.32 0.42 1.65
rect mcon 0.165 1.4 0.335 1.57
rect m1 0.07 1.3 0.43 1.7
rect via1 0.12 1.37 0.38 1.63

# WIRE
switch $case {
    short {
        rect m2 0.1 1.35 275.1 1.65
    }
    jump {
        rect m2 0.1 1.35 3.0 1.65
        rect via2 2.56 1.36 2.84 1.64
        rect m3 2.5 1.3 6.0 1.7
        rect via2 5.56 1.36 5.84 1.64
        rect m2 3.5 1.35 283.5 1.65
    }
    default {
        rect m2 0.1 1.35 280.1 1.65
    }
}
box values 0.1um 1.35um 0.4um 1.65um
label G c m2

gds write antenna_$case.gds
quit -noprompt
