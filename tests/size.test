package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch
set spec [file join $root spec ctia_ota.tcl]

# Exit status and first line of output of bin/bidgm.
proc cli {args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] {*}$args 2>@1} output options]
    set line [lindex [split $output \n] 0]
    if {$code == 0} {
        return [list 0 $line]
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [list [expr {$status eq "" ? -1 : $status}] $line]
}

# A copy of the spec with one edit, and a folder for its output.
proc spec_with {name edit} {
    global spec scratch
    set handle [open $spec]
    set text [read $handle]
    close $handle
    set text [apply [list text $edit] $text]
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder spec.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

proc size_in {folder args} {
    cli size fdota -spec [file join $folder spec.tcl] -out [file join $folder ota.par] {*}$args
}

proc left {folder} {
    lsort [glob -nocomplain -tails -directory $folder ota.par *.tmp fdota*.spice ota_equations.md]
}

# CLEAN RUN
test clean {size fdota writes the .par, the equations and both netlists} -body {
    set folder [spec_with clean {set text}]
    list [lindex [size_in $folder] 0] [left $folder]
} -result {0 {fdota.spice fdota_core.spice ota.par ota_equations.md}}

test clean-devices {every device group of the hand cell is in the .par} -body {
    set handle [open [file join $scratch clean ota.par]]
    set par [read $handle]
    close $handle
    lsort [dict keys [dict get $par devices]]
} -result [lsort {XM1 XM2 XM0 XM9 XM10 XMB XMN2 XMN4 XMC0 XM3F XM4F XM3C XM4C XMP4 XMC3 XMC4 XM5 XM6 XMP4C XMC3C XMC4C XM7 XM8 XMN4C XMBC XMC1 XMC2 XRSP XRSN XCCP XCCN XCSP XCSN XMP2 XMP3 XMN3 XCB1 XCB2}]

test clean-predictions {every corner of the limits has gm, gain, UGF and supply current} -body {
    set handle [open [file join $scratch clean ota.par]]
    set par [read $handle]
    close $handle
    lmap corner [dict keys [dict get $par predictions]] {
        llength [lsearch -all -inline -not [dict keys [dict get $par predictions $corner]] *x*]
    }
} -result {4 4 4 4 4}

test clean-netlist {the core netlist has the hand cell's ports and one instance per finger} -body {
    set handle [open [file join $scratch clean fdota_core.spice]]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG$} $text] \
        [llength [regexp -all -inline -line {^XM1_\d+ } $text]]
} -result {1 8}

# BAD INPUT
test missing-key {a spec without a key is an error and leaves nothing} -body {
    set folder [spec_with missing {regsub -line {^branch_ua.*$} $text ""}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: *missing key 'branch_ua'} {}} -match glob

test unknown-key {a spec with an unknown key is an error} -body {
    set folder [spec_with unknown {string cat $text "\nbranch_na 15\n"}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: *unknown key 'branch_na'} {}} -match glob

test garbled {a word for a number is an error} -body {
    set folder [spec_with garbled {regsub -line {^gain_target_db.*$} $text "gain_target_db 64dB"}]
    lindex [size_in $folder] 0
} -result 2

test unreachable {a target that no input current reaches is an error} -body {
    set folder [spec_with unreachable {regsub -line {^input_max_ua.*$} $text "input_max_ua 55"}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: no input current up to 55 uA reaches the unity-gain target at ss} {}}

test no-tables {missing tables for a corner of the limits are an error} -body {
    set folder [spec_with no_tables {set text}]
    file mkdir [file join $folder lut]
    list {*}[size_in $folder -dir [file join $folder lut]] [left $folder]
} -result {2 {bidgm size: no table for nfet_01v8 at tt *} {}} -match glob

test unknown-block {an unknown block is an error} -body {
    lindex [cli size ctia -spec $spec -out [file join $scratch x.par]] 0
} -result 2

test kept {a failed run leaves an earlier .par as it was} -body {
    set folder [spec_with kept {set text}]
    size_in $folder
    set before [file mtime [file join $folder ota.par]]
    set handle [open [file join $folder spec.tcl] a]
    puts $handle "nokey 1"
    close $handle
    after 1100
    list [lindex [size_in $folder] 0] [expr {[file mtime [file join $folder ota.par]] == $before}]
} -result {2 1}

cleanupTests
