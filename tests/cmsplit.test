package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cmsplit]
set schematic [file join $root build xschem fdota_core.spice]

proc make_run {args} {
    global root
    if {![catch {exec make -s -C $root {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# The schematic with 1 Gohm from CMS to VSS. Its current through the sense resistors pulls CMS
# some 7 mV under the outputs' mean, which no solution of the cell allows, while the loop still
# works.
proc cms_loaded {} {
    global root schematic
    set path [file join $root build tests cmsplit cms_loaded.spice]
    file mkdir [file dirname $path]
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^\.ends\M} $text "RLOAD CMS VSS 1G\n.ends"]
    close $handle
    return $path
}

proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc log_of {corner} {
    global root
    set handle [open [file join $root build cm_split $corner run.log]]
    set text [read $handle]
    close $handle
    return $text
}

# SPLIT RUN
test cm-split-1 {the copy as in the loop bench crosses where the loop bench does} -setup {
    set here [pwd]
    cd $root
} -body {
    lassign [make_run cm-split CORNER=tt CELLS=$schematic] code output
    set split [figures $output]
    set bench [exec signoff sim signoff/ota.toml loop --corner tt --schematic 2>@1]
    regexp {cm_ugf_mhz=([0-9.eE+-]+)} $bench -> ugf
    list $code [expr {abs([dict get $split cm_ugf_mhz] - $ugf) < 0.01 * $ugf}]
} -cleanup {
    cd $here
} -result {0 1}

test cm-split-2 {every figure is printed once} -body {
    lassign [make_run cm-split CORNER=tt CELLS=$schematic] code output
    list $code [lsort [dict keys [figures $output]]]
} -result {0 {alpha cm_pm_deg cm_ugf_both_held_mhz cm_ugf_ibias_held_mhz cm_ugf_inputs_held_mhz cm_ugf_mhz ibias_over_out ibias_phase_deg tail_over_out vbp_over_out vbp_phase_deg}}

# BAD INPUT
test cm-split-corner {an unknown corner fails and leaves no run behind} -body {
    lassign [make_run cm-split CORNER=nokit CELLS=$schematic] code output
    list $code [lindex [split $output \n] 0] [glob -nocomplain [file join $root build cm_split nokit*]]
} -result {2 {cm-split: unknown corner 'nokit'} {}}

test cm-split-missing {a missing netlist is named in a one-line error} -body {
    lassign [make_run cm-split CORNER=tt CELLS=[file join $cases missing.spice]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {2 {cm-split: cannot read */tests/cases/cmsplit/missing.spice}}

test cm-split-garbled {a garbled netlist fails and the last run stays} -body {
    set before [log_of tt]
    lassign [make_run cm-split CORNER=tt CELLS=[file join $cases garbled.spice]] code output
    list [expr {$code != 0}] [string match "cm-split: *" [lindex [split $output \n] 0]] [expr {[log_of tt] eq $before}]
} -result {1 1 1}

test cm-split-no-figures {a netlist without the loop's nodes fails instead of printing figures} -body {
    set before [log_of tt]
    lassign [make_run cm-split CORNER=tt CELLS=[file join $cases no_tail.spice]] code output
    list [expr {$code != 0}] [string match "cm-split: *" [lindex [split $output \n] 0]] \
        [dict size [figures $output]] [expr {[log_of tt] eq $before}]
} -result {1 1 0 1}

test cm-split-judged {an op that the judge refuses fails, prints no figures and the last run stays} -body {
    set before [log_of tt]
    lassign [make_run cm-split CORNER=tt CELLS=[cms_loaded]] code output
    list [expr {$code != 0}] [lindex [split $output \n] 0] [dict size [figures $output]] [expr {[log_of tt] eq $before}]
} -match glob -result {1 {cm-split: no way reached a judged operating point (newton: x1.cms lies * mV from the mean of outp1, outn1, more than 2 mV;*), see the logs in build/cm_split/tt.new} 0 1}

test opinfo-judged {an op that the judge refuses fails instead of printing its table} -body {
    lassign [make_run opinfo CORNER=tt CELLS=[cms_loaded]] code output
    list [expr {$code != 0}] [lindex [split $output \n] 0] [regexp -line {^device } $output]
} -match glob -result {1 {opinfo: no way reached a judged operating point (newton: cms lies * mV from the mean of outp, outn, more than 2 mV;*), see the logs in build/opinfo/tt} 0}

test opinfo-record {opinfo keeps the judged deck and names its judge} -body {
    lassign [make_run opinfo CORNER=tt CELLS=$schematic] code output
    set handle [open [file join $root build opinfo tt dcop.txt]]
    set record [read $handle]
    close $handle
    list $code [regexp -line {^judge benches/fdota.judge$} $record] [regexp -line {^device id_ua } $output] \
        [file exists [file join $root build opinfo tt dcop_op.raw]]
} -result {0 1 1 1}

test opinfo-missing {opinfo names a missing netlist in a one-line error} -body {
    lassign [make_run opinfo CORNER=tt CELLS=[file join $cases missing.spice]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {2 {opinfo: cannot read */tests/cases/cmsplit/missing.spice}}

test opinfo-corner {opinfo names an unknown corner in a one-line error} -body {
    lassign [make_run opinfo CORNER=nokit CELLS=$schematic] code output
    list $code [lindex [split $output \n] 0]
} -result {2 {opinfo: unknown corner 'nokit'}}

test opinfo-garbled {a garbled netlist fails with a one-line error instead of an empty table} -body {
    lassign [make_run opinfo CORNER=tt CELLS=[file join $cases garbled.spice]] code output
    list [expr {$code != 0}] [lsearch -inline [split $output \n] opinfo:*] [regexp -line {^device } $output]
} -match glob -result {1 {opinfo: * see the logs in build/opinfo/tt} 0}

test opinfo-no-cell {a netlist without fdota_core fails instead of printing an empty table} -body {
    lassign [make_run opinfo CORNER=tt CELLS=[file join $cases no_tail.spice]] code output
    list [expr {$code != 0}] [llength [lsearch -all -inline [split $output \n] opinfo:*]] [regexp -line {^device } $output]
} -result {1 1 0}

# The crossings at 1.62 V take the process, supply and temperature of signoff/ota.toml.
test opinfo-crossings {each crossing at 1.62 V sets its process, supply and temperature} -body {
    set found {}
    foreach corner {ss_cold ff_hot_low sf_low_cold sf_low_hot fs_low_cold fs_low_hot} {
        set plan [exec make -n -C $root opinfo CORNER=$corner CELLS=$schematic]
        regexp {set -- (\S+ \S+ \S+);} $plan -> process
        lappend found $corner $process
    }
    set found
} -result {ss_cold {ss 1.62 -40} ff_hot_low {ff 1.62 125} sf_low_cold {sf 1.62 -40} sf_low_hot {sf 1.62 125} fs_low_cold {fs 1.62 -40} fs_low_hot {fs 1.62 125}}

test opinfo-crossing-run {opinfo at a crossing prints the device table of its own deck} -body {
    lassign [make_run opinfo CORNER=ss_cold CELLS=$schematic] code output
    set handle [open [file join $root build opinfo ss_cold run.sp]]
    set deck [read $handle]
    close $handle
    list $code [regexp -line {^device id_ua } $output] [regexp -line {^xm9_1 } $output] \
        [regexp -line {^\.lib \S+ ss$} $deck] [regexp -line {^\.param vdd=1\.62$} $deck] [regexp -line {^\.temp -40$} $deck]
} -result {0 1 1 1 1 1}

cleanupTests
