package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dcop]
set scratch [file join $root build tests dcop]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs dcop.tcl on a copy of the test bench with the stub's outcomes, in a fresh folder.
# Returns {exit code, output lines}.
proc dcop {outcomes args} {
    global root cases scratch env
    set options [dict merge [list -netlist [file join $cases hierarchical.spice] -vdd 1.8 -stub 1 \
        -deck ""] $args]
    file delete -force $scratch
    file mkdir $scratch
    set deck [dict get $options -deck]
    if {$deck eq ""} {
        set deck [spill [file join $scratch bench.sp] \
            [string map [list "newton=ok gmin=ok source=ok" $outcomes] [slurp [file join $cases bench.sp]]]]
    }
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PATH}
    set saved {}
    foreach name $names {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    set env(SIGNOFF_HEADER) [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [dict get $options -netlist]
    set env(SIGNOFF_DIR) $scratch
    set env(SIGNOFF_VDD) [dict get $options -vdd]
    if {[dict get $options -stub]} {
        set env(PATH) "$cases:$env(PATH)"
    }
    foreach name [dict get $options -unset] {
        unset env($name)
    }
    set code [catch {exec tclsh [file join $root benches dcop.tcl] $deck 2>@1} output details]
    foreach name $names {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } elseif {[info exists env($name)]} {
            unset env($name)
        }
    }
    if {$code} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code $lines]
}
set defaults {-unset {}}

# WAYS IN TURN
test dcop-newton {a clean Newton run gives the figures} -body {
    dcop "newton=ok gmin=error source=error" {*}$defaults
} -result {0 {{vos_mv = 1} {vocm_err_mv = 0.1}}}

test dcop-error-then-gmin {an ngspice error voids Newton, and gmin stepping follows} -body {
    dcop "newton=error gmin=ok source=ok" {*}$defaults
} -result {0 {{vos_mv = 2} {vocm_err_mv = 0.2}}}

test dcop-false-then-error-then-source {a node at kilovolts voids a way, as does an error} -body {
    dcop "newton=false gmin=error source=ok" {*}$defaults
} -result {0 {{vos_mv = 3} {vocm_err_mv = 0.3}}}

test dcop-all-fail {no clean way is a failure that names every way} -body {
    lassign [dcop "newton=error gmin=false source=noraw" {*}$defaults] code lines
    list $code [llength $lines] [regexp {newton: ngspice: Error: 4.1e\+169} [lindex $lines 0]] \
        [regexp {gmin: a node lies at 9449.4 V} [lindex $lines 0]] \
        [regexp {source: no operating point was written} [lindex $lines 0]]
} -result {1 1 1 1 1}

# RAILS
test dcop-rail-past-top {a node 0.501 V above VDD voids the run} -body {
    lindex [dcop "newton=edge:2.301 gmin=ok source=ok" {*}$defaults] 1 0
} -result {vos_mv = 2}

test dcop-rail-inside-top {a node 0.499 V above VDD is kept} -body {
    lindex [dcop "newton=edge:2.299 gmin=ok source=ok" {*}$defaults] 1 0
} -result {vos_mv = 1}

test dcop-rail-past-bottom {a node 0.501 V below VSS voids the run} -body {
    lindex [dcop "newton=edge:-0.501 gmin=ok source=ok" {*}$defaults] 1 0
} -result {vos_mv = 2}

test dcop-rail-inside-bottom {a node 0.499 V below VSS is kept} -body {
    lindex [dcop "newton=edge:-0.499 gmin=ok source=ok" {*}$defaults] 1 0
} -result {vos_mv = 1}

test dcop-rail-follows-vdd {the top rail is the corner's supply} -body {
    lindex [dcop "newton=edge:2.2 gmin=ok source=ok" -vdd 1.62 -unset {}] 1 0
} -result {vos_mv = 2}

test dcop-raw-garbled {an operating point that cannot be read is no pass} -body {
    lindex [dcop "newton=garbled gmin=ok source=ok" {*}$defaults] 1 0
} -result {vos_mv = 2}

# NAMES
test dcop-flat-names {inner nets take the flat names of the extracted cell} -body {
    dcop "newton=ok gmin=ok source=ok" -netlist [file join $cases flat.spice] -unset {}
    regexp -line {^\.nodeset v\(xdut\.xcore_cms\)=0\.9$} [slurp [file join $scratch dcop_newton.sp]]
} -result 1

test dcop-hierarchical-names {the schematic keeps its hierarchical names} -body {
    dcop "newton=ok gmin=ok source=ok" {*}$defaults
    set deck [slurp [file join $scratch dcop_newton.sp]]
    list [regexp -line {^\.nodeset v\(xdut\.xcore\.cms\)=0\.9$} $deck] [regexp -nocase {\.subckt|noopiter} $deck]
} -result {1 0}

test dcop-methods {each way writes its own method before .control} -body {
    dcop "newton=error gmin=error source=ok" {*}$defaults
    list [regexp {\.option noopiter\n\.control} [slurp [file join $scratch dcop_gmin.sp]]] \
        [regexp {\.option noopiter gminsteps=0\n\.control} [slurp [file join $scratch dcop_source.sp]]]
} -result {1 1}

# BAD INPUT
test dcop-no-env {outside signoff the script says what is missing} -body {
    dcop "newton=ok gmin=ok source=ok" -unset SIGNOFF_HEADER
} -result {2 {{dcop: SIGNOFF_HEADER is not set; signoff runs this script as a command bench}}}

test dcop-bad-vdd {a garbled supply is an error} -body {
    dcop "newton=ok gmin=ok source=ok" -vdd 1.8V -unset {}
} -result {2 {{dcop: SIGNOFF_VDD is '1.8V'}}}

test dcop-no-deck {a missing deck is an error} -body {
    dcop "" -deck [file join $cases none.sp] -unset {}
} -result [list 2 [list "dcop: cannot read [file join $cases none.sp]"]]

test dcop-no-control {a deck without an op in .control is an error} -body {
    dcop "" -deck [file join $cases no_control.sp] -unset {}
} -result {2 {{dcop: the deck needs a .control section with an op}}}

# REAL NGSPICE
test dcop-real-divider {ngspice's own raw file is read and judged} -body {
    dcop "" -deck [file join $cases divider.sp] -netlist [file join $cases empty.spice] -stub 0 -unset {}
} -result {0 {{half_mv = 900}}}

cleanupTests
