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
    set result [cli lut build -dev nfet_01v8 -L 0.01 -corners tt -dir $folder]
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

cleanupTests
