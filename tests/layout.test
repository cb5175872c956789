package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set scratch [file join $root build tests layout]
file delete -force $scratch
file mkdir $scratch
# The .par that make size writes; make check builds it before the tests.
set sized [file join $root build ota.par]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc cli {args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] {*}$args 2>@1} output options]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$code == 0} {
        return [list 0 [llength $lines] [lindex $lines end]]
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

# A copy of the sized .par with devices changed or added (group device ...) or removed (group {}).
proc par_with {name args} {
    global sized scratch
    set par [slurp $sized]
    set devices [dict get $par devices]
    foreach {group device} $args {
        if {$device eq ""} {
            dict unset devices $group
        } else {
            dict set devices $group $device
        }
    }
    dict set par devices $devices
    return [spill [file join $scratch $name.par] $par]
}

proc device {group args} {
    global sized
    return [dict merge [dict get [slurp $sized] devices $group] $args]
}

# OPTIONS
test layout-style-unknown {a style that is not drawn is an error} -body {
    cli layout ota -style interdigitated -par $sized -out [file join $scratch style]
} -result {2 1 {bidgm layout: unknown style 'interdigitated' (styles: centroid)}}

test layout-style-missing {the style must be named} -body {
    cli layout ota -par $sized -out [file join $scratch style]
} -result {2 1 {bidgm layout: layout ota needs -style (styles: centroid)}}

test layout-block-unknown {only the OTA is drawn} -body {
    lindex [cli layout ctia -style centroid -par $sized] 2
} -result {bidgm layout: usage: bidgm layout ota -style centroid ?-par FILE? ?-out DIR?}

test layout-option-unknown {an unknown option is an error} -body {
    cli layout ota -style centroid -flavour ABBA
} -result {2 1 {bidgm layout: unknown option '-flavour'}}

# PAR FILE
test layout-par-missing {a missing .par is an error} -body {
    cli layout ota -style centroid -par [file join $scratch none.par]
} -result [list 2 1 "bidgm layout: cannot read [file join $scratch none.par]"]

test layout-par-garbled {a file that is not a .par is an error} -body {
    set path [spill [file join $scratch garbled.par] "devices \{XM1 \{type nfet_01v8\n"]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch garbled.par] is not a bidgm-par file"

test layout-resistor-unequal {the two sense resistors must be drawn alike} -body {
    set path [par_with resistor XRSN [device XRSN segments 17]]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch resistor.par]: XRSP and XRSN differ (l segments)"

test layout-cap-unequal {the two CM capacitor arrays must be drawn alike} -body {
    set path [par_with cap XCCP [device XCCP units 3]]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch cap.par]: XCCP and XCCN differ (w l units)"

test layout-bias-cap-missing {a missing passive is named} -body {
    set path [par_with nobias XCB2 {}]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch nobias.par] has no XCB2"

test layout-device-missing {a transistor of the cell without a size is an error} -body {
    set path [par_with nocascode XM7 {}]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch nocascode.par] has no size for XM7"

test layout-device-extra {a sized transistor that the cell lacks is an error} -body {
    set path [par_with extra XM99 [device XM9]]
    lindex [cli layout ota -style centroid -par $path] 2
} -result "bidgm layout: [file join $scratch extra.par] sizes XM99, which [file join $root cells fdota_core.spice] does not have"

# SCRIPT
test layout-script-sizes {the Magic script carries the sizes of the .par} -body {
    set par [bidgm::sch::read_par $sized]
    set text [bidgm::layout::script $par $sized [file join $root cells fdota_core.spice]]
    set sizes [dict get [dict get $par devices] XM1]
    list [regexp -line "^    XM1 \\{[dict get $sizes w] [dict get $sizes l] [dict get $sizes fingers]\\}$" $text] \
        [regexp -line {^    XM1 \{nfet FN INP TAIL\}$} $text] \
        [regexp -line {^set res_segments \d+$} $text]
} -result {1 1 1}

test layout-topology-garbled {a template whose fingers are joined unlike is an error} -body {
    set path [spill [file join $scratch template.spice] \
        "XM1_1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10\nXM1_2 FP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10\n"]
    catch {bidgm::layout::topology $path} message
    set message
} -result "[file join $scratch template.spice]: the fingers of XM1 are not joined alike"

# MAGIC RUNS
# An odd input pair cannot fill two rows: Magic stops, and what an earlier run built stays.
test layout-odd-input-keeps-build {a floorplan error is one line and leaves the last build} -body {
    set out [file join $scratch odd]
    spill [file join $out gds fdota.gds] "earlier build"
    set path [par_with odd XM1 [device XM1 fingers 7] XM2 [device XM2 fingers 7]]
    list [cli layout ota -style centroid -par $path -out $out] [slurp [file join $out gds fdota.gds]] \
        [file exists [file join $out lef fdota.lef]]
} -result {{2 1 {bidgm layout: layout: the input pair needs an even finger count for its two rows (XM1 has 7)}} {earlier build} 0}

test layout-drawn {both cells and the LEF are drawn from the sized .par} -body {
    set out [file join $scratch drawn]
    set result [cli layout ota -style centroid -par $sized -out $out]
    list [lindex $result 0] [expr {[file size [file join $out gds fdota_core.gds]] > 0}] \
        [regexp {MACRO fdota} [slurp [file join $out lef fdota.lef]]] \
        [file exists [file join $out layout.new]]
} -result {0 1 1 0}

cleanupTests
