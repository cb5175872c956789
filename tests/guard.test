package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set cases [file join $root tests cases guard]
set scratch [file join $root build tests guard]
file delete -force $scratch
file mkdir $scratch

if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# exit status and output of bin/bidgm guard
proc cli {args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] guard {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# exit status and last line
proc verdict {args} {
    lassign [cli {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

# one case of pair.py, drawn into the scratch folder
proc draw {case} {
    global cases scratch env
    set gds [file join $scratch guard_$case.gds]
    if {![file exists $gds]} {
        exec $env(PYTHON_EXE) [file join $cases pair.py] $case $gds
    }
    return $gds
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# PLANTED LAYOUTS
test planted-clean {two rows with end dummies, a P+ ring and a resistor row with dummies pass} -body {
    verdict -gds [draw clean] -cell guard_pair
} -result {0 {guard: PASS rings 1 rows 2 dummies 6 resistor rows 1}}

# Nets without a label are printed with their number in the extraction, which is left open here.
test planted-clean-rows {every row is printed with its two end fingers} -body {
    lassign [cli -gds [draw clean] -cell guard_pair] status output
    lrange [split $output \n] 0 end-1
} -match glob -result {{input pair: 8 fingers with gates on INP INN} {ring 1: P+ x -0.200 to 12.800, y -2.800 to 11.400, holds 12 fingers, the input pair} {row 1: y 0.000 to 2.000, x 1.500 to 8.600, 6 fingers, left end dummy (VSS), right end dummy (VSS)} {row 2: y 6.500 to 8.500, x 1.500 to 8.600, 6 fingers, left end dummy (VSS), right end dummy (VSS)} {resistor row 1: y 0.600 to 4.600, x 20.000 to 22.840, 4 segments, left end dummy (net*), right end dummy (net*)}}

test planted-capacitor {the MiM capacitor from INP to VSS joins neither net to the other} -body {
    lassign [cli -gds [draw clean] -cell guard_pair] status output
    lindex [split $output \n] 0
} -result {input pair: 8 fingers with gates on INP INN}

foreach {case about result} {
    gap         {a ring cut by 1 um}
                {1 {guard: FAIL rings 0 rows 2 dummies 6 resistor rows 1: the P+ ring around the input pair is open at (12.800, 4.300)}}
    gap_5nm     {a ring cut by 5 nm}
                {1 {guard: FAIL rings 0 rows 2 dummies 6 resistor rows 1: the P+ ring around the input pair is open at (12.800, 4.300)}}
    ring_n      {a ring of N+ tap}
                {1 {guard: FAIL rings 1 rows 2 dummies 6 resistor rows 1: the tap ring around the input pair is N+ (under nsdm), not P+}}
    no_ring     {no ring}
                {1 {guard: FAIL rings 0 rows 2 dummies 6 resistor rows 1: the input pair has no P+ ring}}
    no_left     {row 1 without its left dummy}
                {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the left end of row 1 (active finger)}}
    no_right    {row 1 without its right dummy}
                {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the right end of row 1 (active finger)}}
    second_row  {row 2 without its left dummy}
                {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the left end of row 2 (active finger)}}
    half_tied   {an end finger with gate and one side on VSS and the other on TAIL}
                {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the right end of row 1 (gate tied to one side only)}}
    resistor    {a resistor row without its right dummy}
                {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the right end of resistor row 1 (active segment)}}
    no_urpm     {resistor bodies without urpm}
                {1 {guard: FAIL rings 1 rows 2 dummies 4 resistor rows 0: 4 poly resistor bodies of unknown kind, outside urpm 79/20, first at (20.175, 2.600)}}
} {
    test planted-$case "$about fails" -body {
        verdict -gds [draw $case] -cell guard_pair
    } -result $result
}

test planted-half-tied-row {the half-tied end finger is named with its nets} -body {
    lassign [cli -gds [draw half_tied] -cell guard_pair] status output
    lsearch -inline -glob [split $output \n] {row 1:*}
} -match glob -result {row 1: y 0.000 to 2.000, x 1.500 to 8.600, 6 fingers, left end dummy (VSS), right end not a dummy (gate VSS, sides VSS net*)}

test planted-second-row-first {row 1 of the second-row case keeps both dummies} -body {
    lassign [cli -gds [draw second_row] -cell guard_pair] status output
    lsearch -inline -glob [split $output \n] {row 1:*}
} -result {row 1: y 0.000 to 2.000, x 1.500 to 8.600, 6 fingers, left end dummy (VSS), right end dummy (VSS)}

# ROW LIMITS
# Gates 1.999 um apart share a row, 2.000 um apart do not.  Lower and upper gate edges 1 nm off
# share a row, 2 nm off do not.  A tap strip between two gates splits the row.
foreach {case about result} {
    apart_1999  {a dummy gate 1.999 um from the row joins it}
                {0 {guard: PASS rings 1 rows 2 dummies 6 resistor rows 1}}
    apart_2000  {a dummy gate 2.000 um from the row stands alone}
                {1 {guard: FAIL rings 1 rows 3 dummies 6 resistor rows 1: no dummy at the right end of row 1 (active finger)}}
    shift_1nm   {a dummy 1 nm higher joins the row}
                {0 {guard: PASS rings 1 rows 2 dummies 6 resistor rows 1}}
    shift_2nm   {a dummy 2 nm higher stands alone}
                {1 {guard: FAIL rings 1 rows 3 dummies 6 resistor rows 1: no dummy at the right end of row 1 (active finger)}}
    tap_between {a dummy behind a tap strip stands alone}
                {1 {guard: FAIL rings 1 rows 3 dummies 6 resistor rows 1: no dummy at the right end of row 1 (active finger)}}
} {
    test limit-$case $about -body {
        verdict -gds [draw $case] -cell guard_pair
    } -result $result
}

# MAGIC
# The same kind of layout painted in Magic, to hold the check to the layers and label datatype
# that Magic writes.
proc magic_case {case} {
    global cases scratch env
    set folder [file join $scratch magic_$case]
    file mkdir $folder
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        set env(GUARD_CASE) $case
        exec magic -dnull -noconsole -rcfile $rcfile [file join $cases magic_pair.tcl] \
            < /dev/null >& draw.log
    } finally {
        unset -nocomplain env(GUARD_CASE)
        cd $here
    }
    return [file join $folder guard_magic.gds]
}

test magic-clean {a pair, its ring and a resistor row painted in Magic pass} -body {
    verdict -gds [magic_case clean] -cell guard_magic
} -result {0 {guard: PASS rings 1 rows 1 dummies 4 resistor rows 1}}

test magic-no-right {the Magic layout without its right dummy fails} -body {
    verdict -gds [magic_case no_right] -cell guard_magic
} -result {1 {guard: FAIL rings 1 rows 1 dummies 3 resistor rows 1: no dummy at the right end of row 1 (active finger)}}

# PENDING LIST
test pending-listed {a failure listed in the pending list is shown and exits 0} -body {
    set pending [write_file pending_glob.txt "bidgm:size:x    other row\nbidgm:layout:*  layout not built\n"]
    lassign [cli -gds [draw no_left] -cell guard_pair -pending $pending] status output
    list $status {*}[lrange [split $output \n] end-1 end]
} -result {0 {listed: bidgm:layout:* in the pending list (layout not built)} {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the left end of row 1 (active finger)}}

test pending-other-cell {a row for another cell does not list this one} -body {
    set pending [write_file pending_other.txt "bidgm:layout:guard/fdota_core  hand layout\n"]
    verdict -gds [draw no_left] -cell guard_pair -pending $pending
} -result {1 {guard: FAIL rings 1 rows 2 dummies 5 resistor rows 1: no dummy at the left end of row 1 (active finger)}}

test pending-stale {a cell listed by its own key that passes fails} -body {
    set pending [write_file pending_own.txt "bidgm:layout:guard/guard_pair  planted\n"]
    verdict -gds [draw clean] -cell guard_pair -pending $pending
} -result {1 {guard: FAIL rings 1 rows 2 dummies 6 resistor rows 1: guard_pair passes but is listed as pending}}

test pending-glob-pass {a pass under a pattern row stays a pass} -body {
    set pending [write_file pending_pass.txt "bidgm:layout:*  layout not built\n"]
    verdict -gds [draw clean] -cell guard_pair -pending $pending
} -result {0 {guard: PASS rings 1 rows 2 dummies 6 resistor rows 1}}

test pending-garbled {a pending row without a reason exits 2} -body {
    cli -gds [draw clean] -cell guard_pair -pending [write_file pending_garbled.txt "bidgm:layout:*\n"]
} -match glob -result {2 {bidgm guard: *pending_garbled.txt:1: a row needs a key and a reason}}

test pending-missing {a missing pending list exits 2} -body {
    cli -gds [draw clean] -cell guard_pair -pending [file join $scratch no_such_pending]
} -match glob -result {2 {bidgm guard: cannot read *no_such_pending}}

# BAD INPUT
test input-gds {a missing GDS exits 2} -body {
    cli -gds [file join $scratch no_such.gds] -cell guard_pair
} -match glob -result {2 {bidgm guard: cannot read *no_such.gds}}

test input-text {a text file in place of the GDS exits 2} -body {
    cli -gds [write_file text.gds "not a layout\n"] -cell guard_pair
} -match glob -result {2 {bidgm guard: *text.gds is not a GDS file}}

test input-truncated {a GDS cut short exits 2} -body {
    set handle [open [draw clean] rb]
    set bytes [read $handle]
    close $handle
    set handle [open [file join $scratch truncated.gds] wb]
    puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $handle
    cli -gds [file join $scratch truncated.gds] -cell guard_pair
} -match glob -result {2 {bidgm guard: cannot read *truncated.gds: *}}

test input-cell {a cell that is not in the GDS exits 2} -body {
    cli -gds [draw clean] -cell guard_nowhere
} -match glob -result {2 {bidgm guard: cell guard_nowhere is not in *guard_clean.gds}}

test input-labels {a layout without INP and INN labels exits 2} -body {
    cli -gds [draw no_labels] -cell guard_pair
} -result {2 {bidgm guard: no INP label on a metal of guard_pair}}

test input-port-label {a port name without a label exits 2} -body {
    cli -gds [draw clean] -cell guard_pair -ports {INP VIN}
} -result {2 {bidgm guard: no VIN label on a metal of guard_pair}}

test input-port-gate {a labelled port that reaches no gate exits 2} -body {
    cli -gds [draw clean] -cell guard_pair -ports {INP RA}
} -result {2 {bidgm guard: no finger of guard_pair has its gate on RA}}

test input-option {an unknown option exits 2} -body {
    cli -gds [draw clean] -cell guard_pair -rules nokit
} -result {2 {bidgm guard: unknown option '-rules'}}

test input-value {an option without its value exits 2} -body {
    cli -gds [draw clean] -cell
} -result {2 {bidgm guard: option -cell needs a value}}

test input-no-cell {a run without -cell exits 2} -body {
    cli -gds [draw clean]
} -result {2 {bidgm guard: -cell is required}}

test input-python-unset {an unset PYTHON_EXE exits 2} -body {
    set saved $env(PYTHON_EXE)
    unset env(PYTHON_EXE)
    try {
        cli -gds [draw clean] -cell guard_pair
    } finally {
        set env(PYTHON_EXE) $saved
    }
} -match glob -result {2 {bidgm guard: PYTHON_EXE is not set*}}

test input-python-missing {a PYTHON_EXE that is not there exits 2} -body {
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) [file join $scratch no_such_python]
    try {
        cli -gds [draw clean] -cell guard_pair
    } finally {
        set env(PYTHON_EXE) $saved
    }
} -match glob -result {2 {bidgm guard: PYTHON_EXE *no_such_python is not a program}}

# The same interpreter started with -S, which leaves out site-packages and so klayout.
test input-python-klayout {a Python without the klayout module exits 2} -body {
    set saved $env(PYTHON_EXE)
    set wrapper [write_file python_no_site "#!/bin/sh\nexec $saved -S \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    set env(PYTHON_EXE) $wrapper
    try {
        cli -gds [draw clean] -cell guard_pair
    } finally {
        set env(PYTHON_EXE) $saved
    }
} -match glob -result {2 {bidgm guard: * has no klayout module}}

# A crash or an empty run is an error, never a pass or a fail.
foreach {name script result} {
    crash {echo "Traceback (most recent call last):"; echo "RuntimeError: broken"; exit 1}
          {2 {bidgm guard: guard.py stopped without its result (exit 1): RuntimeError: broken}}
    empty {exit 0}
          {2 {bidgm guard: guard.py stopped without its result (exit 0) and printed nothing}}
    swap  {echo "guard: PASS rings 1 rows 2 dummies 6 resistor rows 1"; exit 1}
          {2 {bidgm guard: guard.py stopped without its result (exit 1): guard: PASS rings 1 rows 2 dummies 6 resistor rows 1}}
} {
    test input-python-$name "a Python run that ends as '$name' exits 2" -body {
        set saved $env(PYTHON_EXE)
        set wrapper [write_file python_$name "#!/bin/sh\n$script\n"]
        file attributes $wrapper -permissions 0755
        set env(PYTHON_EXE) $wrapper
        try {
            cli -gds [draw clean] -cell guard_pair
        } finally {
            set env(PYTHON_EXE) $saved
        }
    } -result $result
}

cleanupTests
