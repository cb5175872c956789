#!/usr/bin/env tclsh
# Usage: tclsh models/va_check.tcl -spec SPEC_DIR -osdi FILE -out DIR ?-config signoff/ota.toml?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm
source [file join $root models fdota_va.tcl]

namespace eval va_check {
    variable tolerance 0.10
    # bench, deck, kit needed, figures printed
    variable benches {
        ac     benches/ac.sp       0  {gain_db ugf_mhz}
        loop   benches/va_loop.sp  0  {dm_pm_deg dm_ugf_mhz cm_t0_db cm_ugf_mhz cm_pm_deg}
        op     benches/va_op.sp    0  {idd_ua vocm_err_mv vcm_v}
        swing  benches/swing.sp    1  {vout_pp_v}
    }
    # rows of values.csv read beside those of the model
    variable rows {
        ctia_swing_v  ctia_swing       V
        cm_pm_deg     cm_phase_margin  deg
    }
    # name, model figure, run figure, kind of comparison, unit
    variable comparisons {
        dc_gain          {ac gain_db}       dc_gain_db    gain   dB
        ugf              {ac ugf_mhz}       ugf_mhz       ratio  MHz
        dm_phase_margin  {loop dm_pm_deg}   dm_pm_deg     ratio  deg
        dm_loop_ugf      {loop dm_ugf_mhz}  dm_ugf_mhz    ratio  MHz
        cm_loop_gain     {loop cm_t0_db}    cm_t0_db      gain   dB
        cm_loop_ugf      {loop cm_ugf_mhz}  cm_ugf_mhz    ratio  MHz
        output_cm        {op vocm_err_mv}   vocm_err_mv   vcm    mV
        output_cm_error  {op vocm_err_mv}   cms_error     row    mV
        supply_current   {op idd_ua}        idd_ua        ratio  uA
        ctia_swing       {swing vout_pp_v}  ctia_swing_v  ratio  V
    }
}

# DECKS
proc va_check::deck {path settings kit} {
    set lines [split [fdota_va::read_text $path] \n]
    set header [list "[lindex $lines 0], fdota.va model"]
    if {$kit} {
        lappend header ".lib [pdk_library] tt"
    }
    lappend header \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]" \
        ".param cload=[dict get $settings cload]" \
        ".model fdota_va fdota" \
        ".subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS" \
        "NVA VDD VSS INP INN OUTP OUTN VCM IBIAS fdota_va" \
        ".ends"
    return [join [concat $header [lrange $lines 1 end]] \n]
}

proc va_check::pdk_library {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fdota_va::fail "cannot read $library (set PDK_ROOT)"
    }
    return $library
}

proc va_check::simulate {bench deck osdi dir names} {
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1\nosdi [file normalize $osdi]"
    close $handle
    set handle [open [file join $dir run.sp] w]
    puts $handle $deck
    close $handle
    set log [file join $dir run.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $dir}]} {
        fdota_va::fail "ngspice failed on the $bench deck, see $log"
    }
    set text [fdota_va::read_text $log]
    if {[regexp -line {(^|[^A-Za-z])(Error|ERROR):} $text]} {
        fdota_va::fail "ngspice reported an error on the $bench deck, see $log"
    }
    set figures {}
    foreach name $names {
        dict set figures $name [fdota_va::text_figure $text $log $name]
    }
    return $figures
}

# COMPARISON
# model: {BENCH {NAME VALUE ...} ...}, run: {NAME VALUE ...} with vcm, limits: {cms_error {MIN MAX}}
proc va_check::compare {model run limits} {
    variable comparisons
    variable tolerance
    set results {}
    foreach {name key reference kind unit} $comparisons {
        if {![dict exists $model {*}$key]} {
            fdota_va::fail "the model's [lindex $key 0] run has no [lindex $key 1]"
        }
        set value [dict get $model {*}$key]
        if {$kind eq "row"} {
            if {![dict exists $limits $reference]} {
                fdota_va::fail "no limits of the $reference row"
            }
            lassign [dict get $limits $reference] low high
            lappend results [dict create name $name kind $kind unit $unit model $value \
                low $low high $high pass [expr {$value >= $low && $value <= $high}]]
            continue
        }
        if {![dict exists $run $reference]} {
            fdota_va::fail "the sign-off run has no $reference"
        }
        set expected [dict get $run $reference]
        switch $kind {
            ratio {
                if {$expected == 0} {
                    fdota_va::fail "the sign-off run's $reference is zero"
                }
                set difference [expr {abs($value - $expected) / abs($expected)}]
                set limit $tolerance
            }
            gain {
                # compared as V/V, which is stricter than 10% of a figure in dB
                set difference [expr {abs(pow(10.0, ($value - $expected) / 20.0) - 1)}]
                set limit $tolerance
            }
            vcm {
                # output CM as VCM plus its error, the model's VCM against the run's
                foreach {source path} [list $model {op vcm_v} $run vcm] {
                    if {![dict exists $source {*}$path]} {
                        fdota_va::fail "no VCM ([join $path .]) to place the output CM"
                    }
                }
                set value_v [expr {[dict get $model op vcm_v] + 1e-3 * $value}]
                set expected_v [expr {[dict get $run vcm] + 1e-3 * $expected}]
                set difference [expr {abs($value_v - $expected_v)}]
                set limit [expr {$tolerance * [dict get $run vcm]}]
            }
            default {
                fdota_va::fail "unknown comparison '$kind'"
            }
        }
        lappend results [dict create name $name kind $kind unit $unit model $value \
            expected $expected difference $difference limit $limit \
            pass [expr {$difference <= $limit}]]
    }
    return $results
}

proc va_check::describe {result} {
    set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
    dict with result {
        switch $kind {
            row {
                return [format "%s %s: model %.4g %s, limits %g to %g %s" \
                    $verdict $name $model $unit $low $high $unit]
            }
            vcm {
                return [format "%s %s: model VCM %+.4g mV against VCM %+.4g mV, %.3g mV apart (at most %.3g mV)" \
                    $verdict $name $model $expected [expr {1e3 * $difference}] [expr {1e3 * $limit}]]
            }
            gain {
                return [format "%s %s: model %.5g %s against %.5g %s, %.2f%% apart as V/V (at most %.0f%%)" \
                    $verdict $name $model $unit $expected $unit [expr {100 * $difference}] [expr {100 * $limit}]]
            }
            default {
                return [format "%s %s: model %.5g %s against %.5g %s, %.2f%% apart (at most %.0f%%)" \
                    $verdict $name $model $unit $expected $unit [expr {100 * $difference}] [expr {100 * $limit}]]
            }
        }
    }
}

proc va_check::row_limits {config name} {
    foreach row [dict get [bidgm::limits::read $config] spec] {
        if {[dict get $row name] eq $name} {
            if {![dict exists $row min] || ![dict exists $row max]} {
                fdota_va::fail "the $name row of $config needs a min and a max"
            }
            return [list [dict get $row min] [dict get $row max]]
        }
    }
    fdota_va::fail "$config has no $name row"
}

proc va_check::check {spec osdi out config} {
    variable benches
    variable rows
    global root
    if {![file isfile $osdi]} {
        fdota_va::fail "cannot read $osdi (make va compiles it)"
    }
    set run [dict merge [fdota_va::read_run $spec] \
        [fdota_va::read_values [file join $spec values.csv] $rows]]
    set limits [dict create cms_error [row_limits $config cms_error]]

    set model {}
    foreach {bench path kit names} $benches {
        set text [deck [file join $root $path] $run $kit]
        dict set model $bench [simulate $bench $text $osdi [file join $out $bench] $names]
    }

    set results [compare $model $run $limits]
    foreach result $results {
        puts [describe $result]
    }
    puts [format "NOTE cm_phase_margin: model %.4g deg against %.4g deg, not compared, because the model's CM loop is first order" \
        [dict get $model loop cm_pm_deg] [dict get $run cm_pm_deg]]
    return $results
}

proc va_check::main {arguments} {
    global root
    set options [dict create -spec "" -osdi "" -out "" -config [file join $root signoff ota.toml]]
    try {
        if {[llength $arguments] % 2} {
            fdota_va::fail "options come in pairs: -spec DIR -osdi FILE -out DIR ?-config FILE?"
        }
        foreach {option value} $arguments {
            if {![dict exists $options $option]} {
                fdota_va::fail "unknown option '$option'"
            }
            dict set options $option $value
        }
        foreach option {-spec -osdi -out} {
            if {[dict get $options $option] eq ""} {
                fdota_va::fail "$option is required"
            }
        }
        set results [check [dict get $options -spec] [dict get $options -osdi] \
            [dict get $options -out] [dict get $options -config]]
    } trap FDOTA_VA {message} {
        puts stderr "va_check: $message"
        return 2
    } trap BIDGM {message} {
        puts stderr "va_check: $message"
        return 2
    }
    set failed [llength [lsearch -all -exact [lmap result $results {dict get $result pass}] 0]]
    if {$failed} {
        puts "va-check: FAIL, $failed of [llength $results] comparisons missed"
        return 1
    }
    puts "va-check: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [va_check::main $argv]
}
