# One finger row (dummy, ABBA, dummy) in a P+ ring, with INP and INN labels on metal4, and a
# row of four xhigh_po segments with a dummy at each end.  GUARD_CASE is clean or no_right (the
# row without its right dummy), and the GDS is written as guard_magic.gds into the current folder.
drc off
snap internal
crashbackups stop

proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact, li and mcon from a strip or poly head to its metal1 track.
proc drop {contact x y track} {
    square $contact $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {min($y, $track) - 0.085}] \
        [expr {$x + 0.085}] [expr {max($y, $track) + 0.085}]
    square mcon $x $track 0.085
}

set case [expr {[info exists env(GUARD_CASE)] ? $env(GUARD_CASE) : ""}]
if {$case ni {clean no_right}} {
    puts stderr "magic_pair.tcl: set GUARD_CASE to clean or no_right (got '$case')"
    exit 1
}

cellname create guard_magic
load guard_magic

# FINGER ROW
# dummy | A B B A | dummy, strips 0.5 um, gates 0.5 um, fingers 2 um wide
set sd_track {VSS -0.5 TAIL -1.0 FN -1.5 FP -2.0}
set gate_track {VSS 2.9 INP 3.4 INN 3.9}
set islands {
    1.0 {VSS VSS} {VSS}
    2.8 {FN TAIL FP TAIL FN} {INP INN INN INP}
}
if {$case eq "clean"} {
    lappend islands 7.6 {VSS VSS} {VSS}
}
foreach {x strips gates} $islands {
    set width [expr {[llength $strips] * 0.5 + [llength $gates] * 0.5}]
    rect ndiff $x 0 [expr {$x + $width}] 2.0
    foreach net $gates index [lsearch -all $gates *] {
        set left [expr {$x + 0.5 + $index * 1.0}]
        rect poly $left -0.13 [expr {$left + 0.5}] 2.6
        drop pc [expr {$left + 0.25}] 2.4 [dict get $gate_track $net]
    }
    foreach net $strips index [lsearch -all $strips *] {
        drop ndc [expr {$x + 0.25 + $index * 1.0}] 1.0 [dict get $sd_track $net]
    }
}

# TRACKS AND PORTS
# The VSS tracks meet in a metal2 column.  INP and INN climb to metal4, INP as a port.
foreach {net y} [concat $sd_track $gate_track] {
    set end [dict get {VSS 11.0 TAIL 9.5 FN 9.5 FP 9.5 INP 12.0 INN 13.0} $net]
    rect m1 1.1 [expr {$y - 0.145}] [expr {$end + 0.2}] [expr {$y + 0.145}]
}
square via1 11.0 -0.5 0.13
square via1 11.0 2.9 0.13
rect m2 10.85 -0.65 11.15 3.05
foreach {net x y} {INP 12.0 3.4 INN 13.0 3.9} {
    square via1 $x $y 0.13
    square m2 $x $y 0.2
    square via2 $x $y 0.14
    square m3 $x $y 0.2
    square via3 $x $y 0.16
    square m4 $x $y 0.3
    label $net c m4
    # Port make takes the label under the box.  Named as 'port INP make', it hung Magic 8.3 here.
    if {$net eq "INP"} {
        port make
    }
}

# RING
foreach side {{-0.2 -2.8 10.0 -2.5} {-0.2 4.3 10.0 4.6} {-0.2 -2.8 0.1 4.6} {9.7 -2.8 10.0 4.6}} {
    rect psd {*}$side
}

# RESISTOR ROW
# dummy, R1, R2, dummy: uhrpoly bodies 4 um, R1 and R2 joined at the bottom.  The xpc heads
# are 2.2 um long because Magic cuts no contact slot into a shorter one.
foreach kind {dummy R1 R2 dummy} index {0 1 2 3} {
    set left [expr {15.0 + $index * 0.83}]
    set right [expr {$left + 0.35}]
    rect xpc $left 0 $right 2.2
    rect uhrpoly $left 2.2 $right 6.2
    rect xpc $left 6.2 $right 8.4
    if {$kind eq "dummy"} {
        rect li $left 0 $right 8.4
    }
}
rect li 15.83 0.5 17.01 1.0

select top cell
gds write guard_magic
quit -noprompt
