package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases startup]
set scratch [file join $root build tests startup]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs benches/startup.sp on the stand-in cell with its offsets in volts and its CM slope in
# volts per second, and with extra lines after the parameters. Returns the log.
proc startup {cm_offset dm_offset cm_slope {extra ""} {params ".param vdd=1.8 cload=2e-12"}} {
    global root cases scratch
    file delete -force $scratch
    file mkdir $scratch
    set bench [lrange [split [slurp [file join $root benches startup.sp]] \n] 1 end]
    set deck [spill [file join $scratch run.sp] [join [list "* start-up on the stand-in" $params \
        ".param cm_offset=$cm_offset dm_offset=$dm_offset cm_slope=$cm_slope" \
        ".include [file join $cases stub.spice]" $extra {*}$bench] \n]]
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

# The values printed under each figure, in order, rounded to 10 uV or 10 nA.
proc figures {log} {
    set result {}
    foreach name {startup_cm_mv startup_dm_mv idd_peak_ua} {
        set values {}
        foreach {line value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $log] {
            lappend values [format %.2f [expr {round($value * 100) / 100.0}]]
        }
        lappend result $name $values
    }
    return $result
}

proc errors {log} {
    regexp -all -inline -line -nocase {^error.*$} $log
}

# Each value against its expected one, as the difference where it is more than tolerance.
proc near {values expected tolerance} {
    lmap value $values want $expected {
        expr {abs($value - $want) <= $tolerance ? "ok" : $value - $want}
    }
}

# FIGURES
# With VDD, VCM and IBIAS at full value the stand-in's outputs sit 10 mV above VCM, 3 mV apart.
# Its supply current is VDD/18k, 10 pF times the ramp's slope and IBIAS: 123 uA at the end of
# the fast ramp, 105.18 uA at the end of the slow one, and 118 uA in the late case, before IBIAS.
test figures-hand {each case prints its least and greatest errors and its peak current} -body {
    set log [startup 10m 3m 0]
    list [errors $log] [figures $log]
} -result {{} {startup_cm_mv {10.00 10.00 10.00 10.00 10.00 10.00} startup_dm_mv {0.00 0.00 0.00 0.00 0.00 0.00} idd_peak_ua {123.00 105.18 118.00}}}

# A CM error rising at 1 mV/us is 1 mV apart at the two ends of each last microsecond (21 to
# 22, 120 to 121 and 31 to 32 us). The least is read at the first time point of the window,
# which can lie up to half of it later in the slow case, and the greatest at its end.
test window-rising {a rising error is least at the start of the last microsecond and greatest at its end} -body {
    near [dict get [figures [startup 10m 0 1000]] startup_cm_mv] {31 32 130 131 41 42} 0.5
} -result {ok ok ok ok ok ok}

test window-falling {a falling error is least at the end of the last microsecond and greatest at its start} -body {
    near [dict get [figures [startup 10m 0 -1000]] startup_cm_mv] {-12 -11 -111 -110 -22 -21} 0.5
} -result {ok ok ok ok ok ok}

# START FROM ZERO
# Under uic a nodeset is the initial voltage, and the start is the sum of |v| at outp, outn and ibias.
test start-past {a start 1.1 mV from zero voids every case} -body {
    llength [lsearch -all [errors [startup 10m 3m 0 ".nodeset v(outp)=1.1m"]] "*did not begin from zero"]
} -result 3

test start-within {a start 0.9 mV from zero passes} -body {
    errors [startup 10m 3m 0 ".nodeset v(outp)=0.9m"]
} -result {}

# BAD INPUT
test no-supply {a run without the supply parameter prints no figure} -body {
    set log [startup 10m 3m 0 "" ".param cload=2e-12"]
    list [expr {[llength [errors $log]] > 0}] [figures $log]
} -result {1 {startup_cm_mv {} startup_dm_mv {} idd_peak_ua {}}}

cleanupTests
