package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root models va_check.tcl]

set cases [file join $root tests cases va]
set scratch [file join $root build tests va]
file delete -force $scratch
file mkdir $scratch

proc generate {args} {
    global root
    set code [catch {exec tclsh [file join $root models fdota_va.tcl] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

proc check {args} {
    global root
    set code [catch {exec tclsh [file join $root models va_check.tcl] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc close_to {value expected {fraction 1e-6}} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# GENERATOR ON THE GOOD SET
test generate-good {the good set writes a model that names the run on its first line} -body {
    set out [file join $scratch good.va]
    lassign [generate [file join $cases good] $out] status output
    list $status $output [string match "// Written by models/fdota_va.tcl from the tt figures of the sign-off run in [file join $cases good] (values.csv sha256 *" \
        [lindex [split [slurp $out] \n] 0]] [file exists $out.new]
} -result {0 {} 1 0}

test generate-values {tt rows, not ss rows, set the gain, supply and output CM} -body {
    set figures [fdota_va::read_run [file join $cases good]]
    set parameters [fdota_va::parameters $figures]
    list [close_to [dict get $parameters a0] [expr {pow(10, 76.20404 / 20)}]] \
        [close_to [dict get $parameters iq] 178.098e-6] \
        [close_to [dict get $parameters vocm_open] [expr {0.9 + 0.801254e-3 * (1 + pow(10, 18.96619 / 20))}]] \
        [dict get $parameters vd_max] [dict get $parameters vd_min] [dict get $parameters cm_ugf]
} -result {1 1 1 1.259556 -1.770505 5841970.0}

test generate-poles {the two poles meet both crossings and the loop margin} -body {
    set figures [fdota_va::read_run [file join $cases good]]
    set parameters [fdota_va::parameters $figures]
    set pi [expr {acos(-1)}]
    set a0 [dict get $parameters a0]
    set p2 [expr {2 * $pi * [dict get $parameters fp2]}]
    set cload [dict get $figures cload]
    set ro [expr {$a0 / [dict get $parameters gm]}]
    set p1 [expr {1 / ($ro * $cload)}]
    set p1_loop [expr {1 / ($ro * ($cload + [dict get $parameters cin] / 2))}]
    set w_ac [expr {2 * $pi * 32.3085e6}]
    set w_loop [expr {2 * $pi * 30.5299e6}]
    set ac [expr {$a0 / sqrt((1 + pow($w_ac / $p1, 2)) * (1 + pow($w_ac / $p2, 2)))}]
    set loop [expr {$a0 / sqrt((1 + pow($w_loop / $p1_loop, 2)) * (1 + pow($w_loop / $p2, 2)))}]
    set margin [expr {180 - 180 / $pi * (atan($w_loop / $p1_loop) + atan($w_loop / $p2))}]
    list [close_to $ac 1] [close_to $loop 1] [close_to $margin 79.4686] [expr {[dict get $parameters cin] > 0}]
} -result {1 1 1 1}

# GENERATOR ON BAD SETS
# The target holds an older model, which a refused set must leave as it was.
foreach {name message} {
    no_tt_row  {fdota_va: * has no tt row of dm_phase_margin}
    garbled    {fdota_va: ugf at tt in * is '32.3O85', not a number}
    no_log     {fdota_va: cannot read */no_log/swing/tt/run.log}
} {
    test generate-$name "the $name set is one line, exit 2, and leaves the old model" -body {
        set out [file join $scratch $name.va]
        set handle [open $out w]
        puts -nonewline $handle "older model\n"
        close $handle
        lassign [generate [file join $cases $name] $out] status output
        list $status [string match $message $output] [llength [split $output \n]] \
            [slurp $out] [file exists $out.new]
    } -result [list 2 1 1 "older model\n" 0]
}

test generate-missing-dir {a missing run folder is refused} -body {
    generate [file join $cases no_such_run] [file join $scratch none.va]
} -match glob -result {2 {fdota_va: cannot read */no_such_run/values.csv}}

test generate-usage {a wrong argument count exits 2} -body {
    lindex [generate [file join $cases good]] 0
} -result 2

# MODEL IN NGSPICE
# The good set's model, compiled once
proc good_model {} {
    global cases scratch
    set osdi [file join $scratch model.osdi]
    if {![file exists $osdi]} {
        set out [file join $scratch model.va]
        generate [file join $cases good] $out
        exec openvaf $out -o $osdi 2>@1
    }
    return $osdi
}

test model-op {the good set's model compiles and holds the supply and output CM in the op set-up} -body {
    set figures [fdota_va::read_run [file join $cases good]]
    set op [va_check::simulate op [va_check::deck [file join $root benches va_op.sp] $figures 0] \
        [good_model] [file join $scratch op] {idd_ua vocm_err_mv vcm_v}]
    list [close_to [dict get $op idd_ua] 183.098 1e-4] [close_to [dict get $op vocm_err_mv] 0.801254 1e-3] \
        [dict get $op vcm_v]
} -result {1 1 0.9}

test model-broken {a model ngspice cannot load is a failed simulation} -body {
    set broken [file join $scratch broken.osdi]
    set handle [open $broken w]
    puts $handle "not a library"
    close $handle
    va_check::simulate op [va_check::deck [file join $root benches va_op.sp] {temp 27 vdd 1.8 cload 2e-12} 0] \
        $broken [file join $scratch broken] {idd_ua}
} -returnCodes error -match glob -result {ngspice failed on the op deck, see */broken/run.log}

test check-good {va-check passes the good set's model against the good set} -body {
    lassign [check -spec [file join $cases good] -osdi [good_model] \
        -out [file join $scratch check]] status output
    list $status [llength [regexp -all -inline -line {^PASS } $output]] [lindex [split $output \n] end]
} -result {0 10 {va-check: PASS}}

test check-no-osdi {va-check without a compiled model exits 2} -body {
    check -spec [file join $cases good] -osdi [file join $scratch none.osdi] -out [file join $scratch check]
} -match glob -result {2 {va_check: cannot read */none.osdi (make va compiles it)}}

test check-no-log {va-check on a run without the swing log exits 2} -body {
    lindex [check -spec [file join $cases no_log] -osdi [good_model] \
        -out [file join $scratch check]] 0
} -result 2

# COMPARISON
proc model {args} {
    set model [dict create \
        ac    {gain_db 76.20404 ugf_mhz 32.3085} \
        loop  {dm_pm_deg 79.4686 dm_ugf_mhz 30.5299 cm_t0_db 18.96619 cm_ugf_mhz 5.84197 cm_pm_deg 96.0} \
        op    {idd_ua 183.098 vocm_err_mv 0.801254 vcm_v 0.9} \
        swing {vout_pp_v 3.03006}]
    foreach {key value} $args {
        dict set model {*}[split $key .] $value
    }
    return $model
}

proc run_figures {args} {
    set run [dict create dc_gain_db 76.20404 ugf_mhz 32.3085 dm_pm_deg 79.4686 dm_ugf_mhz 30.5299 \
        cm_t0_db 18.96619 cm_ugf_mhz 5.84197 vocm_err_mv 0.801254 idd_ua 183.098 ctia_swing_v 3.03006 vcm 0.9]
    return [dict merge $run $args]
}

proc verdict {model name {run {}}} {
    if {$run eq ""} {
        set run [run_figures]
    }
    foreach result [va_check::compare $model $run {cms_error {-10 10}}] {
        if {[dict get $result name] eq $name} {
            return [expr {[dict get $result pass] ? "pass" : "fail"}]
        }
    }
    return missing
}

test compare-same {every comparison passes on the run's own figures} -body {
    lmap result [va_check::compare [model] [run_figures] {cms_error {-10 10}}] {dict get $result pass}
} -result {1 1 1 1 1 1 1 1 1 1}

foreach {name key reference} {
    ugf             ac.ugf_mhz        32.3085
    dm_phase_margin loop.dm_pm_deg    79.4686
    supply_current  op.idd_ua         183.098
    ctia_swing      swing.vout_pp_v   3.03006
} {
    foreach {case factor expected} {
        above-past    1.1001  fail
        above-inside  1.0999  pass
        below-past    0.8999  fail
        below-inside  0.9001  pass
    } {
        test compare-$name-$case "$name at $factor times the run's figure: $expected" -body {
            verdict [model $key [expr {$reference * $factor}]] $name
        } -result $expected
    }
}

# 10% in V/V is +0.828 and -0.915 dB
foreach {name key reference} {
    dc_gain       ac.gain_db     76.20404
    cm_loop_gain  loop.cm_t0_db  18.96619
} {
    foreach {case factor expected} {
        above-past    1.1001  fail
        above-inside  1.0999  pass
        below-past    0.8999  fail
        below-inside  0.9001  pass
    } {
        test compare-$name-$case "$name at $factor times the run's gain as V/V: $expected" -body {
            verdict [model $key [expr {$reference + 20 * log10($factor)}]] $name
        } -result $expected
    }
}

# Output CM within 10% of VCM (90 mV) of the run's VCM plus its error
foreach {case error expected} {
    above-past    90.811  fail
    above-inside  90.791  pass
    below-past   -89.209  fail
    below-inside -89.189  pass
} {
    test compare-output_cm-$case "output CM error $error mV against 0.801 mV: $expected" -body {
        verdict [model op.vocm_err_mv $error] output_cm
    } -result $expected
}

test compare-output_cm-vcm {the model's own VCM places its output CM} -body {
    verdict [model op.vcm_v 1.0 op.vocm_err_mv 0.801254] output_cm
} -result fail

foreach {case error expected} {
    above-past    10.01  fail
    above-inside   9.99  pass
    below-past   -10.01  fail
    below-inside  -9.99  pass
} {
    test compare-output_cm_error-$case "output CM error $error mV against the cms_error row: $expected" -body {
        verdict [model op.vocm_err_mv $error] output_cm_error
    } -result $expected
}

test compare-missing-model {a figure the model's run did not print is an error} -body {
    set model [model]
    dict unset model loop dm_pm_deg
    va_check::compare $model [run_figures] {cms_error {-10 10}}
} -returnCodes error -match glob -result {*loop run has no dm_pm_deg}

test compare-missing-run {a figure missing from the sign-off run is an error} -body {
    set run [run_figures]
    dict unset run ugf_mhz
    va_check::compare [model] $run {cms_error {-10 10}}
} -returnCodes error -match glob -result {*sign-off run has no ugf_mhz}

test compare-missing-limits {the cms_error row's limits are needed} -body {
    va_check::compare [model] [run_figures] {}
} -returnCodes error -match glob -result {no limits of the cms_error row}

test row-limits {the cms_error row is read from the sign-off configuration} -body {
    va_check::row_limits [file join $root signoff ota.toml] cms_error
} -result {-10 10}

test row-limits-missing {an unknown row is an error} -body {
    va_check::row_limits [file join $root signoff ota.toml] no_such_row
} -returnCodes error -match glob -result {*has no no_such_row row}

# ROWS OF VALUES.CSV
test values-other-row-twice {a row the model does not read may come more than once at tt} -body {
    set path [file join $scratch twice.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\ndc_gain,tt,70,dB,layout\nstartup_output_cm,tt,-3.2,mV,layout\nstartup_output_cm,tt,-2.6,mV,layout"
    close $handle
    fdota_va::read_values $path {gain dc_gain dB}
} -result {gain 70.0}

test values-read-row-twice {a row the model reads that comes twice at tt fails} -body {
    set path [file join $scratch twice_read.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\ndc_gain,tt,70,dB,layout\ndc_gain,tt,71,dB,layout"
    close $handle
    catch {fdota_va::read_values $path {gain dc_gain dB}} message
    set message
} -match glob -result {*has more than one tt row of dc_gain}

cleanupTests
