package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc split_figures {corner} {
    global root
    set figures [dict create]
    foreach line [split [exec make -s -C $root noise-split CORNER=$corner 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test noise-split-1 {every device of fdota_core falls in a group} -body {
    set figures [split_figures tt]
    expr {abs([dict get $figures ungrouped_uv2]) < 1e-6}
} -result 1

test noise-split-2 {the split total equals the noise bench on the schematic} -setup {
    set here [pwd]
    cd $root
} -body {
    set figures [split_figures tt]
    set bench [exec signoff sim signoff/ota.toml noise --corner tt --schematic 2>@1]
    regexp {vn_out_uv=([0-9.eE+-]+)} $bench -> vn
    expr {abs([dict get $figures total_uv] - $vn) < 1e-3 * $vn}
} -cleanup {
    cd $here
} -result 1

test noise-split-3 {an unknown corner fails and leaves no figures behind} -body {
    set code [catch {exec make -s -C $root noise-split CORNER=nokit 2>@1}]
    list $code [glob -nocomplain [file join $root build noise_split nokit.*]]
} -result {1 {}}

# DECK GENERATOR
proc generate {cell} {
    global root
    set out [file join $root build tests noise_split.sp]
    file mkdir [file dirname $out]
    file delete $out
    set code [catch {exec tclsh [file join $root benches noise_split.tcl] [file join $root benches noise_split.sp] \
        $cell $out 2>@1} message]
    list $code [lindex [split $message \n] 0] [file exists $out]
}

test noise-split-4 {an instance in no group is an error} -body {
    generate [file join $root tests cases noise_split unknown.spice]
} -result [list 1 "noise_split.tcl: XM99 of [file join $root tests cases noise_split unknown.spice] is in no group" 0]

test noise-split-5 {a group without instances is an error} -body {
    generate [file join $root tests cases noise_split pair_only.spice]
} -result [list 1 "noise_split.tcl: [file join $root tests cases noise_split pair_only.spice] has no instance of group tail" 0]

test noise-split-6 {a netlist without devices is an error} -body {
    generate [file join $root tests cases noise_split empty.spice]
} -result [list 1 "noise_split.tcl: [file join $root tests cases noise_split empty.spice] has no transistors or resistors" 0]

test noise-split-7 {a missing netlist is an error} -body {
    generate [file join $root tests cases noise_split none.spice]
} -result [list 1 "noise_split.tcl: cannot read [file join $root tests cases noise_split none.spice]" 0]

cleanupTests
