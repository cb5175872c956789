package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch
set hand [file join $root cells fdota_hand.par]
set cases [file join $root tests cases schematic]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc cli {args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] {*}$args 2>@1} output options]
    # exec adds its own line for a non-zero exit
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$code == 0} {
        return [list 0 [llength $lines] [lindex $lines 0]]
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [list [expr {$status eq "" ? -1 : $status}] [llength $lines] [lindex $lines 0]]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the hand .par with one edit of its text.
proc par_with {name edit} {
    global hand scratch
    return [spill [file join $scratch $name.par] [apply [list text $edit] [slurp $hand]]]
}

# The netlist that bidgm::size::netlists writes from a .par.
proc sized {par name} {
    global root scratch
    lassign [bidgm::size::netlists [bidgm::sch::read_par $par] [file join $root cells fdota_core.spice]] core
    return [spill [file join $scratch $name.spice] $core]
}

# netgen with the kit's set-up: match for equal devices, sizes and nets, else the first reason.
proc lvs {first second name} {
    global scratch env
    set report [file join $scratch $name.lvs]
    file delete $report
    exec netgen -batch lvs "$first fdota_core" "$second fdota_core" \
        [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl] $report >/dev/null 2>@1
    set text [slurp $report]
    if {[string match "*Property errors were found*" $text]} {
        return "property errors"
    }
    if {![string match "*Final result: Circuits match uniquely.*" $text]} {
        return "no match"
    }
    return match
}

proc listing {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# CLEAN RUN
test hand-views {sch writes both cells, their symbols and a schematic per bench} -body {
    list [cli sch $hand -out [file join $scratch hand]] [listing [file join $scratch hand]]
} -result [list [list 0 1 "sch: 12 files in [file join $scratch hand]"] \
    {bench_ac.sch bench_loop.sch bench_noise.sch bench_offset.sch bench_op.sch bench_rej.sch bench_startup.sch bench_swing.sch fdota.sch fdota.sym fdota_core.sch fdota_core.sym}]

test hand-netlists {sch -netlist writes the xschem netlist of every schematic} -body {
    lindex [cli sch $hand -out [file join $scratch hand] -netlist] 0
} -result 0

test hand-note {the views say what wrote them} -body {
    lindex [split [slurp [file join $scratch hand fdota_core.sch]] \n] 1
} -result "* Written by bidgm sch from $hand"

test hand-ports {the cell netlists keep the hand cell's port order} -body {
    list [regexp -inline -line {^\.subckt.*$} [slurp [file join $scratch hand fdota_core.spice]]] \
        [regexp -inline -line {^\.subckt fdota .*$} [slurp [file join $scratch hand fdota.spice]]]
} -result {{{.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG}} {{.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS}}}

test hand-fingers {no instance of the cell carries a multiplier above one} -body {
    regexp -all -line {\m(m|mult)=([2-9]|1[0-9])} [slurp [file join $scratch hand fdota_core.spice]]
} -result 0

test bench-title {a bench netlist is a deck with the bench's title and its reference current} -body {
    set text [slurp [file join $scratch hand bench_ac.spice]]
    list [string match "*\n* fdota open-loop differential gain\n*" $text] \
        [regexp -inline -line {^IBIAS .*$} $text] [string match "*\n.end*" $text]
} -result {1 {{IBIAS vdd ibias 5e-06}} 1}

test bench-replica {the op bench's replica takes the fingers of XM3C} -body {
    regexp -all -line {^XREP_[0-9]+ rep xdut.cmc vrep vrep sky130_fd_pr__pfet_01v8 L=1 W=5 } \
        [slurp [file join $scratch hand bench_op.spice]]
} -result 3

test bench-reference-waveform {the start-up bench keeps its reference waveform at the .par's current} -body {
    regexp -inline -line {^IBIAS .*$} [slurp [file join $scratch hand bench_startup.spice]]
} -result {{IBIAS vdd ibias dc 5e-06 pwl({ibias_delay} 0 {ibias_delay + rise} 5e-06)}}

# The deck's value as bench_sch splits it, and the value as it is drawn.
proc reference {text} {
    join [bidgm::sch::reference_value [regexp -all -inline {\S+} $text] 4e-06 here]
}

test reference-plain {a plain reference value is replaced} -body {
    reference 5u
} -result 4e-06

test reference-levels {only the waveform's values at the dc level move, not its times} -body {
    reference "dc 5u pwl(0 0 5u 5u \{t + 1u\} 2u)"
} -result "dc 4e-06 pwl(0 0 5u 4e-06 \{t + 1u\} 2u)"

test reference-odd {a pwl without a value for each time is refused} -body {
    reference "dc 5u pwl(0 0 1u)"
} -returnCodes error -result "here: the reference current's pwl is not a list of time and value pairs"

test reference-unbalanced {a pwl with an open brace is refused} -body {
    reference "dc 5u pwl(0 0 \{t 5u)"
} -returnCodes error -result "here: the reference current's pwl is not a list of time and value pairs"

test reference-other-waveform {a reference waveform other than pwl stops the run} -body {
    bidgm::sch::bench_sch [file join $cases reference_sine.sp] [bidgm::sch::read_par $hand] $hand
} -returnCodes error -result "[file join $cases reference_sine.sp] line 4: the reference current must be a value or 'dc VALUE pwl(...)'"

# EQUIVALENCE
test equal-hand {the xschem netlist of the hand .par equals the netlist from bidgm::size::netlists} -body {
    lvs [file join $scratch hand fdota_core.spice] [sized $hand hand] equal_hand
} -result match

test equal-hand-cell {the hand .par describes cells/fdota_core.spice} -body {
    lvs [file join $root cells fdota_core.spice] [sized $hand hand] hand_cell
} -result match

test equal-other {a .par with other finger, segment and unit counts draws the same as it netlists} -body {
    set par [par_with other {
        string map {"fingers 20" "fingers 24" "segments 12" "segments 18" "units 4" "units 3"
            "XMC1 {type nfet_01v8 w 4 l 1 fingers 1}" "XMC1 {type nfet_01v8 w 4 l 1 fingers 2}"} $text
    }]
    set folder [file join $scratch other]
    cli sch $par -out $folder -netlist
    lvs [file join $folder fdota_core.spice] [sized $par other] equal_other
} -result match

test equal-changed-width {one changed width fails the comparison} -body {
    set par [par_with wider {regsub -line {^(    XM5 \S+ \S+ w) 4 } $text {\1 5 }}]
    lvs [file join $scratch hand fdota_core.spice] [sized $par wider] changed_width
} -result {property errors}

test equal-changed-fingers {one finger fewer fails the comparison} -body {
    set par [par_with fewer {string map {"XM9 {type nfet_01v8 w 5 l 2 fingers 3}" "XM9 {type nfet_01v8 w 5 l 2 fingers 2}"} $text}]
    lvs [file join $scratch hand fdota_core.spice] [sized $par fewer] changed_fingers
} -result {property errors}

# BAD INPUT
# Each bad .par goes to a folder that holds the hand views; they must stay as they were.
proc bad {name edit} {
    global scratch
    set folder [file join $scratch hand]
    set before [lmap file [listing $folder] {slurp [file join $folder $file]}]
    set result [lrange [cli sch [par_with $name $edit] -out $folder -netlist] 0 1]
    set after [lmap file [listing $folder] {slurp [file join $folder $file]}]
    lappend result [expr {$before eq $after ? "kept" : "changed"}]
}

test bad-missing-device {a .par without a device of the template is a one-line error} -body {
    bad missing {regsub -line {^    XM5 .*\n} $text ""}
} -result {2 1 kept}

test bad-garbled-width {a garbled width is a one-line error} -body {
    bad garbled {regsub -line {^(    XM1 \S+ \S+ w) 10 } $text {\1 1O }}
} -result {2 1 kept}

test bad-zero-fingers {a device with no fingers is a one-line error} -body {
    bad zero {string map {"fingers 8" "fingers 0"} $text}
} -result {2 1 kept}

test bad-no-reference {a .par without the reference current is a one-line error} -body {
    bad noreference {regsub -line {^currents .*$} $text ""}
} -result {2 1 kept}

test bad-not-par {a file that is not a .par is a one-line error} -body {
    bad text {string cat "bidgm-par 1\ndevices \{"}
} -result {2 1 kept}

test bad-missing-file {a missing .par is a one-line error} -body {
    lrange [cli sch [file join $scratch none.par] -out [file join $scratch none]] 0 1
} -result {2 1}

test bad-message {the error names the missing device} -body {
    lindex [cli sch [file join $scratch missing.par] -out [file join $scratch hand]] 2
} -result {bidgm sch: the .par has no device XM5}

test bad-bench-element {a bench element without a symbol stops the run} -body {
    bidgm::sch::bench_sch [file join $cases unknown_element.sp] [bidgm::sch::read_par $hand] $hand
} -returnCodes error -result "[file join $cases unknown_element.sp] line 5: no symbol for 'BSRC out 0 v=1'"

test bad-left-nothing {no temporary file is left behind} -body {
    glob -nocomplain -directory [file join $scratch hand] *.tmp
} -result {}

cleanupTests
