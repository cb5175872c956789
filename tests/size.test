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

test clean-predictions {every corner of the limits has gm, gain, UGF, supply current and the bias headroom} -body {
    set handle [open [file join $scratch clean ota.par]]
    set par [read $handle]
    close $handle
    lmap corner [dict keys [dict get $par predictions]] {
        llength [lsearch -all -inline -not [dict keys [dict get $par predictions $corner]] *x*]
    }
} -result {6 6 6 6 6}

test clean-netlist {the core netlist has the hand cell's ports and one instance per finger} -body {
    set handle [open [file join $scratch clean fdota_core.spice]]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG$} $text] \
        [llength [regexp -all -inline -line {^XM1_\d+ } $text]]
} -result {1 8}

# BAD INPUT
# Exit status and every line of output of a size run on the spec of folder.
proc size_lines {folder args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] size fdota -spec [file join $folder spec.tcl] \
        -out [file join $folder ota.par] {*}$args 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list [expr {$status eq "" ? -1 : $status}] [output_lines $output]]
}

# exec adds a line of its own to the output of a program that exits with an error.
proc output_lines {output} {
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# The cases of a file of tests/cases/size, without its comment lines.
proc cases {name} {
    global root
    set handle [open [file join $root tests cases size $name]]
    set text ""
    foreach line [split [read $handle] \n] {
        if {![string match "#*" [string trim $line]]} {
            append text $line \n
        }
    }
    close $handle
    return $text
}

# A copy of the spec in its own folder, each edit ({start line}) replacing the one line that
# begins with start, beside the outputs of an earlier run.
proc spec_edited {name edits} {
    global spec scratch
    set handle [open $spec]
    set lines [split [read $handle] \n]
    close $handle
    foreach edit $edits {
        lassign $edit start line
        set found {}
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {[string first $start [lindex $lines $index]] == 0} {
                lappend found $index
            }
        }
        if {[llength $found] != 1} {
            error "case $name: '$start' begins [llength $found] lines of the spec"
        }
        lset lines [lindex $found 0] $line
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder spec.tcl] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    earlier $folder
    return $folder
}

proc earlier {folder} {
    foreach name {ota.par ota_equations.md fdota_core.spice fdota.spice} {
        set handle [open [file join $folder $name] w]
        puts $handle "earlier $name"
        close $handle
    }
}

# The earlier outputs that differ or are gone, and any file a run left half-written.
proc changed {folder} {
    set result {}
    foreach name {ota.par ota_equations.md fdota_core.spice fdota.spice} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            lappend result $name
            continue
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {$text ne "earlier $name\n"} {
            lappend result $name
        }
    }
    lappend result {*}[lsort [glob -nocomplain -tails -directory $folder *.tmp *.old]]
    return $result
}

# Whether a line names key as the subject of an error or in quotes.
proc names {line key} {
    expr {[string match "*: $key *" $line] || [string match "*'$key'*" $line]}
}

proc refused {name key edits} {
    set folder [spec_edited refused_$name $edits]
    lassign [size_lines $folder] status lines
    list $status [llength $lines] [names [lindex $lines 0] $key] [changed $folder]
}

foreach {name key edits} [cases refused.tcl] {
    test refused-$name "a spec with [string map {_ { }} $name] is refused on one line that names $key" \
        -body [list refused $name $key $edits] -result {2 1 1 {}}
}

# The spec check passes, so the run stops at the next check, the tables of an empty folder.
proc accepted {name edits} {
    set folder [spec_edited accepted_$name $edits]
    file mkdir [file join $folder lut]
    lassign [size_lines $folder -dir [file join $folder lut]] status lines
    list $status [llength $lines] [string match "bidgm size: no table for nfet_01v8 at tt *" [lindex $lines 0]] \
        [changed $folder]
}

foreach {name edits} [cases accepted.tcl] {
    test accepted-$name "a spec with [string map {_ { }} $name] passes the spec check" \
        -body [list accepted $name $edits] -result {2 1 1 {}}
}

test range-keys {the range table has exactly the keys of the spec, and the spec passes it} -body {
    set body [bidgm::size::read_spec $spec]
    set keys {}
    foreach key [dict keys [bidgm::size::expanded]] {
        lappend keys [lindex $key 0]
    }
    expr {[lsort -unique $keys] eq [lsort [dict keys $body]]}
} -result 1

# Each limit of the range table, a step past it and on it: 0.001 of the unit, or 1 for a whole number.
test range-limits {a value just past each limit is refused with its key, and the limit itself is taken} -body {
    set wrong {}
    dict for {key row} [bidgm::size::expanded] {
        lassign $row type low high
        if {$type eq "word"} {
            continue
        }
        set step [expr {$type eq "whole" ? 1 : 0.001}]
        foreach value [list [expr {$low - $step}] $low $high [expr {$high + $step}]] \
                refuse {1 0 0 1} {
            set code [catch {bidgm::size::leaf spec.tcl $key $row $value} message]
            if {$code != $refuse || ($code && ![string match "spec.tcl: [join $key] $value is outside *" $message])} {
                lappend wrong "[join $key] $value"
            }
        }
    }
    set wrong
} -result {}

test range-word {a fixed device of another kind is refused and its own kind taken} -body {
    set row [dict get [bidgm::size::expanded] {fixed XCB2 type}]
    list [catch {bidgm::size::leaf spec.tcl {fixed XCB2 type} $row cap_mim_m3_1}] \
        [catch {bidgm::size::leaf spec.tcl {fixed XCB2 type} $row res_xhigh_po_0p35} message] $message
} -result {0 1 {spec.tcl: fixed XCB2 type 'res_xhigh_po_0p35' is not cap_mim_m3_1}}

test range-numbers {only decimal numbers are numbers} -body {
    set row {real 0 100 {}}
    lmap value {5 5. .5 5e1 -0 +2 05 0x10 NaN Inf 1e400 {5 6} {} { 5}} {
        catch {bidgm::size::leaf spec.tcl key $row $value}
    }
} -result {0 0 0 0 0 0 1 1 1 1 1 1 1 1}

test range-points {the bias points cover exactly the VDS and VSB sweep of the tables} -body {
    bidgm::lut::tech
    set rows [bidgm::size::expanded]
    lmap axis {vds vsb} {
        lassign [dict get $::tech::grid $axis] first last
        lassign [dict get $rows [list points tail $axis]] type low high
        expr {$low == $first && $high == $last}
    }
} -result {1 1}

test integer-division {numbers written as integers divide as numbers} -body {
    list [bidgm::size::pair_area 5 2] [format %.4f [bidgm::size::divider 1 1]]
} -result {6.25 0.6667}

# OUTPUT PATH
proc size_out {folder out args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] size fdota -spec [file join $folder spec.tcl] \
        -out $out {*}$args 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $status [output_lines $output]]
}

test out-under-file {an output folder that is a file is refused before sizing and leaves the file} -body {
    set folder [spec_edited out_under_file {}]
    set out [file join $folder ota.par x.par]
    lassign [size_out $folder $out] status lines
    list $status $lines [changed $folder]
} -match glob -result {2 {{bidgm size: cannot write */ota.par/x.par: */ota.par is not a folder}} {}}

test out-deeper {a missing folder below a file is refused} -body {
    set folder [spec_edited out_deeper {}]
    lassign [size_out $folder [file join $folder ota.par new x.par]] status lines
    list $status $lines [changed $folder]
} -match glob -result {2 {{bidgm size: cannot write */ota.par/new/x.par: */ota.par is not a folder}} {}}

test out-folder {an output that is a folder is refused} -body {
    set folder [spec_edited out_folder {}]
    file mkdir [file join $folder old]
    lassign [size_out $folder [file join $folder old]] status lines
    list $status $lines [changed $folder]
} -match glob -result {2 {{bidgm size: cannot write */old: it is a folder}} {}}

test out-slash {an output that ends in a slash is refused} -body {
    set folder [spec_edited out_slash {}]
    lassign [size_out $folder $folder/new/] status lines
    list $status [llength $lines] [string match "*names a folder*" [lindex $lines 0]] [file exists $folder/new]
} -result {2 1 1 0}

test out-beside-folder {a folder in the place of a netlist is refused and the .par kept} -body {
    set folder [spec_edited out_beside {}]
    file delete [file join $folder fdota_core.spice]
    file mkdir [file join $folder fdota_core.spice]
    lassign [size_out $folder [file join $folder ota.par]] status lines
    list $status $lines [changed $folder]
} -match glob -result {2 {{bidgm size: cannot write */fdota_core.spice: it is a folder}} fdota_core.spice}

test out-same-name {a .par named like a netlist is refused} -body {
    set folder [spec_edited out_same {}]
    lassign [size_out $folder [file join $folder fdota.spice]] status lines
    list $status [llength $lines] [string match "*has the name of a file that size writes beside it" [lindex $lines 0]] \
        [changed $folder]
} -result {2 1 1 {}}

test out-over-spec {an output that would overwrite the spec is refused} -body {
    set folder [spec_edited out_spec {}]
    set before [file size [file join $folder spec.tcl]]
    lassign [size_out $folder [file join $folder spec.tcl]] status lines
    list $status [llength $lines] [string match "*would overwrite the input*spec.tcl" [lindex $lines 0]] \
        [expr {[file size [file join $folder spec.tcl]] == $before}]
} -result {2 1 1 1}

test out-over-template {netlists that would overwrite the cell template are refused} -body {
    set folder [spec_edited out_template {}]
    lassign [size_out $folder [file join $root cells x.par]] status lines
    list $status [llength $lines] [string match "*fdota_core.spice would overwrite the input*" [lindex $lines 0]] \
        [file exists [file join $root cells x.par]]
} -result {2 1 1 0}

test out-first {the output is checked before the spec and the tables} -body {
    set folder [spec_edited out_first {{{reference_ua } {reference_ua 0}}}]
    file mkdir [file join $folder lut]
    lassign [size_out $folder [file join $folder ota.par x.par] -dir [file join $folder lut]] status lines
    list $status [llength $lines] [string match "*is not a folder" [lindex $lines 0]]
} -result {2 1 1}

test out-new-folder {a folder that does not exist yet is taken and made only when the outputs are written} -body {
    set folder [spec_edited out_new {}]
    file mkdir [file join $folder lut]
    lassign [size_out $folder [file join $folder new deeper ota.par] -dir [file join $folder lut]] status lines
    list $status [llength $lines] [string match "bidgm size: no table for *" [lindex $lines 0]] \
        [file exists [file join $folder new]]
} -result {2 1 1 0}

# Three outputs of which the last cannot be renamed in, because a folder stands in its place.
proc installing {name last} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    earlier $folder
    set files {}
    foreach file {ota.par ota_equations.md fdota_core.spice} {
        lappend files [file join $folder $file] "new $file\n"
    }
    if {$last eq "folder"} {
        file delete [file join $folder fdota_core.spice]
        file mkdir [file join $folder fdota_core.spice inside]
    }
    set code [catch {bidgm::size::install $files} message]
    list $code [string match "cannot write */fdota_core.spice: *" $message] [changed $folder]
}

test install {the outputs are all replaced and nothing is left beside them} -body {
    installing install file
} -result {0 0 {ota.par ota_equations.md fdota_core.spice}}

test install-undone {a rename that fails puts back the outputs already replaced} -body {
    installing install_undone folder
} -result {1 1 fdota_core.spice}

test kept {a run refused after a clean run leaves its outputs byte for byte} -body {
    set folder [spec_with kept {set text}]
    size_in $folder
    set before {}
    foreach name {ota.par ota_equations.md fdota_core.spice fdota.spice} {
        set handle [open [file join $folder $name]]
        lappend before [read $handle]
        close $handle
    }
    set handle [open [file join $folder spec.tcl] a]
    puts $handle "nokey 1"
    close $handle
    set after {}
    set status [lindex [size_in $folder] 0]
    foreach name {ota.par ota_equations.md fdota_core.spice fdota.spice} {
        set handle [open [file join $folder $name]]
        lappend after [read $handle]
        close $handle
    }
    list $status [expr {$before eq $after}] [left $folder]
} -result {2 1 {fdota.spice fdota_core.spice ota.par ota_equations.md}}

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

test no-narrow-tables {missing narrow tables are named, not taken for diodes that do not fit} -body {
    set folder [spec_with no_narrow {set text}]
    set lut [file join $folder lut]
    file mkdir $lut
    foreach path [glob [file join $root build lut *.lut]] {
        if {![string match *_narrow.lut $path]} {
            file copy $path $lut
        }
    }
    list {*}[size_in $folder -dir $lut] [left $folder]
} -result {2 {bidgm size: no table for nfet_01v8 at tt *nfet_01v8_tt_narrow.lut); bidgm lut build makes it} {}} -match glob

test unknown-block {an unknown block is an error that names the blocks} -body {
    cli size nokit -spec $spec -out [file join $scratch x.par]
} -result {2 {bidgm size: unknown block 'nokit' (blocks: fdota, ctia)}}

test ctia-not-built {size ctia as typed says the CTIA sizing is not built yet} -body {
    cli size ctia -ota build/ota.par -cf 200f -out [file join $scratch ctia.par]
} -result {2 {bidgm size: the CTIA sizing is not built yet (size fdota sizes the OTA)}}

test no-block {size without a block names the blocks} -body {
    cli size
} -result {2 {bidgm size: name a block: fdota (the OTA) or ctia (the CTIA channel, not built yet)}}

# GAIN PREDICTION
# The sizing state of the clean run, for the procedures of step 7.
proc sized {} {
    global root scratch
    bidgm::lut::tech
    set bidgm::size::spec [bidgm::size::read_spec [file join $root spec ctia_ota.tcl]]
    lassign [bidgm::size::read_limits [file join $root signoff ota.limits.toml]] \
        bidgm::size::corners bidgm::size::rows
    set bidgm::size::tables [file join $root build lut]
    set handle [open [file join $scratch clean ota.par]]
    set bidgm::size::devices [dict get [read $handle] devices]
    close $handle
}

# Runs script with the pair's VGS stubbed to 0.7 V plus swing, in alternate signs from pass to pass.
proc swinging {swing script} {
    rename bidgm::size::at_density real_at_density
    set ::pass 0
    proc bidgm::size::at_density {group corner {points {}}} [string map [list SWING $swing] {
        incr ::pass
        dict create vgs [expr {0.7 + SWING * ($::pass % 2 ? 1 : -1)}]
    }]
    try {
        uplevel 1 $script
    } finally {
        rename bidgm::size::at_density {}
        rename real_at_density bidgm::size::at_density
    }
}

test points-follow {the cascode's VSD follows the supply and the tail sits one VGS1 below the common mode} -body {
    sized
    set ff [bidgm::size::corner_points ff 0.9]
    set ss [bidgm::size::corner_points ss 0.9]
    set vgs [dict get [bidgm::size::at_density XM1 ff $ff] vgs]
    list [format %.3f [expr {[dict get $ff pcascode vds] - [dict get $ss pcascode vds]}]] \
        [format %.3f [expr {[dict get $ff input vds] + [dict get $ff input vsb]}]] \
        [expr {abs(0.9 - $vgs - [dict get $ff input vsb]) < 1e-4}] \
        [lmap value [dict values [dict get $ff ncascode]] {format %.3f $value}] [dict get $ff source]
} -result {0.360 1.630 1 {0.600 0.300} {vds 0.35 vsb 0}}

test points-settled {a tail that moves 0.9e-4 V in the last pass is taken} -body {
    sized
    swinging 0.45e-4 {format %.4f [dict get [bidgm::size::corner_points tt 0.9] input vsb]}
} -result 0.2000

test points-unsettled {a tail that moves 1.1e-4 V in the last pass is an error} -body {
    sized
    swinging 0.55e-4 {catch {bidgm::size::corner_points tt 0.9} message}
    set message
} -result {the tail voltage at tt still moves by 0.00011 V after six passes}

test points-outside {a common mode that puts the tail below the table is an error} -body {
    sized
    list [catch {bidgm::size::corner_points tt 0.4} message] $message
} -result {1 {VSB -0.* V is outside the table (0 to 0.6 V)}} -match glob

# CASCODE BIAS
test bias-choice {the clean run takes a narrow diode of one finger for each cascode gate} -body {
    sized
    lmap group {XMN3 XMP2 XMP3} {dict get $bidgm::size::devices $group}
} -result {{type nfet_01v8 w 1 l 3 fingers 1 role ndiode id 5e-06} {type pfet_01v8 w 1 l 1 fingers 1 role pdiode id 5e-06} {type pfet_01v8 w 1 l 1 fingers 1 role pmirror id 5e-06}}

# The least excess of the chosen NMOS diode over its corners, for margins either side of it.
proc nmos_worst {} {
    sized
    set excesses {}
    foreach corner {tt ss ff sf fs} {
        lappend excesses [dict get [bidgm::size::headroom XMN3 XM7 XM9 $corner] excess]
    }
    tcl::mathfunc::min {*}$excesses
}

proc choose_with {margin {lengths {}}} {
    sized
    dict set bidgm::size::spec bias_margin $margin
    set kept $::tech::narrow
    if {$lengths ne ""} {
        dict set ::tech::narrow l $lengths
    }
    try {
        dict get [bidgm::size::choose_diode XMN3 XM7 XM9 nfet_01v8 ndiode 5e-6 {tt ss ff sf fs}] l
    } finally {
        set ::tech::narrow $kept
    }
}

test bias-margin-held {a margin 0.1 mV below the chosen diode's worst excess keeps it} -body {
    choose_with [expr {[nmos_worst] - 1e-4}]
} -result 3

test bias-margin-past {a margin 0.1 mV past the chosen diode's worst excess takes the next length} -body {
    choose_with [expr {[nmos_worst] + 1e-4}]
} -result 4

test bias-order {the choice does not depend on the order of the narrow lengths} -body {
    list [choose_with 0.05 {1 2 3 4}] [choose_with 0.05 {4 3 2 1}]
} -result {3 3}

test bias-none {a margin that no narrow diode holds is an error and leaves nothing} -body {
    set folder [spec_with no_diode {regsub -line {^bias_margin.*$} $text "bias_margin 0.3"}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: no narrow diode for XMN3 holds XM9 0.3 V above 2 / (gm/ID) at every corner} {}}

test bias-garbled {a margin that is not a number is an error} -body {
    set folder [spec_with garbled_margin {regsub -line {^bias_margin.*$} $text "bias_margin 50mV"}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: *bias_margin '50mV' is not a number} {}} -match glob

test bias-no-fingers {no finger for the diodes is an error} -body {
    set folder [spec_with no_fingers {regsub -line {^bias_fingers.*$} $text "bias_fingers 0"}]
    list {*}[size_in $folder] [left $folder]
} -result {2 {bidgm size: *bias_fingers 0 is outside 1 to 8} {}} -match glob

test settle-moved {passes that settle take the last value} -body {
    set value [bidgm::size::settle 1.0 {apply {{x} {expr {0.5 * $x + 0.1}}}} "x"]
    expr {$value > 0.2 && $value < 0.2 + 1e-5}
} -result 1

test settle-unsettled {passes that still move by 10 uV after 20 passes are an error} -body {
    list [catch {bidgm::size::settle 0.0 {apply {{x} {expr {$x + 2e-5}}}} "the test value"} message] $message
} -result {1 {the test value still moves by 2e-05 V after 20 passes}}

test bias-headroom {the sink VDS is the diode's VGS less the cascode's, with the body at that VDS} -body {
    sized
    set result [bidgm::size::headroom XMN3 XM7 XM9 ss]
    set points [dict get $bidgm::size::spec points]
    dict set points ncascode [dict create vds [expr {0.9 - [dict get $result vds]}] vsb [dict get $result vds]]
    set vgs [dict get [bidgm::size::at_density XM7 ss $points] vgs]
    expr {abs([dict get $result gate] - $vgs - [dict get $result vds]) < 1e-4}
} -result 1

test bias-no-room {a gate below the cascode's VGS is an error} -body {
    sized
    list [catch {bidgm::size::under XM7 tt 0.5 0.9} message] $message
} -result {1 {the gate of XM7 at tt puts the device under it at *}} -match glob

test body {the cascodes' gmbs lies between 0.1 and 0.35 of their gm at every corner} -body {
    sized
    set outside {}
    foreach corner {tt ss ff sf fs} {
        set points [bidgm::size::corner_points $corner 0.9]
        foreach group {XM5 XM7} {
            set ratio [expr {[bidgm::size::body $group $corner $points]
                / [dict get [bidgm::size::at_density $group $corner $points] gm]}]
            if {$ratio < 0.1 || $ratio > 0.35} {
                lappend outside $corner/$group
            }
        }
    }
    set outside
} -result {}

test body-single {a table with one VSB gives no body effect and is an error} -body {
    sized
    set points [bidgm::size::corner_points tt 0.9]
    rename bidgm::lut::table real_table
    proc bidgm::lut::table {directory name corner length {width ""}} {
        list [dict create vsb {0}] $length
    }
    try {
        list [catch {bidgm::size::body XM5 tt $points} message] $message
    } finally {
        rename bidgm::lut::table {}
        rename real_table bidgm::lut::table
    }
} -result {1 {the pfet_01v8 table at tt has a single VSB, so the body effect of XM5 cannot be read}}

test output {k lies below one and the PMOS side of Rout sets it, at every corner} -body {
    sized
    lmap corner {tt ss ff sf fs} {
        set stage [bidgm::size::output $corner [bidgm::size::corner_points $corner 0.9]]
        expr {[dict get $stage k] > 0.9 && [dict get $stage k] < 1
            && [dict get $stage up] < [dict get $stage down] && [dict get $stage rout] < [dict get $stage up]}
    }
} -result {1 1 1 1 1}

cleanupTests
