source [file join [file dirname [file normalize [info script]]] rerun.tcl]

# INPUT COMMON-MODE RANGE
# The op bench's feedback sources VFBP and VFBN carry a DC shift, so the inputs sit that far
# above the outputs while the CMFB holds the outputs at VCM. The shift is stepped out from zero
# in coarse steps until a point fails, then again in fine steps from the last point that held.
# Each point starts Newton from every node of the point before it.
namespace eval icmr {
    namespace import ::rerun::*
    variable fine 0.005
    variable coarse 10
    variable roles {input_pair tail pmos_cascode nmos_cascode}
}

proc icmr::shifted {deck shift} {
    foreach {source plus minus} {VFBP inn outp VFBN inp outn} {
        set pattern "^($source\\s+$plus\\s+$minus\\s+)(\\S+)\\s*\$"
        set lines [regexp -all -inline -nocase -line $pattern $deck]
        if {[llength $lines] != 3} {
            fail "the deck needs exactly one line '$source $plus $minus VALUE'"
        }
        set value [dcop::spice_number [lindex $lines 2]]
        if {$value eq "" || $value != 0} {
            fail "$source carries '[lindex $lines 2]' in the deck, not the 0 V of the op bench"
        }
        regsub -nocase -line $pattern $deck "\\1[format %.6g $shift]" deck
    }
    return $deck
}

# The deck with its nodesets replaced by every node of an operating point.
proc icmr::held {deck point} {
    set lines {}
    set controls 0
    foreach line [split $deck \n] {
        set word [dcop::first_word $line]
        if {$word eq ".nodeset"} {
            continue
        }
        if {$word eq ".control"} {
            incr controls
            lappend lines [dcop::nodesets $point]
        }
        lappend lines $line
    }
    if {$controls != 1} {
        fail "the deck needs exactly one .control line"
    }
    return [join $lines \n]
}

# DEVICES
# Roles follow the nets of the channel terminals, so that the extracted cell's renumbered
# devices are found as the schematic's are. Shorted dummies have none.
proc icmr::between {device these those} {
    lassign [dict get $device nets] drain - source
    return [expr {([dcop::named $drain $these] && [dcop::named $source $those])
        || ([dcop::named $source $these] && [dcop::named $drain $those])}]
}

proc icmr::role {device} {
    if {![dcop::active $device]} {
        return ""
    }
    set type [dict get $device type]
    if {$type eq "n" && [between $device {tail} {fp fn}]} {
        return input_pair
    }
    if {$type eq "n" && [between $device {tail} {vss}]} {
        return tail
    }
    if {$type eq "p" && [between $device {fp fn} {outp outn}]} {
        return pmos_cascode
    }
    if {$type eq "n" && [between $device {outp outn} {xp xn}]} {
        return nmos_cascode
    }
    return ""
}

proc icmr::cast {devices} {
    variable roles
    set cast {}
    foreach device $devices {
        lappend cast [role $device]
    }
    foreach role $roles {
        if {$role ni $cast} {
            fail "the cells hold no device of the [string map {_ " "} $role]"
        }
    }
    return $cast
}

# Saturation margins |VDS| - |VDSAT| of the devices that have a role, in their order.
proc icmr::margins {log devices cast} {
    set reports [dcop::reports $log dev]
    if {[catch {dcop::state $reports op $devices 4} states]} {
        fail $states
    }
    set result {}
    foreach values $states role $cast {
        if {$role ne ""} {
            lassign $values vds vdsat
            lappend result [expr {abs($vds) - abs($vdsat)}]
        }
    }
    return $result
}

# The device that leaves saturation first between two points, as {INDEX FRACTION}: the index
# among the devices with a role, and where its margin crosses zero between the points.
proc icmr::first_out {before after} {
    set first ""
    set index 0
    foreach was $before now $after {
        if {$now < 0} {
            set fraction [expr {$was / ($was - $now)}]
            if {$first eq "" || $fraction < [lindex $first 1]} {
                set first [list $index $fraction]
            }
        }
        incr index
    }
    if {$first eq ""} {
        fail "no device leaves saturation between the two points"
    }
    return $first
}

# POINTS
proc icmr::node {point name} {
    if {[catch {dcop::resolve $point $name} node]} {
        fail $node
    }
    return [dict get $point $node]
}

proc icmr::stem {step} {
    variable fine
    return [format "shift_%+05d" [expr {round($step * $fine * 1e3)}]]
}

# Runs and judges the point at a number of fine steps, held at the point before it. Returns a
# dict with the step, the shift, the state and, for a point that ran, the operating point, VCM,
# the input and output common modes and the margins. The state is in or out of saturation for
# a point that holds apart from the exempt devices, off for one that breaks another near or
# saturation rule of the judge (with its reason), and void for a run that is no point at all.
proc icmr::evaluate {context step before} {
    variable fine
    dict with context {}
    set stem [stem $step]
    set text [shifted $deck [expr {$step * $fine}]]
    if {[llength $before]} {
        set text [held $text [dict get $before point]]
    }
    lassign [attempt $folder $stem $text $cells $judgement $exempt] kind reason log
    set raw [file join $folder dcop_op.raw]
    if {[file exists $raw]} {
        file rename -force $raw [file join $folder $stem.raw]
    }
    set result [dict create step $step shift [expr {$step * $fine}] reason $reason]
    if {$kind ni {"" off}} {
        return [dict merge $result [dict create state void]]
    }
    set point [dcop::point [file join $folder $stem.raw]]
    set margins [margins $log $devices $cast]
    if {$kind eq "off"} {
        set state off
    } else {
        set state [expr {[::tcl::mathfunc::min {*}$margins] < 0 ? "out" : "in"}]
    }
    dict set result state $state
    dict set result point $point
    dict set result vcm [node $point vcm]
    dict set result input [expr {([node $point inp] + [node $point inn]) / 2}]
    dict set result output [expr {([node $point outp] + [node $point outn]) / 2}]
    dict set result margins $margins
    return $result
}

proc icmr::row {result} {
    set line [format "%+7.1f %s" [expr {1e3 * [dict get $result shift]}] [dict get $result state]]
    if {[dict get $result state] eq "void"} {
        return "$line [dict get $result reason]"
    }
    set line [format "%s %.4f %.2f %.1f" $line [dict get $result input] \
        [expr {1e3 * ([dict get $result output] - [dict get $result vcm])}] \
        [expr {1e3 * [::tcl::mathfunc::min {*}[dict get $result margins]]}]]
    if {[dict get $result state] eq "off"} {
        append line " [dict get $result reason]"
    }
    return $line
}

# Steps one way from the origin (direction -1 down, +1 up) to the end of the range. Returns
# {END INSIDE OUTSIDE}: how the range ends, the last point that held and the first that did
# not. The range ends where a device of the pair, tail or cascodes leaves saturation
# (saturation), where the op breaks another rule of the judge first (judge), or a step before
# the inputs would pass a rail (rail, with no outside point).
proc icmr::side {context direction origin rowsVar} {
    variable coarse
    variable fine
    upvar 1 $rowsVar rows
    set vdd [dict get $context judgement vdd]
    set inside $origin
    set size $coarse
    while {1} {
        set step [expr {[dict get $inside step] + $direction * $size}]
        set estimate [expr {[dict get $inside input] + $direction * $size * $fine}]
        if {$estimate < 0 || $estimate > $vdd} {
            if {$size == 1} {
                return [list rail $inside {}]
            }
            set size 1
            continue
        }
        set result [evaluate $context $step $inside]
        dict set rows $step [row $result]
        set state [dict get $result state]
        if {$state eq "in"} {
            set inside $result
        } elseif {$size > 1} {
            set size 1
        } elseif {$state eq "out"} {
            return [list saturation $inside $result]
        } elseif {$state eq "off"} {
            return [list judge $inside $result]
        } else {
            fail [format "the rerun at a shift of %+.0f mV is no operating point: %s" \
                [expr {1e3 * [dict get $result shift]}] [dict get $result reason]]
        }
    }
}

# The input common mode at the end of the range, and the device of the pair, tail or cascodes
# that leaves saturation first there, or at a judge or rail end the one nearest to it, with its
# margin at the last point that held. A saturation end is read where that device's margin
# crosses zero between the two points, and the other ends at the last point that held.
proc icmr::finish {end inside outside devices cast} {
    set margins [dict get $inside margins]
    if {$end eq "saturation"} {
        lassign [first_out $margins [dict get $outside margins]] index fraction
        set input [expr {[dict get $inside input] + $fraction * ([dict get $outside input] - [dict get $inside input])}]
    } else {
        set index [lsearch -exact $margins [::tcl::mathfunc::min {*}$margins]]
        set input [dict get $inside input]
    }
    set chosen [lindex [lsearch -all -not -exact $cast ""] $index]
    return [list $input [lindex $cast $chosen] [dict get [lindex $devices $chosen] name] [lindex $margins $index]]
}

proc icmr::main {arguments} {
    variable fine
    if {[llength $arguments] != 3} {
        fail "usage: tclsh benches/icmr.tcl SIGNOFF_FOLDER CORNER RUN_FOLDER"
    }
    lassign $arguments sim corner run
    lassign [inputs $sim op $corner] deck cells init judgement
    shifted $deck 0
    set fresh $run.new
    file delete -force $fresh
    folder $fresh $deck $cells $init

    lassign [dcop::netlist $cells] cell_list
    lassign [dcop::netlist [join [lrange [split $deck \n] 1 end] \n]] - top
    set devices [dcop::devices $cell_list $top]
    set cast [cast $devices]
    set exempt {}
    foreach device $devices role $cast {
        if {$role ne ""} {
            lappend exempt [dict get $device name]
        }
    }
    set context [dict create folder $fresh deck $deck cells $cells judgement $judgement \
        devices $devices cast $cast exempt $exempt]

    set origin [evaluate $context 0 {}]
    set rows [dict create 0 [row $origin]]
    switch -- [dict get $origin state] {
        out {
            fail [format "at the op bench's own point a device of the pair, tail or cascodes is out of saturation by %.1f mV" \
                [expr {-1e3 * [::tcl::mathfunc::min {*}[dict get $origin margins]]}]]
        }
        off - void {
            fail "the rerun of the op bench's own point does not hold: [dict get $origin reason]"
        }
    }
    set fields [format "vcm=%.4f" [dict get $origin vcm]]
    set notes {}
    foreach side {low high} direction {-1 1} {
        lassign [side $context $direction $origin rows] end inside outside
        lassign [finish $end $inside $outside $devices $cast] input role name margin
        set room [expr {1e3 * $direction * ($input - [dict get $origin vcm])}]
        set vocm [expr {1e3 * ([dict get $inside output] - [dict get $inside vcm])}]
        append fields [format ", icmr_%s_v=%.4f, %s_room_mv=%.1f, %s_end=%s, %s_first=%s, %s_device=%s, %s_margin_mv=%.1f, %s_vocm_mv=%.2f" \
            $side $input $side $room $side $end $side $role $side $name $side [expr {1e3 * $margin}] $side $vocm]
        if {$end eq "judge"} {
            lappend notes [format "%s end at a shift of %+.0f mV: %s" $side [expr {1e3 * [dict get $outside shift]}] \
                [dict get $outside reason]]
        }
    }
    set table [list "# shift_mv state input_cm_v output_cm_minus_vcm_mv least_margin_mv"]
    foreach step [lsort -integer [dict keys $rows]] {
        lappend table [dict get $rows $step]
    }
    write_text [file join $fresh points.txt] "[join $table \n]\n"
    file delete -force $run
    file rename $fresh $run

    puts "icmr $corner: $fields, step_mv=[format %.0f [expr {1e3 * $fine}]], runs=[dict size $rows]"
    foreach note $notes {
        puts "icmr $corner: $note"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rerun::command icmr icmr::main $argv
}
