source [file join [file dirname [file normalize [info script]]] rerun.tcl]

# LINEAR RANGE
# The ramp's gain is read over chords of 20 mV of vd, because the input difference moves by
# only a few microvolts per step where the gain is high. The range ends where a chord's gain
# falls below the 60 dB of the dc_gain row.
namespace eval swing_ends {
    namespace import ::rerun::*
    variable floor 1000.0
    variable chord 0.02
    variable middle_chord 0.2
}

# The rerun integrates by Gear's method. Under the deck's trapezoidal rule the inputs ring by
# about 0.1 mV from one point to the next at ff, which a 20 mV chord reads as a gain near 900
# where the ramp holds more than 4000.
proc swing_ends::probe {deck} {
    set line "wrdata swing_ends.txt v(outp) v(outn) v(inp) v(inn)"
    if {[regsub -all -line {^\.endc\s*$} $deck "$line\n&" deck] != 1} {
        fail "the deck needs exactly one .endc line"
    }
    if {[regsub -all -line {^\.control\s*$} $deck ".option method=gear\n&" deck] != 1} {
        fail "the deck needs exactly one .control line"
    }
    return $deck
}

# Returns the value and the time of a meas line such as "vd_max = 1.09e+00 at= 1.27e-06".
proc swing_ends::measure {log name} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^$name\\s*=\\s*($number)\\s+at=\\s*($number)\\s*\$" $log]
    if {[llength $found] != 3} {
        fail "ngspice printed no single $name with its time"
    }
    return [lrange $found 1 2]
}

# wrdata writes time and value for each vector, so every row holds four pairs.
proc swing_ends::waveform {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            fail "waveform line $number has [llength $fields] fields, not 8"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "waveform line $number holds '$field'"
            }
        }
        lassign $fields time outp - outn - inp - inn
        if {[llength $rows] && $time <= [lindex $rows end 0]} {
            fail "waveform line $number goes back in time"
        }
        lappend rows [list $time $outp $outn $inp $inn]
    }
    if {[llength $rows] < 2} {
        fail "the waveform has fewer than two points"
    }
    return $rows
}

proc swing_ends::between {a b fraction} {
    return [expr {$a + $fraction * ($b - $a)}]
}

# Outputs at a time, between the two points around it.
proc swing_ends::outputs_at {rows time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        fail "time $time lies outside the waveform"
    }
    set index 1
    while {$index < [llength $rows] - 1 && [lindex $rows $index 0] < $time} {
        incr index
    }
    lassign [lindex $rows [expr {$index - 1}]] t0 outp0 outn0
    lassign [lindex $rows $index] t1 outp1 outn1
    set fraction [expr {($time - $t0) / ($t1 - $t0)}]
    return [list [between $outp0 $outp1 $fraction] [between $outn0 $outn1 $fraction]]
}

# Chords from each point of the ramp to the first later point that lies a chord lower in vd.
# Each holds the mid vd, the inverse gain (input difference over vd) and the mid outputs.
proc swing_ends::chords {ramp span} {
    set result {}
    set count [llength $ramp]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $ramp $first] - outp0 outn0 inp0 inn0
        set vd0 [expr {$outp0 - $outn0}]
        for {set last [expr {$first + 1}]} {$last < $count} {incr last} {
            lassign [lindex $ramp $last] - outp1 outn1 inp1 inn1
            set vd1 [expr {$outp1 - $outn1}]
            if {$vd0 - $vd1 >= $span} {
                break
            }
        }
        if {$last == $count} {
            break
        }
        set inverse [expr {(($inp0 - $inn0) - ($inp1 - $inn1)) / ($vd0 - $vd1)}]
        lappend result [list [expr {($vd0 + $vd1) / 2}] $inverse \
            [expr {($outp0 + $outp1) / 2}] [expr {($outn0 + $outn1) / 2}] $vd0 $vd1]
    }
    return $result
}

# Walks from the chord at vd = 0 by step (-1 towards the start of the ramp, +1 towards its
# end) to the first chord below the floor, and returns vd and the outputs where the inverse
# gain crosses the floor between that chord and the one before it.
proc swing_ends::edge {chords start step side} {
    variable floor
    set limit [expr {1.0 / $floor}]
    set index $start
    while {1} {
        set next [expr {$index + $step}]
        if {$next < 0 || $next >= [llength $chords]} {
            fail "the gain stays above [format %.0f $floor] up to the $side of the ramp"
        }
        if {[lindex $chords $next 1] > $limit} {
            break
        }
        set index $next
    }
    lassign [lindex $chords $index] vd0 inverse0 outp0 outn0
    lassign [lindex $chords $next] vd1 inverse1 outp1 outn1
    set inverse0 [expr {max($inverse0, 0.0)}]
    set fraction [expr {($limit - $inverse0) / ($inverse1 - $inverse0)}]
    return [list [between $vd0 $vd1 $fraction] [between $outp0 $outp1 $fraction] [between $outn0 $outn1 $fraction]]
}

# Reads the ramp from vd_max to vd_min: the gain about vd = 0 and both ends of the range
# where the gain stays above the floor.
proc swing_ends::linear_range {rows time_max time_min} {
    variable floor
    variable chord
    variable middle_chord
    if {$time_max >= $time_min} {
        fail "vd_max does not come before vd_min, so the outputs do not ramp from one end to the other"
    }
    set ramp {}
    foreach row $rows {
        if {[lindex $row 0] >= $time_max && [lindex $row 0] <= $time_min} {
            lappend ramp $row
        }
    }
    set chords [chords $ramp $chord]

    set start -1
    foreach item $chords {
        incr start
        lassign $item - - - - vd0 vd1
        if {$vd0 >= 0 && $vd1 < 0} {
            break
        }
    }
    if {$start < 0 || !([lindex $chords $start 4] >= 0 && [lindex $chords $start 5] < 0)} {
        fail "vd does not cross zero on the ramp"
    }

    set inverse ""
    foreach item [chords $ramp $middle_chord] {
        if {abs([lindex $item 0]) <= $middle_chord / 2} {
            set inverse [lindex $item 1]
            break
        }
    }
    if {$inverse eq "" || $inverse <= 0} {
        fail "the gain about vd = 0 cannot be read from the ramp"
    }
    set gain [expr {1.0 / $inverse}]
    if {$gain < $floor} {
        fail [format "the gain about vd = 0 is %.0f, below %.0f" $gain $floor]
    }
    if {[lindex $chords $start 1] > 1.0 / $floor} {
        fail "the chord across vd = 0 reads a gain below [format %.0f $floor]"
    }
    return [list [expr {20 * log10($gain)}] [edge $chords $start -1 start] [edge $chords $start 1 end]]
}

proc swing_ends::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh benches/swing_ends.tcl SIGNOFF_FOLDER CORNER RUN_FOLDER"
    }
    lassign $arguments sim corner run
    lassign [inputs $sim swing $corner] deck cells init judgement
    set fresh $run.new
    file delete -force $fresh
    set log [simulate $fresh [probe $deck] $cells $init $judgement]
    lassign [measure $log vd_max] vd_max time_max
    lassign [measure $log vd_min] vd_min time_min
    set rows [waveform [read_text [file join $fresh swing_ends.txt]]]
    lassign [outputs_at $rows $time_max] outp_max outn_max
    lassign [outputs_at $rows $time_min] outp_min outn_min
    lassign [linear_range $rows $time_max $time_min] gain_db upper lower
    lassign $upper vd_upper outp_upper outn_upper
    lassign $lower vd_lower outp_lower outn_lower
    file delete -force $run
    file rename $fresh $run

    puts [format "swing_ends %s: vd_max=%.4f, t_max_us=%.3f, outp_at_max=%.4f, outn_at_max=%.4f, vd_min=%.4f, t_min_us=%.3f, outp_at_min=%.4f, outn_at_min=%.4f" \
        $corner $vd_max [expr {$time_max * 1e6}] $outp_max $outn_max $vd_min [expr {$time_min * 1e6}] $outp_min $outn_min]
    puts [format "swing_ends %s: gain_mid_db=%.1f, vd_upper=%.4f, outp_upper=%.4f, outn_upper=%.4f, vd_lower=%.4f, outp_lower=%.4f, outn_lower=%.4f" \
        $corner $gain_db $vd_upper $outp_upper $outn_upper $vd_lower $outp_lower $outn_lower]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rerun::command swing_ends swing_ends::main $argv
}
