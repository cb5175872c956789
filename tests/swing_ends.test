package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches swing_ends.tcl]

set cases [file join $root tests cases swing_ends]
set scratch [file join $root build tests swing_ends]
file delete -force $scratch
file mkdir $scratch

proc run {args} {
    global root
    set code [catch {exec tclsh [file join $root benches swing_ends.tcl] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# Input difference of a stand-in amplifier whose gain is inside between the edges and
# outside beyond them.
proc input_difference {vd upper lower inside outside} {
    if {$vd > $upper} {
        return [expr {$upper / $inside + ($vd - $upper) / $outside}]
    }
    if {$vd < $lower} {
        return [expr {$lower / $inside + ($vd - $lower) / $outside}]
    }
    return [expr {$vd / $inside}]
}

# Rows as the swing bench writes them: vd ramps from top to bottom between 1 and 9 us
# in steps of 20 ns, with the common mode at 0.9 V.
proc ramp_rows {upper lower inside outside {top 1.0} {bottom -1.5}} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {1e-6 + $step * 20e-9}]
        set vd [expr {$top + ($bottom - $top) * $step / 400.0}]
        set vid [input_difference $vd $upper $lower $inside $outside]
        lappend rows [list $time [expr {0.9 + $vd / 2}] [expr {0.9 - $vd / 2}] \
            [expr {0.9 + $vid / 2}] [expr {0.9 - $vid / 2}]]
    }
    return $rows
}

# A copy of the stand-in signoff folder with one of its files changed by a string map.
proc copy_sim {name file map} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy [file join $cases sim] $copy
    set path [file join $copy spec swing ss $file]
    swing_ends::write_text $path [string map $map [swing_ends::read_text $path]]
    return $copy
}

proc near {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return "$value is not $target"
        }
    }
    return ok
}

# DECK
test probe-1 {the waveforms are written just before .endc} -body {
    lrange [split [swing_ends::probe "* deck\n.control\ntran 20n 9u\n.endc\n.end\n"] \n] 4 5
} -result {{wrdata swing_ends.txt v(outp) v(outn) v(inp) v(inn)} .endc}

test probe-gear {the rerun integrates by Gear's method} -body {
    lrange [split [swing_ends::probe "* deck\n.control\ntran 20n 9u\n.endc\n.end\n"] \n] 0 2
} -result {{* deck} {.option method=gear} .control}

foreach {name deck message} {
    no-endc      "* deck\n.control\ntran 20n 9u\n.end\n"                 {the deck needs exactly one .endc line}
    two-endc     "* deck\n.control\n.endc\n.control\n.endc\n.end\n"    {the deck needs exactly one .endc line}
    no-control   "* deck\ntran 20n 9u\n.endc\n.end\n"                    {the deck needs exactly one .control line}
} {
    test probe-$name "a deck with $name is refused" -body {
        swing_ends::probe [subst $deck]
    } -returnCodes error -result $message
}

# MEASURES
test measure-1 {value and time are read from the meas line} -body {
    swing_ends::measure "vd_max              =  1.096936e+00 at=  1.270000e-06\n" vd_max
} -result {1.096936e+00 1.270000e-06}

foreach {name log} {
    missing  "vd_min = -1.5 at= 9e-06\n"
    garbled  "vd_max = 1.09x at= 1.27e-06\n"
    no-time  "vd_max = 1.09\n"
    twice    "vd_max = 1.09 at= 1.27e-06\nvd_max = 1.10 at= 1.29e-06\n"
} {
    test measure-$name "a log with vd_max $name is refused" -body {
        swing_ends::measure [subst $log] vd_max
    } -returnCodes error -result {ngspice printed no single vd_max with its time}
}

# WAVEFORM
test waveform-1 {rows keep time, outp, outn, inp and inn} -body {
    swing_ends::waveform " 0 0.9 0 0.8 0 0.91 0 0.92\n 1e-9 0.95 1e-9 0.85 1e-9 0.93 1e-9 0.94\n"
} -result {{0 0.9 0.8 0.91 0.92} {1e-9 0.95 0.85 0.93 0.94}}

foreach {name text message} {
    short     " 0 0.9 0 0.8 0 0.91 0\n 1e-9 0.9 1e-9 0.8 1e-9 0.9 1e-9 0.9\n"    {waveform line 1 has 7 fields, not 8}
    garbled   " 0 0.9 0 0.8 0 0.91 0 0.92\n 1e-9 0.9 1e-9 nan? 1e-9 0.9 1e-9 0.9\n" {waveform line 2 holds 'nan?'}
    backwards " 1e-9 0.9 0 0.8 0 0.91 0 0.92\n 0 0.9 0 0.8 0 0.9 0 0.9\n"       {waveform line 2 goes back in time}
    one-point " 0 0.9 0 0.8 0 0.91 0 0.92\n"                                    {the waveform has fewer than two points}
} {
    test waveform-$name "a $name waveform is refused" -body {
        swing_ends::waveform $text
    } -returnCodes error -result $message
}

test outputs-at-1 {outputs are interpolated between two points} -body {
    lmap value [swing_ends::outputs_at {{0 1.0 0.2 0 0} {2e-9 1.2 0.4 0 0}} 1.5e-9] {format %.4f $value}
} -result {1.1500 0.3500}

test outputs-at-outside {a time past the waveform is refused} -body {
    swing_ends::outputs_at {{0 1.0 0.2 0 0} {2e-9 1.2 0.4 0 0}} 3e-9
} -returnCodes error -result {time 3e-9 lies outside the waveform}

# LINEAR RANGE
# The edge is read at the middle of a 20 mV chord, so it lies up to 10 mV inside the true edge.
test range-symmetric {edges at +0.4 and -0.4 V of vd} -body {
    lassign [swing_ends::linear_range [ramp_rows 0.4 -0.4 5000 100] 1e-6 9e-6] gain upper lower
    list [format %.1f $gain] [near $upper {0.39 1.095 0.705} 0.006] [near $lower {-0.39 0.705 1.095} 0.006]
} -result {74.0 ok ok}

test range-upper-first {the nearer upper edge and the farther lower edge are both found} -body {
    lassign [swing_ends::linear_range [ramp_rows 0.3 -0.5 5000 100] 1e-6 9e-6] gain upper lower
    list [near $upper {0.29 1.045 0.755} 0.006] [near $lower {-0.49 0.655 1.145} 0.006]
} -result {ok ok}

test range-lower-first {the farther upper edge and the nearer lower edge are both found} -body {
    lassign [swing_ends::linear_range [ramp_rows 0.5 -0.3 5000 100] 1e-6 9e-6] gain upper lower
    list [near $upper {0.49 1.145 0.655} 0.006] [near $lower {-0.29 0.755 1.045} 0.006]
} -result {ok ok}

test range-floor-inside {a gain just above 60 dB between the edges still gives both edges within a chord} -body {
    lassign [swing_ends::linear_range [ramp_rows 0.4 -0.4 1010 100] 1e-6 9e-6] gain upper lower
    list [format %.2f $gain] [near [lindex $upper 0] 0.4 0.02] [near [lindex $lower 0] -0.4 0.02]
} -result {60.09 ok ok}

test range-floor-outside {a gain just below 60 dB about vd = 0 is refused} -body {
    swing_ends::linear_range [ramp_rows 0.4 -0.4 990 100] 1e-6 9e-6
} -returnCodes error -result {the gain about vd = 0 is 990, below 1000}

test range-no-upper-edge {a gain that stays high up to the start of the ramp is refused} -body {
    swing_ends::linear_range [ramp_rows 2.0 -0.4 5000 100] 1e-6 9e-6
} -returnCodes error -result {the gain stays above 1000 up to the start of the ramp}

test range-no-lower-edge {a gain that stays high to the end of the ramp is refused} -body {
    swing_ends::linear_range [ramp_rows 0.4 -2.0 5000 100] 1e-6 9e-6
} -returnCodes error -result {the gain stays above 1000 up to the end of the ramp}

# Inputs that do not move about vd = 0, and a gain that drops to 500 within 10 mV of vd = 0.
proc reshaped_rows {shape} {
    lmap row [ramp_rows 0.4 -0.4 5000 100] {
        lassign $row time outp outn
        set vd [expr {$outp - $outn}]
        set vid [input_difference $vd 0.4 -0.4 5000 100]
        if {$shape eq "flat" && abs($vd) < 0.4} {
            set vid 0.0
        } elseif {$shape eq "kink"} {
            set vid [expr {$vid + 0.9 * ($vd < -0.01 ? -0.01 : ($vd > 0.01 ? 0.01 : $vd)) / 500}]
        }
        list $time $outp $outn [expr {0.9 + $vid / 2}] [expr {0.9 - $vid / 2}]
    }
}

test range-flat {inputs that do not move about vd = 0 are refused} -body {
    swing_ends::linear_range [reshaped_rows flat] 1e-6 9e-6
} -returnCodes error -result {the gain about vd = 0 cannot be read from the ramp}

test range-kink {a gain below 60 dB right at vd = 0 is refused though the wider chord passes} -body {
    swing_ends::linear_range [reshaped_rows kink] 1e-6 9e-6
} -returnCodes error -result {the chord across vd = 0 reads a gain below 1000}

test range-no-zero {a ramp that never crosses vd = 0 is refused} -body {
    swing_ends::linear_range [ramp_rows 0.4 -0.4 5000 100 1.5 0.2] 1e-6 9e-6
} -returnCodes error -result {vd does not cross zero on the ramp}

test range-order {vd_max after vd_min is refused} -body {
    swing_ends::linear_range [ramp_rows 0.4 -0.4 5000 100] 9e-6 1e-6
} -returnCodes error -result {vd_max does not come before vd_min, so the outputs do not ramp from one end to the other}

# WHOLE RUN
test run-1 {a stand-in with edges at +-0.4 V reads the ends and the range} -body {
    lassign [run [file join $cases sim] ss [file join $scratch stand_in]] status output
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=(-?[0-9.]+)} $output] {
        dict set figures $name $value
    }
    list $status [dict get $figures vd_min] [dict get $figures outp_at_min] [dict get $figures outn_at_min] \
        [dict get $figures gain_mid_db] [near [list [dict get $figures vd_upper] [dict get $figures vd_lower]] {0.39 -0.39} 0.006] \
        [file exists [file join $scratch stand_in swing_ends.txt]]
} -result {0 -1.5000 0.1500 1.6500 74.0 ok 1}

test run-2 {a run without vd_min exits 2 and keeps the last run folder} -body {
    set run [file join $scratch kept]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run [file join $cases sim_broken] ss $run] status output
    list $status $output [file exists [file join $run marker]]
} -result {2 {swing_ends: ngspice printed no single vd_min with its time} 1}

# JUDGED OPERATING POINT
test run-triode {a rerun whose stage is in triode exits 2 and keeps the last run folder} -body {
    set sim [copy_sim triode run.sp {"VG gate 0 0.5" "VG gate 0 1.3"}]
    set run [file join $scratch kept_triode]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run $sim ss $run] status output
    list $status [string match "swing_ends: the operating point of the rerun in *kept_triode.new does not hold:\
        xdut.xm1 (drain gate vss vss) is out of saturation: *" $output] [file exists [file join $run marker]]
} -result {2 1 1}

test run-no-record {a signoff folder without dcop.txt exits 2} -body {
    set sim [copy_sim no_record run.sp {}]
    file delete [file join $sim spec swing ss dcop.txt]
    lassign [run $sim ss [file join $scratch absent]] status output
    list $status [string match "swing_ends: cannot read */no_record/spec/swing/ss/dcop.txt" $output]
} -result {2 1}

test run-3 {a missing signoff folder exits 2} -body {
    lindex [run [file join $cases no_such_sim] ss [file join $scratch absent]] 0
} -result 2

test run-4 {a missing corner exits 2} -body {
    lindex [run [file join $cases sim] ss_cold [file join $scratch absent]] 0
} -result 2

test run-5 {a wrong number of arguments exits 2} -body {
    lindex [run [file join $cases sim] ss] 0
} -result 2

cleanupTests
