package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set tables [file join $root build lut]
set scratch [file join $root build tests lut]
file delete -force $scratch
file mkdir $scratch

proc lookup {args} {
    bidgm::lut::lookup {*}$args
}

proc near {value reference limit} {
    expr {abs($value - $reference) <= $limit * abs($reference)}
}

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

# Cases listed as bidgm:miss:lut/NAME in signoff/pending pass while they miss, and fail once they
# stop missing, so the row is taken out.
set misses {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^bidgm:miss:lut/(\S+)} $line -> name]} {
        lappend misses $name
    }
}
close $handle

proc judge {name ok detail} {
    global misses
    set listed [expr {$name in $misses}]
    if {$ok && !$listed} {
        return ok
    }
    if {$ok} {
        return "listed as a miss, but passes: $detail"
    }
    if {$listed} {
        puts "MISS $name: $detail (listed)"
        return ok
    }
    return $detail
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# A small nfet table at tt with one gm/ID curve along VGS (0 to 0.4 V by 0.1 V), the same at both
# VDS points. Each test gets its own folder, so the table cache never mixes them.
proc tiny_table {name curve} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set rows {}
    foreach vds {0.05 0.1} {
        foreach vgs {0 0.1 0.2 0.3 0.4} gmid $curve {
            set gm [expr {$gmid * 1e-6}]
            lappend rows [format "1 0 %g %g 1e-06 %g 1e-07 1e-14 %g %g %g" $vds $vgs $gm $gmid \
                [expr {$gm / 1e-7}] [expr {$gm / (2 * acos(-1) * 1e-14)}]]
        }
    }
    set handle [open [file join $folder nfet_01v8_tt.lut] w]
    puts $handle "bidgm-lut 2\ndevice nfet_01v8\nmodel sky130_fd_pr__nfet_01v8\ncorner tt\nprocess tt"
    puts $handle "temp 27\nvdd 1.8\nw 10\nl 1\nvgs 0 0.1 0.2 0.3 0.4\nvds 0.05 0.1\nvsb 0"
    puts $handle "columns l vsb vds vgs id gm gds cgg gmid gmgds ft\ndata 10\n[join $rows \n]\nend"
    close $handle
    return $folder
}

# A copy of a built table with one change.
proc spoilt_table {name device corner edit} {
    global scratch tables
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $tables ${device}_$corner.lut]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [apply [list lines $edit] $lines]
    set handle [open [file join $folder ${device}_$corner.lut] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

# bin/bidgm with the stand-in ngspice of tests/cases/lut first on the PATH, and its exit status
# with the whole output. The stand-in writes every pass of a deck from square-law figures, an
# id/W of scale 1e-5 / L (VGS + 0.1)^2 (1 + 0.1 VDS) (1 - 0.2 VSB) A/um. settings are its
# environment: LUT_STANDIN_SCALE gives scale (1 unless set), LUT_STANDIN_FAIL a corner whose run
# fails, and LUT_STANDIN_LOG a file that each run adds a line to.
set standin [file join $root tests cases lut]

proc standin {settings args} {
    global root standin env
    set assignments [list PATH=$standin:$env(PATH)]
    foreach {name value} $settings {
        lappend assignments $name=$value
    }
    set code [catch {exec env {*}$assignments tclsh [file join $root bin bidgm] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

proc runs {log} {
    if {![file exists $log]} {
        return 0
    }
    set handle [open $log]
    set count [llength [split [string trim [read $handle]] \n]]
    close $handle
    return $count
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The data rows of a table, by length.
proc blocks {path} {
    set lines [split [text_of $path] \n]
    set blocks {}
    foreach line [lrange $lines [lsearch -glob $lines {data *}]+1 end] {
        if {$line eq "end"} {
            break
        }
        dict lappend blocks [lindex $line 0] $line
    }
    return $blocks
}

proc header_of {path key} {
    string range [lsearch -inline -glob [split [text_of $path] \n] "$key *"] [string length $key]+1 end
}

proc rewrite {path edit} {
    set lines [split [string trimright [text_of $path] \n] \n]
    set lines [apply [list lines $edit] $lines]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# A copy of the tables of a stand-in build of nfet_01v8 at tt and L = 0.5, 1 and 2 um, in a
# folder of its own.
proc base_table {name} {
    global scratch
    set base [file join $scratch base]
    if {![file exists [file join $base nfet_01v8_tt.lut]]} {
        lassign [standin {} lut build -dev nfet_01v8 -L {0.5 1 2} -corners tt -dir $base] status output
        if {$status != 0} {
            error "the stand-in build of the base tables failed: $output"
        }
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach file [glob -directory $base *.lut] {
        file copy $file $folder
    }
    return $folder
}

# SECOND SIMULATION
# One operating point per device off every grid line (VGS unlike VDS), a switch point at VSB 0.9 V,
# a weak-inversion point and a diode-like point of each narrow table, simulated alone at tt and
# ss against the interpolated tables. The gate capacitance is cgg with the overlap, as in the
# tables, so that these cases see the interpolation alone.
set points {
    nfet_01v8 {l 1    w 10 vgs 0.7137 vds 0.8625 vsb 0.1537}
    pfet_01v8 {l 2    w 10 vgs 0.8213 vds 0.6375 vsb 0.4312}
    switch_n  {l 0.15 w 10 vgs 0.7125 vds 0.1375 vsb 0.9}
    weak_n    {l 1    w 10 vgs 0.3137 vds 0.6625 vsb 0.1537}
    narrow_n  {l 3    w 1  vgs 0.9137 vds 0.9125 vsb 0.1537}
    narrow_p  {l 1    w 1  vgs 1.2613 vds 1.2375 vsb 0.1537}
}

proc device_of {name} {
    switch -- $name {
        switch_n - weak_n - narrow_n {return nfet_01v8}
        narrow_p {return pfet_01v8}
        default {return $name}
    }
}

proc operating_points {corner} {
    global root scratch points
    set setting [dict get [bidgm::limits::corners [file join $root signoff ota.limits.toml]] $corner]
    set folder [file join $scratch op_$corner]
    file mkdir $folder
    set lines [list "* single devices at $corner" \
        ".lib [bidgm::lut::library] [dict get $setting process]" ".temp [dict get $setting temp]"]
    set probes {}
    foreach {name point} $points {
        set device [device_of $name]
        set info [bidgm::lut::device $device]
        set sign [expr {[dict get $info polarity] eq "p" ? -1 : 1}]
        dict with point {
            lappend lines "x$name d_$name g_$name 0 b_$name [dict get $info model] w=$w l=$l" \
                "vg_$name g_$name 0 [expr {$sign * $vgs}]" "vd_$name d_$name 0 [expr {$sign * $vds}]" \
                "vb_$name b_$name 0 [expr {-$sign * $vsb}]"
        }
        foreach quantity {id gm gds cgg cgso cgdo cgbo} {
            lappend probes "@m.x$name.[dict get $info inner]\[$quantity\]"
        }
    }
    lappend lines .control "save [join $probes]" op "print [join $probes]" .endc .end
    set handle [open [file join $folder op.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    set log [exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" OMP_NUM_THREADS=1 ngspice -b op.sp 2>&1} sh $folder]
    set values {}
    foreach {name point} $points {
        set device [device_of $name]
        set inner [dict get [bidgm::lut::device $device] inner]
        foreach quantity {id gm gds cgg cgso cgdo cgbo} {
            set pattern "@m\\.x$name\\.$inner\\\[$quantity\\\] = (\\S+)"
            if {![regexp -nocase $pattern $log -> value]} {
                error "no $quantity of $name in the ngspice output"
            }
            dict set values $name $quantity [expr {abs($value)}]
        }
        set gate 0.0
        foreach quantity {cgg cgso cgdo cgbo} {
            set gate [expr {$gate + [dict get $values $name $quantity]}]
        }
        dict set values $name cgg $gate
    }
    return $values
}

foreach corner {tt ss} {
    set simulated [operating_points $corner]
    foreach {name point} $points {
        set device [device_of $name]
        set op [dict get $simulated $name]
        set expected [dict create \
            gmid [expr {[dict get $op gm] / [dict get $op id]}] \
            gmgds [expr {[dict get $op gm] / [dict get $op gds]}] \
            ft [expr {[dict get $op gm] / (2 * acos(-1) * [dict get $op cgg])}]]
        foreach figure {gmid gmgds ft} {
            test second-$corner-$name-$figure "interpolated $figure of $name at $corner within 2% of ngspice" -body {
                dict with point {
                    set value [lookup $device $corner -L $l -W $w -vgs $vgs -vds $vds -vsb $vsb $figure]
                }
                set reference [dict get $expected $figure]
                judge second-$corner-$name-$figure [near $value $reference 0.02] \
                    [format "%.5g against %.5g, %+.1f%%" $value $reference [expr {100 * ($value / $reference - 1)}]]
            } -result ok
        }
    }
}

# HAND CALCULATION
# ngspice op of one nfet W 10 L 1 at tt, VGS 0.7 V, VDS 0.6 V, VSB 0: gm = 288.792 uS, cgg =
# 52.3509 fF, cgso = cgdo = 2.46314 fF and cgbo = 0.0001 fF, so the gate sees 57.2772 fF and
# fT = 288.792e-6 / (2 pi 57.2772e-15) = 802.46 MHz (877.97 MHz without the overlap).
test hand-ft {fT in the table is gm / (2 pi cgg) with the overlap at a grid point} -body {
    near [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 ft] 802.46e6 0.01
} -result 1

test hand-cgg {cgg_w in the table holds the overlap at a grid point} -body {
    near [expr {10 * [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 cgg_w]}] 57.2772e-15 0.001
} -result 1

# GATE CAPACITANCE BY AC
# The table's gate capacitance against the gate current of 1 V AC at 1 MHz on the gate, with the
# drain, source and body held by sources (bidgm::predict::point_deck), at tt on grid points.
# The op's cgg alone, which leaves out the overlap, must miss.
set gate_limit 0.03
set gate_points {
    nfet_l05 {device nfet_01v8 l 0.5 vgs 0.8 vds 0.6 vsb 0.15}
    nfet_l1  {device nfet_01v8 l 1   vgs 0.8 vds 0.6 vsb 0.15}
    pfet_l05 {device pfet_01v8 l 0.5 vgs 1.0 vds 0.6 vsb 0.15}
    pfet_l1  {device pfet_01v8 l 1   vgs 1.0 vds 0.6 vsb 0.15}
}

proc gate_verdict {table measured} {
    global gate_limit
    dict get [bidgm::predict::judge $table $measured $gate_limit 0] verdict
}

proc gate_run {} {
    global root scratch gate_points gate_printed
    if {![info exists gate_printed]} {
        set setting [dict get [bidgm::limits::corners [file join $root signoff ota.limits.toml]] tt]
        set deck [bidgm::predict::point_deck tt $setting $gate_points]
        set gate_printed [dict get [bidgm::predict::run [list tt [list [file join $scratch gate] $deck]]] tt]
    }
    return $gate_printed
}

foreach {name point} $gate_points {
    test gate-$name "cgg of $name in the table within 3% of the AC gate current at tt" -body {
        set measured [dict get [bidgm::predict::measure [gate_run] $name $point tt/gate] cgg]
        dict with point {
            set table [expr {$::tech::width * [lookup $device tt -L $l -vgs $vgs -vds $vds -vsb $vsb cgg_w]}]
        }
        judge gate-$name [expr {[gate_verdict $table $measured] eq "PASS"}] \
            [format "%.4g fF against %.4g fF, %+.2f%%" [expr {1e15 * $table}] [expr {1e15 * $measured}] \
                [expr {100 * ($table / $measured - 1)}]]
    } -result ok
}

test gate-intrinsic {the op's cgg without the overlap misses the AC gate current at both lengths} -body {
    lmap name [dict keys $gate_points] {
        set measured [bidgm::predict::measure [gate_run] $name [dict get $gate_points $name] tt/gate]
        gate_verdict [dict get $measured cgg_op] [dict get $measured cgg]
    }
} -result {FAIL FAIL FAIL FAIL}

test gate-limit {3.01% on either side of the AC figure fails, 2.99% passes} -body {
    list [gate_verdict 1.0301 1] [gate_verdict 1.0299 1] [gate_verdict 0.9699 1] [gate_verdict 0.9701 1]
} -result {FAIL PASS FAIL PASS}

# The difference is taken relative to the AC figure, so a pair in the two orders differs.
test gate-order {a pair in both orders, relative to the AC figure} -body {
    list [gate_verdict 1 1.0305] [gate_verdict 1.0305 1] [gate_verdict 1 0.9705] [gate_verdict 0.9705 1]
} -result {PASS FAIL FAIL PASS}

test gate-reading {-Im(Ig) / (2 pi f) of a printed gate current} -body {
    format %.4e [bidgm::predict::gate_capacitance "gate_nfet_l05 = -1.96058E-07\n" nfet_l05 tt/gate]
} -result 3.1204e-14

test gate-missing {a run that printed no gate current is an error} -body {
    fails {bidgm::predict::gate_capacitance "ac_vgs_nfet_l05 = 0.799\n" nfet_l05 tt/gate} \
        "tt/gate: ngspice printed no gate_nfet_l05"
} -result failed

test gate-garbled {a garbled gate current is an error} -body {
    list [fails {bidgm::predict::gate_capacitance "gate_nfet_l05 = -1.96O58E-07\n" nfet_l05 tt/gate} \
            "tt/gate: ngspice printed no gate_nfet_l05"] \
        [fails {bidgm::predict::gate_capacitance "gate_nfet_l05 = nan\n" nfet_l05 tt/gate} \
            "tt/gate: ngspice printed no gate_nfet_l05"]
} -result {failed failed}

test gate-sign {a gate current of the wrong sign is no capacitance} -body {
    fails {bidgm::predict::gate_capacitance "gate_nfet_l05 = 1.96058E-07\n" nfet_l05 tt/gate} \
        "tt/gate: the gate current of nfet_l05, 1.96058E-07 A, is no capacitance"
} -result failed

test gate-missing-gm {a run without the gm of a device is an error} -body {
    set printed [join [lsearch -all -inline -not -glob [split [gate_run] \n] {@m.xnfet_l05.*gm*}] \n]
    fails {bidgm::predict::measure $printed nfet_l05 [dict get $gate_points nfet_l05] tt/gate} \
        "tt/gate: ngspice printed no @m.xnfet_l05.msky130_fd_pr__nfet_01v8?gm?"
} -result failed

# INVERSE ON THE STRONG-INVERSION SIDE (R8)
proc peak_vgs {device corner length vds} {
    set best 0
    set top 0
    for {set index 0} {$index <= 72} {incr index} {
        set vgs [expr {$index * 0.025}]
        set gmid [lookup $device $corner -L $length -vgs $vgs -vds $vds -vsb 0 gmid]
        if {$gmid > $top} {
            set top $gmid
            set best $vgs
        }
    }
    return $best
}

foreach device {nfet_01v8 pfet_01v8} {
    test inverse-ff-$device "15 S/A at ff lies above the gm/ID peak and reads back within 1% ($device)" -body {
        set vgs [lookup $device ff -L 1 -gmid 15 -vds 0.6 -vsb 0 vgs]
        set back [lookup $device ff -L 1 -vgs $vgs -vds 0.6 -vsb 0 gmid]
        list [expr {$vgs > [peak_vgs $device ff 1 0.6]}] [near $back 15 0.01]
    } -result {1 1}
}

test inverse-peak-middle {the root right of a peak in the middle, not the one left of it} -body {
    lookup nfet_01v8 tt -L 1 -gmid 25 -vds 0.05 -vsb 0 -dir [tiny_table middle {10 20 30 20 10}] vgs
} -result 0.25

test inverse-peak-early {the root right of an early peak} -body {
    format %.3f [lookup nfet_01v8 tt -L 1 -gmid 12 -vds 0.075 -vsb 0 -dir [tiny_table early {20 30 25 15 5}] vgs]
} -result 0.330

test inverse-peak-last {a curve that peaks at its last point has no strong-inversion side} -body {
    fails {lookup nfet_01v8 tt -L 1 -gmid 25 -vds 0.05 -vsb 0 -dir [tiny_table last {5 10 15 20 30}] vgs} \
        "*no strong-inversion side"
} -result failed

test inverse-hump {a target met twice above the peak is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -gmid 22 -vds 0.05 -vsb 0 -dir [tiny_table hump {10 30 20 25 10}] vgs} \
        "*met 3 times*"
} -result failed

test inverse-above-peak {a target above the peak is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -gmid 30.01 -vds 0.05 -vsb 0 -dir [tiny_table top {10 20 30 20 10}] vgs} \
        "*above the peak*"
} -result failed

test inverse-at-peak {a target equal to the peak reads the peak} -body {
    lookup nfet_01v8 tt -L 1 -gmid 30 -vds 0.05 -vsb 0 -dir [tiny_table equal {10 20 30 20 10}] vgs
} -result 0.2

test inverse-below-least {a target below the last point is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -gmid 9.99 -vds 0.05 -vsb 0 -dir [tiny_table least {10 20 30 20 10}] vgs} \
        "*below the least*"
} -result failed

test inverse-cold-pfet {the cold pfet's second hump is refused} -body {
    fails {lookup pfet_01v8 ff -L 1 -gmid 21 -vds 0.9 -vsb 0 vgs} "*not monotonic*"
} -result failed

# CURRENT DENSITY
test density-back {the VGS of a current density reads that density back within 1%} -body {
    set vgs [lookup nfet_01v8 ss -L 2 -idw 0.5e-6 -vds 0.5 -vsb 0 vgs]
    near [lookup nfet_01v8 ss -L 2 -vgs $vgs -vds 0.5 -vsb 0 id_w] 0.5e-6 0.01
} -result 1

test density-grid {a density read at a grid VGS returns that VGS} -body {
    set idw [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 id_w]
    format %.4f [lookup nfet_01v8 tt -L 1 -idw $idw -vds 0.6 -vsb 0 vgs]
} -result 0.7000

test density-high {a density above the table is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -idw 1 -vds 0.6 -vsb 0 vgs} "*above the table's greatest*"
} -result failed

test density-low {a density below the table is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -idw 1e-30 -vds 0.6 -vsb 0 vgs} "*below the table's least*"
} -result failed

# SWITCH TABLE (R7)
test switch-vsb {a lookup at VSB 0.9 V and L 0.15 um reads the switch table} -body {
    set nfet [lookup nfet_01v8 ss -L 0.15 -vgs 0.72 -vds 0.05 -vsb 0.9 id_w]
    set pfet [lookup pfet_01v8 ss -L 0.15 -vgs 0.9 -vds 0.05 -vsb 0.9 id_w]
    list [expr {$nfet > 0}] [expr {$pfet > 0}]
} -result {1 1}

test switch-past {VSB past the switch table's 1.2 V is an error} -body {
    fails {lookup nfet_01v8 ss -L 0.15 -vgs 0.72 -vds 0.05 -vsb 1.21 id_w} "*outside the table*"
} -result failed

# NARROW TABLES
test narrow-width {a read at W 1 um takes the narrow table, whose density differs from the wide one} -body {
    set narrow [lookup nfet_01v8 tt -L 1 -W 1 -vgs 0.9 -vds 0.9 -vsb 0 id_w]
    set wide [lookup nfet_01v8 tt -L 1 -vgs 0.9 -vds 0.9 -vsb 0 id_w]
    expr {abs($narrow / $wide - 1) > 0.05}
} -result 1

test narrow-unswept {a width that no table holds is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -W 2 -vgs 0.9 -vds 0.9 -vsb 0 id_w} "W 2 um, L 1 um was not swept*"
} -result failed

test narrow-length {a narrow length that no wide table holds is an error at W 10 um} -body {
    fails {lookup nfet_01v8 tt -L 3 -vgs 0.9 -vds 0.9 -vsb 0 id_w} "W 10 um, L 3 um was not swept*"
} -result failed

test narrow-garbled {a width that is not a number is an error} -body {
    fails {lookup nfet_01v8 tt -L 1 -W one -vgs 0.9 -vds 0.9 -vsb 0 id_w} "-W 'one' is not a width in um"
} -result failed

test narrow-deck {the deck puts each narrow length beside the wide ones and sweeps it apart} -body {
    set setting [dict get [bidgm::limits::corners [file join $root signoff ota.limits.toml]] tt]
    lassign [bidgm::lut::deck tt $setting {nfet_01v8} {1} 0 1] text groups
    list [llength [regexp -all -inline -line {^x0_narrow\d .* w=1 l=\d+$} $text]] \
        [dict get $groups narrow nfet_01v8 width] [llength [regexp -all -inline -line {^wrdata narrow_} $text]]
} -result {4 1 5}

# EDGES
foreach {axis inside outside} {vgs 0 -0.001 vgs 1.8 1.801 vds 0.05 0.049 vds 1.8 1.801 vsb 0 -0.001 vsb 0.6 0.601} {
    set point [dict create -vgs 0.9 -vds 0.9 -vsb 0.3]
    test edge-$axis-$inside "$axis $inside V is read" -body {
        string is double -strict [lookup nfet_01v8 tt -L 1 {*}[dict replace $point -$axis $inside] gmid]
    } -result 1
    test edge-$axis-$outside "$axis $outside V is outside the table" -body {
        fails {lookup nfet_01v8 tt -L 1 {*}[dict replace $point -$axis $outside] gmid} "*outside the table*"
    } -result failed
}

test edge-exact {a grid point reads its own row} -body {
    set first [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 id_w]
    expr {abs($first - 2.07137e-06) < 1e-11}
} -result 1

# BAD INPUT
test bad-device {an unknown device is a one-line error} -body {
    cli lut lookup nokit tt -L 1 -vgs 0.7 -vds 0.6 gmid
} -result {2 {bidgm lut: unknown device 'nokit' (known: nfet_01v8, pfet_01v8)}}

test bad-length {a length not swept is an error} -body {
    lindex [cli lut lookup nfet_01v8 tt -L 0.7 -vgs 0.7 -vds 0.6 gmid] 0
} -result 2

test bad-corner-lookup {a corner with no table is an error} -body {
    cli lut lookup nfet_01v8 nocorner -L 1 -vgs 0.7 -vds 0.6 gmid
} -match glob -result {2 {bidgm lut: no table *nfet_01v8_nocorner.lut (bidgm lut build makes it)}}

test bad-figure {an unknown figure is an error} -body {
    lindex [cli lut lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 gain] 0
} -result 2

test bad-three {-vgs and -idw together are an error} -body {
    lindex [cli lut lookup nfet_01v8 tt -L 1 -vgs 0.7 -idw 1e-6 -vds 0.6 gmid] 0
} -result 2

test bad-both {-vgs and -gmid together are an error} -body {
    lindex [cli lut lookup nfet_01v8 tt -L 1 -vgs 0.7 -gmid 15 -vds 0.6 gmid] 0
} -result 2

test bad-missing {a missing table is an error} -body {
    file mkdir [file join $scratch empty]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir [file join $scratch empty] gmid} "no table *"
} -result failed

test bad-truncated {a table cut short is an error} -body {
    set folder [spoilt_table truncated nfet_01v8 tt {lrange $lines 0 end-100}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder gmid} "*truncated*"
} -result failed

test bad-no-end {a table without its end line is an error} -body {
    set folder [spoilt_table no_end nfet_01v8 tt {lrange $lines 0 end-1}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder gmid} "*truncated*"
} -result failed

test bad-garbled-number {a row with a word for a number is an error} -body {
    set folder [spoilt_table garbled nfet_01v8 tt {lreplace $lines 500 500 [string map {e- x-} [lindex $lines 500]]}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder gmid} "*is not a number"
} -result failed

test bad-garbled-grid {a row off its grid point is an error} -body {
    set folder [spoilt_table shifted nfet_01v8 tt {lreplace $lines 500 500 [lreplace [lindex $lines 500] 3 3 0.0125]}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder gmid} "*not at its grid point"
} -result failed

test bad-header {a table without its axes is an error} -body {
    set folder [spoilt_table no_vds nfet_01v8 tt {lsearch -all -inline -not -glob $lines {vds *}}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder gmid} "*the header has no vds"
} -result failed

# One pass of a deck with one nfet at L 1 um and VSB 0, as ngspice writes it, every row with the
# same values of the first probes (id, gm, gds, cgg, cgso, cgdo, cgbo).
proc pass_folder {name values} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set probes [bidgm::lut::probes x0_0 [bidgm::lut::device nfet_01v8]]
    set handle [open [file join $folder main_0.txt] w]
    puts $handle "v-sweep [join [lrange $probes 0 [llength $values]-1]]"
    foreach vds [bidgm::lut::axis [dict get $::tech::grid vds]] {
        foreach vgs [bidgm::lut::axis [dict get $::tech::grid vgs]] {
            puts $handle "$vgs [join $values]"
        }
    }
    close $handle
    return [list $folder [dict create lengths 1 probes [list $probes] vsb 0]]
}

test rows-overlap {a row's cgg is cgg with cgso, cgdo and cgbo, and fT is taken from it} -body {
    lassign [pass_folder overlap {1e-6 1e-5 1e-7 5e-14 2.4e-15 2.3e-15 1e-19}] folder group
    set row [lindex [bidgm::lut::rows $folder $group main] 0]
    list [lindex $row 7] [lindex $row 10]
} -result {5.470010e-14 2.90959e+07}

test rows-negative-overlap {a negative overlap from ngspice is an error} -body {
    lassign [pass_folder negative {1e-6 1e-5 1e-7 5e-14 2.4e-15 -1e-18 1e-19}] folder group
    fails {bidgm::lut::rows $folder $group main} "*main_0.txt: a negative overlap capacitance at row 1"
} -result failed

test rows-no-overlap {a pass without the overlap probes is an error} -body {
    lassign [pass_folder intrinsic {1e-6 1e-5 1e-7 5e-14}] folder group
    fails {bidgm::lut::rows $folder $group main} "*main_0.txt holds no @m.x0_0.msky130_fd_pr__nfet_01v8?cgso?"
} -result failed

test bad-version {a table of version 1, whose cgg leaves out the overlap, is an error} -body {
    set folder [spoilt_table version_1 nfet_01v8 tt {lreplace $lines 0 0 "bidgm-lut 1"}]
    fails {lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -dir $folder ft} \
        "*nfet_01v8_tt.lut is a table of version 1, this bidgm reads version 2 (build it again with bidgm lut build)"
} -result failed

test bad-build-device {lut build refuses an unknown device and writes nothing} -body {
    set folder [file join $scratch build_device]
    list {*}[cli lut build -dev {nfet_01v8 nokit} -L 1 -corners tt -dir $folder] [file exists $folder]
} -result {2 {bidgm lut: unknown device 'nokit' (known: nfet_01v8, pfet_01v8)} 0}

test bad-build-corner {lut build refuses a corner that the limits do not hold} -body {
    set folder [file join $scratch build_corner]
    list {*}[cli lut build -dev nfet_01v8 -L 1 -corners {tt nocorner} -dir $folder] [file exists $folder]
} -result {2 {bidgm lut: unknown corner 'nocorner' (the limits file has tt, ss, ff, sf, fs)} 0}

test bad-build-option {an unknown option is a one-line error} -body {
    cli lut build -dev nfet_01v8 -L 1 -corners tt -width 5
} -result {2 {bidgm lut: unknown option '-width'}}

test bad-build-jobs {-jobs 0 is an error} -body {
    lindex [cli lut build -dev nfet_01v8 -L 1 -corners tt -jobs 0] 0
} -result 2

test bad-build-run {a failed ngspice run leaves no table} -body {
    set folder [file join $scratch build_run]
    set result [standin {LUT_STANDIN_FAIL tt} lut build -dev nfet_01v8 -L 1 -corners tt -dir $folder]
    list [lindex $result 0] [glob -nocomplain -directory $folder *.lut *.tmp]
} -result {2 {}}

test bad-limits {a garbled limits file is an error} -body {
    set path [file join $scratch garbled.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\nname = tt"
    close $handle
    lindex [cli lut build -dev nfet_01v8 -L 1 -corners tt -limits $path] 0
} -result 2

# PLOT
test plot-png {lut plot writes a PNG} -body {
    set path [file join $scratch nfet_tt.png]
    set result [cli lut plot nfet_01v8 tt -out $path]
    set handle [open $path rb]
    set magic [read $handle 4]
    close $handle
    list [lindex $result 0] [string range $magic 1 3]
} -result {0 PNG}

test plot-name {lut plot wants a .png name} -body {
    lindex [cli lut plot nfet_01v8 tt -out [file join $scratch nfet_tt.svg]] 0
} -result 2

# BRACED LISTS FROM THE SHELL
test regroup-split {a braced list split by the shell is joined again} -body {
    bidgm::regroup {-dev "{nfet_01v8" "pfet_01v8}" -L {{1}} -corners tt}
} -result {-dev {nfet_01v8 pfet_01v8} -L 1 -corners tt}

test regroup-open {an unclosed brace is an error} -body {
    fails {bidgm::regroup [list -dev "\{nfet_01v8" pfet_01v8]} "*no closing one"
} -result failed

# THE TYPED SEQUENCE
# size fdota reads the main and narrow tables of both devices at every corner of the limits.
test typed-set {lut build as the shell passes it writes the tables that size fdota reads, and no others} -body {
    set folder [file join $scratch typed]
    set words [list -dev "\{nfet_01v8" "pfet_01v8\}" -L "\{0.5" 1 "2\}" -corners "\{tt" ss ff sf "fs\}"]
    lassign [standin {} lut build {*}$words -dir $folder] status output
    set expected {}
    foreach corner [dict keys [bidgm::limits::corners [file join $root signoff ota.limits.toml]]] {
        foreach device {nfet_01v8 pfet_01v8} {
            lappend expected ${device}_$corner.lut ${device}_${corner}_narrow.lut
        }
    }
    set built [lmap file [glob -directory $folder *.lut] {file tail $file}]
    list $status [expr {[lsort $built] eq [lsort $expected]}] [header_of [file join $folder pfet_01v8_ss.lut] l] \
        [header_of [file join $folder pfet_01v8_ss_narrow.lut] l]
} -result {0 1 {0.5 1 2} {1 2 3 4}}

# Both recipes of the Makefile, as the shell splits them, plan the main, narrow and switch
# tables of both devices at every corner.
test makefile-set {make lut and make bench-lut build the full set of tables} -body {
    regexp -line {^LUT_ARGS := (.*)$} [text_of [file join $root Makefile]] -> arguments
    set recipes [regexp -all -inline -line {bin/bidgm lut build \$\(LUT_ARGS\)([^'\n]*)} [text_of [file join $root Makefile]]]
    set expected {}
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner {tt ss ff sf fs} {
            lappend expected ${device}_$corner.lut ${device}_${corner}_narrow.lut ${device}_${corner}_switch.lut
        }
    }
    set verdicts {}
    foreach {line extra} $recipes {
        set words [regexp -all -inline {\S+} "$arguments [regsub {\s*-dir \S+} $extra {}] -dir [file join $scratch make]"]
        set planned {}
        dict for {corner deck} [dict get [bidgm::lut::plan [bidgm::regroup $words]] decks] {
            lappend planned {*}[lmap file [dict keys [dict get $deck tables]] {file tail $file}]
        }
        lappend verdicts [expr {[lsort $planned] eq [lsort $expected]}]
    }
    set verdicts
} -result {1 1}

# MERGING
test merge-keep {a partial build keeps the other lengths and replaces the one it repeats} -body {
    set folder [base_table merge_keep]
    set file [file join $folder nfet_01v8_tt.lut]
    set before [blocks $file]
    lassign [standin {LUT_STANDIN_SCALE 2} lut build -dev nfet_01v8 -L 1 -corners tt -dir $folder] status output
    set after [blocks $file]
    list $status [string match "lut: 2 tables (2 merged with the lengths already built) from 1 ngspice runs in *" $output] \
        [header_of $file l] [expr {[dict get $before 0.5] eq [dict get $after 0.5]}] \
        [expr {[dict get $before 2] eq [dict get $after 2]}] [expr {[dict get $before 1] ne [dict get $after 1]}] \
        [format %.4e [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 -dir $folder id_w]] \
        [format %.4e [lookup nfet_01v8 tt -L 2 -vgs 0.7 -vds 0.6 -vsb 0 -dir $folder id_w]]
} -result {0 1 {0.5 1 2} 1 1 1 1.3568e-05 3.3920e-06}

test merge-add {a new length is put in order among the lengths already built} -body {
    set folder [base_table merge_add]
    lassign [standin {} lut build -dev nfet_01v8 -L 0.75 -corners tt -dir $folder] status output
    set file [file join $folder nfet_01v8_tt.lut]
    list $status [header_of $file l] [header_of $file data] [dict keys [blocks $file]] \
        [format %.4e [lookup nfet_01v8 tt -L 0.75 -vgs 0.7 -vds 0.6 -vsb 0.15 -dir $folder id_w]] \
        [format %.4e [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0.15 -dir $folder id_w]]
} -result {0 {0.5 0.75 1 2} 52560 {0.5 0.75 1 2} 8.7740e-06 6.5805e-06}

# A table of another grid or setting is refused before ngspice runs, and left as it was.
proc refused {folder} {
    set file [file join $folder nfet_01v8_tt.lut]
    set before [text_of $file]
    set log $folder.runs
    lassign [standin [list LUT_STANDIN_LOG $log] lut build -dev nfet_01v8 -L 1 -corners tt -dir $folder] status output
    list $status $output [expr {[text_of $file] eq $before}] [runs $log]
}

test merge-grid {a table of another VGS grid is refused} -body {
    refused [tiny_table merge_grid {10 20 30 20 10}]
} -match glob -result {2 {bidgm lut: */merge_grid/nfet_01v8_tt.lut has VGS 0 to 0.4 V in 5 points, this build 0 to 1.8 V in 73 points, so it cannot take the new lengths (-replace builds it anew)} 1 0}

test merge-temperature {a table of another temperature is refused} -body {
    set folder [base_table merge_temperature]
    rewrite [file join $folder nfet_01v8_tt.lut] {lreplace $lines 5 5 "temp 125"}
    refused $folder
} -match glob -result {2 {bidgm lut: *nfet_01v8_tt.lut has a temperature of 125 C, this build 27 C, so it cannot take the new lengths (-replace builds it anew)} 1 0}

test merge-version {a table of version 1 is refused} -body {
    set folder [base_table merge_version]
    rewrite [file join $folder nfet_01v8_tt.lut] {lreplace $lines 0 0 "bidgm-lut 1"}
    refused $folder
} -match glob -result {2 {bidgm lut: *nfet_01v8_tt.lut is a table of version 1, this bidgm writes version 2, so it cannot take the new lengths (-replace builds it anew)} 1 0}

test merge-truncated {a truncated table is refused} -body {
    set folder [base_table merge_truncated]
    rewrite [file join $folder nfet_01v8_tt.lut] {lrange $lines 0 end-1}
    refused $folder
} -match glob -result {2 {bidgm lut: *nfet_01v8_tt.lut: truncated, 39420 of 39420 rows and no end line, so it cannot take the new lengths (-replace builds it anew)} 1 0}

# A garbled row of a length that is kept is found after the run, and nothing is written.
test merge-kept-row {a garbled row of a kept length fails the build and leaves every table} -body {
    set folder [base_table merge_row]
    set file [file join $folder nfet_01v8_tt.lut]
    rewrite $file {lreplace $lines 20 20 [string map {e- x-} [lindex $lines 20]]}
    set narrow [text_of [file join $folder nfet_01v8_tt_narrow.lut]]
    lassign [refused $folder] status output same count
    list $status $output $same $count [expr {[text_of [file join $folder nfet_01v8_tt_narrow.lut]] eq $narrow}] \
        [glob -nocomplain -directory $folder *.tmp]
} -match glob -result {2 {bidgm lut: 1 failure(s), no table written, the first: tt: *nfet_01v8_tt.lut:21: '*x-*' is not a number} 1 1 1 {}}

test merge-replace {-replace builds a table of another grid anew} -body {
    set folder [tiny_table merge_replace {10 20 30 20 10}]
    lassign [standin {} lut build -dev nfet_01v8 -L 1 -corners tt -replace -dir $folder] status output
    set file [file join $folder nfet_01v8_tt.lut]
    list $status [header_of $file l] [llength [header_of $file vgs]] \
        [format %.4e [lookup nfet_01v8 tt -L 1 -vgs 0.7 -vds 0.6 -vsb 0 -dir $folder id_w]]
} -result {0 1 73 6.7840e-06}

test merge-failed-corner {a run that fails at one corner leaves the tables of every corner as they were} -body {
    set folder [file join $scratch merge_failed]
    standin {} lut build -dev nfet_01v8 -L 1 -corners {tt ss} -dir $folder
    set before [lmap corner {tt ss} {text_of [file join $folder nfet_01v8_$corner.lut]}]
    lassign [standin {LUT_STANDIN_SCALE 2 LUT_STANDIN_FAIL ss} lut build -dev nfet_01v8 -L 1 -corners {tt ss} \
        -dir $folder] status output
    list $status $output [expr {[lmap corner {tt ss} {text_of [file join $folder nfet_01v8_$corner.lut]}] eq $before}] \
        [glob -nocomplain -directory $folder *.tmp]
} -match glob -result {2 {bidgm lut: 1 failure(s), no table written, the first: ss: ngspice failed, see */run/ss/ngspice.log} 1 {}}

# LENGTHS
# Both devices are drawn from 0.15 to 20 um (tech/sky130.tcl). A length outside is refused
# before any ngspice run.
foreach {device length message} {
    nfet_01v8 0.1    {-L 0.1 um is below the minimum length of nfet_01v8, 0.15 um}
    nfet_01v8 0.149  {-L 0.149 um is below the minimum length of nfet_01v8, 0.15 um}
    pfet_01v8 0.149  {-L 0.149 um is below the minimum length of pfet_01v8, 0.15 um}
    nfet_01v8 20.01  {-L 20.01 um is above the maximum length of nfet_01v8, 20 um}
    pfet_01v8 20.01  {-L 20.01 um is above the maximum length of pfet_01v8, 20 um}
} {
    test length-$device-$length "-L $length is refused for $device before ngspice runs" -body {
        set folder [file join $scratch length_${device}_$length]
        lassign [standin [list LUT_STANDIN_LOG $folder.runs] lut build -dev $device -L [list 1 $length] -corners tt \
            -dir $folder] status output
        list $status $output [runs $folder.runs] [file exists $folder]
    } -result [list 2 "bidgm lut: $message" 0 0]
}

test length-pair {a short length is refused whichever device comes first} -body {
    lmap devices {{nfet_01v8 pfet_01v8} {pfet_01v8 nfet_01v8}} {
        lindex [standin {} lut build -dev $devices -L {0.5 0.1} -corners tt -dir [file join $scratch length_pair]] 1
    }
} -result {{bidgm lut: -L 0.1 um is below the minimum length of nfet_01v8, 0.15 um} {bidgm lut: -L 0.1 um is below the minimum length of pfet_01v8, 0.15 um}}

# Both ends of the range are built, and the kit's models take them, with the real ngspice.
test length-kit {0.15 and 20 um are built for both devices} -body {
    set folder [file join $scratch length_kit]
    set status [lindex [cli lut build -dev {nfet_01v8 pfet_01v8} -L {20 0.15} -corners tt -dir $folder] 0]
    set verdicts {}
    foreach device {nfet_01v8 pfet_01v8} {
        set short [lookup $device tt -L 0.15 -vgs 1.2 -vds 0.9 -vsb 0 -dir $folder id_w]
        set long [lookup $device tt -L 20 -vgs 1.2 -vds 0.9 -vsb 0 -dir $folder id_w]
        lappend verdicts [header_of [file join $folder ${device}_tt.lut] l] [expr {$long > 0 && $short > 10 * $long}]
    }
    list $status {*}$verdicts
} -result {0 {0.15 20} 1 {0.15 20} 1}

# LIST WORDS
foreach {name words message} {
    open     {-dev "\{nfet_01v8" -L 0.5 -corners tt}              {an opening brace has no closing one}
    nested   {-dev "\{nfet_01v8" -L "\{0.5" "1\}" -corners tt}    {an opening brace has no closing one}
    inner    {-dev "\{nfet_01v8" "\{pfet_01v8\}" -L 0.5 -corners tt} {an opening brace has no closing one}
    length   {-dev nfet_01v8 -L "\{0.5" "\{1\}" -corners tt}      {an opening brace has no closing one}
    swallow  {-dev "\{nfet_01v8" -L "0.5\}" -corners tt}           {-dev: an opening brace has no closing one before -L}
    empty    {-dev {{}} -L 0.5 -corners tt}                        {-dev needs a list of values}
    twice    {-dev "\{nfet_01v8" "nfet_01v8\}" -L 0.5 -corners tt} {-dev names nfet_01v8 twice}
    corners  {-dev nfet_01v8 -L 0.5 -corners "\{tt" "tt\}"}         {-corners names tt twice}
} {
    test words-$name "$message" -body {
        set folder [file join $scratch words_$name]
        list {*}[standin [list LUT_STANDIN_LOG $folder.runs] lut build {*}$words -dir $folder] [runs $folder.runs] \
            [file exists $folder]
    } -result [list 2 "bidgm lut: $message" 0 0]
}

test words-quote {a list with an open quote is an error} -body {
    fails {bidgm::lut::words {"nfet_01v8 pfet_01v8} -dev} {-dev: '"nfet_01v8 pfet_01v8' is not a list}
} -result failed

cleanupTests
