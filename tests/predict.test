package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set cases [file join $root tests cases predict]
set scratch [file join $root build tests predict]
file delete -force $scratch
file mkdir $scratch

# Exit status and output of bin/bidgm predict, with its run folders in the scratch folder.
proc predict {args} {
    global root scratch
    set code [catch {exec tclsh [file join $root bin bidgm] predict {*}$args \
        -dir [file join $scratch run] 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set status [lindex [dict get $options -errorcode] 2]
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# A folder holding a case as ota.par, with the hand netlists beside it or without them.
proc folder {name case {netlists 1}} {
    global root scratch cases
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $cases $case] [file join $folder ota.par]
    if {$netlists} {
        foreach cell {fdota_core fdota} {
            file copy -force [file join $root cells $cell.spice] $folder
        }
    }
    return [file join $folder ota.par]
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

proc verdict {predicted simulated {limit 0.15} {listed 0}} {
    dict get [bidgm::predict::judge $predicted $simulated $limit $listed] verdict
}

# COMPARISON
test judge-high {15.01% above ngspice fails} -body {
    list [verdict 1.1501 1] [verdict 1.1499 1]
} -result {FAIL PASS}

test judge-low {15.01% below ngspice fails} -body {
    list [verdict 0.8499 1] [verdict 0.8501 1]
} -result {FAIL PASS}

# The difference is taken relative to ngspice, so the two orders of one pair differ.
test judge-order {a pair in both orders, relative to ngspice} -body {
    list [verdict 1 1.1501] [verdict 1.1501 1] [verdict 1 0.8499] [verdict 0.8499 1]
} -result {PASS FAIL FAIL FAIL}

test judge-difference {the difference is signed and relative to ngspice} -body {
    list [format %.4f [dict get [bidgm::predict::judge 0.9 1.2 0.15 0] difference]] \
        [format %.4f [dict get [bidgm::predict::judge 80 70 0.15 0] difference]]
} -result {-0.2500 0.1429}

test judge-read-limit {forward reads just past 2% on each side fail} -body {
    list [verdict 1.0201 1 0.02] [verdict 1.0199 1 0.02] [verdict 0.9799 1 0.02] [verdict 0.9801 1 0.02]
} -result {FAIL PASS FAIL PASS}

test judge-zero {a zero from ngspice against a prediction fails} -body {
    list [verdict 1e-4 0] [verdict 0 0]
} -result {FAIL PASS}

test judge-listed-miss {a listed miss that still misses passes} -body {
    set result [bidgm::predict::judge 1.2 1 0.15 1]
    list [dict get $result verdict] [dict get $result failed]
} -result {{MISS (listed)} 0}

test judge-listed-pass {a listed miss that no longer misses fails} -body {
    set result [bidgm::predict::judge 1.1 1 0.15 1]
    list [dict get $result verdict] [dict get $result failed]
} -result {{FAIL (listed, no longer a miss)} 1}

test report-count {report counts failures, listed misses apart} -body {
    set rows {tt gain_db 81 70 tt ugf_mhz 30 30 tt idd_ua 200 160}
    set count [bidgm::predict::report $rows 0.15 {tt/idd_ua}]
    set count
} -output "*gain_db*FAIL\n*ugf_mhz*PASS\n*idd_ua*MISS (listed)\n" -match glob -result 1

# A gain in dB is judged as the ratio of the two gains.
foreach {name predicted simulated verdict} {
    gain-high-past 70 68.78 FAIL
    gain-high-in   70 68.80 PASS
    gain-low-past  68.58 70 FAIL
    gain-low-in    68.60 70 PASS
} {
    test $name "a gain of $predicted dB against $simulated dB is $verdict" -body {
        bidgm::predict::report [list tt gain_db $predicted $simulated] 0.15 {}
    } -output "*gain_db*$verdict\n" -match glob -result [expr {$verdict eq "FAIL"}]
}

# NGSPICE OUTPUT
test value-read {a printed value is read, the name in any case} -body {
    set printed "idd_ua = 164.356\n@m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8\[gm\] = 1.286522e-04\n"
    list [bidgm::predict::value $printed idd_ua tt] \
        [bidgm::predict::value $printed {@M.XDUT.XCORE.XM1_1.msky130_fd_pr__nfet_01v8[gm]} tt]
} -result {164.356 1.286522e-04}

test value-unparsed {a value ngspice could not print is an error} -body {
    fails {bidgm::predict::value "ugf_mhz = \$&ugf_mhz\n" ugf_mhz tt/ota} "tt/ota: ngspice printed no ugf_mhz"
} -result failed

test value-missing {a value ngspice did not print is an error} -body {
    fails {bidgm::predict::value "idd_ua = 164.356\n" ugf_mhz tt/ota} "tt/ota: ngspice printed no ugf_mhz"
} -result failed

test value-prefix {a longer name is not taken for the one asked} -body {
    fails {bidgm::predict::value "gain_db_1k = 71\n" gain_db tt/ota} "tt/ota: ngspice printed no gain_db"
} -result failed

test run-failed {a failed ngspice run is an error} -body {
    fails {bidgm::predict::run [list empty [list [file join $scratch empty_run] "* nothing\n.end\n"]]} \
        "ngspice failed at empty, see */empty_run/ngspice.log"
} -result failed

test run-no-values {a run that prints no values is an error} -body {
    fails {bidgm::predict::run [list quiet [list [file join $scratch quiet_run] "* one resistor\nr1 a 0 1\n.op\n.end\n"]]} \
        "ngspice wrote no */quiet_run/values.txt, see *"
} -result failed

# PAR FILE AND PENDING LIST
test par-names {every comparison of a .par by name} -body {
    set names [bidgm::predict::names [bidgm::predict::read_par [file join $cases hand.par]]]
    list [llength $names] [lrange $names 0 1] [lrange $names end-2 end]
} -result {17 {tt/lut_nfet_01v8_gmid tt/lut_nfet_01v8_gmgds} {tt/idd_ua tt/vds_sink_v tt/vsd_source_v}}

test pending-rows {rows bidgm:predict:CORNER/FIGURE are read, others left alone} -body {
    bidgm::predict::read_misses [file join $cases pending_gain.txt]
} -result tt/gain_db

test pending-project {the project's pending list parses} -body {
    string is list [bidgm::predict::read_misses [file join $root signoff pending]]
} -result 1

# BAD INPUT
test bad-garbled {a garbled .par is a one-line error} -body {
    predict -par [file join $cases garbled.par]
} -match glob -result {2 {bidgm predict: */garbled.par is not a bidgm-par file}}

test bad-missing-par {a missing .par is an error} -body {
    predict -par [file join $scratch none.par]
} -match glob -result {2 {bidgm predict: cannot read */none.par}}

test bad-no-ugf {a corner without its UGF prediction is an error} -body {
    predict -par [file join $cases no_ugf.par]
} -match glob -result {2 {bidgm predict: */no_ugf.par: no ugf_mhz predicted at tt}}

test bad-headroom {a source VSD that is not a number is an error} -body {
    predict -par [file join $cases garbled_headroom.par]
} -match glob -result {2 {bidgm predict: */garbled_headroom.par: vsd_source_v at tt, '0.32l', is not a number}}

test bad-gm-value {a gm list with a device and no value is an error} -body {
    predict -par [file join $cases gm_no_value.par]
} -match glob -result {2 {bidgm predict: */gm_no_value.par: the predictions at tt have no gm list*}}

test bad-no-fingers {a predicted device without its fingers is an error} -body {
    predict -par [file join $cases no_fingers.par]
} -match glob -result {2 {bidgm predict: */no_fingers.par: device XMC1 has no fingers}}

test bad-corner {a corner unknown to the limits is an error} -body {
    predict -par [file join $cases unknown_corner.par]
} -match glob -result {2 {bidgm predict: */unknown_corner.par: unknown corner 'nocorner' (the limits file has tt, ss, ff, sf, fs)}}

test bad-pending-wildcard {a pending row that is not CORNER/FIGURE is an error} -body {
    predict -par [file join $cases hand.par] -pending [file join $cases pending_wildcard.txt]
} -match glob -result {2 {bidgm predict: */pending_wildcard.txt:1: 'bidgm:predict:\*' is not bidgm:predict:CORNER/FIGURE}}

test bad-pending-unknown {a pending row of a figure not compared is an error} -body {
    predict -par [file join $cases hand.par] -pending [file join $cases pending_unknown.txt]
} -match glob -result {2 {bidgm predict: */pending_unknown.txt lists bidgm:predict:tt/gm_XM99, which is not compared}}

test bad-pending-garbled {a pending row without a reason is an error} -body {
    predict -par [file join $cases hand.par] -pending [file join $cases pending_garbled.txt]
} -match glob -result {2 {bidgm predict: */pending_garbled.txt:1: a row needs a key and a reason}}

test bad-tables {missing tables stop the run before ngspice} -body {
    file mkdir [file join $scratch empty]
    set result [predict -par [file join $cases hand.par] -lut [file join $scratch empty]]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end] \
        [file exists [file join $scratch run tt forward]]
} -match glob -result {2 {bidgm predict: no table */empty/nfet_01v8_tt.lut (bidgm lut build makes it)} 0}

# SIZED NETLIST
test fingers-counted {fingers GROUP_k and a single GROUP are both found} -body {
    set par [bidgm::predict::read_par [file join $cases hand.par]]
    set core [file join $root cells fdota_core.spice]
    set groups [bidgm::predict::probes $par [bidgm::predict::instances $core] $core]
    list [llength [dict get $groups XM1]] [llength [dict get $groups XMC1]] [lindex [dict get $groups XMC1] 0] \
        [lindex [dict get $groups XM5] end]
} -result {8 1 {@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[gm]} {@m.xdut.xcore.xm5_3.msky130_fd_pr__pfet_01v8[gm]}}

test fingers-short {a netlist with more fingers than the .par is an error} -body {
    set par [bidgm::predict::read_par [file join $cases fingers_short.par]]
    set core [file join $root cells fdota_core.spice]
    fails {bidgm::predict::probes $par [bidgm::predict::instances $core] $core} \
        "*fdota_core.spice has 8 fingers of XM1, the .par has 7"
} -result failed

test fingers-type {a finger of another model than the .par's type is an error} -body {
    set par [bidgm::predict::read_par [file join $cases wrong_type.par]]
    set core [file join $root cells fdota_core.spice]
    fails {bidgm::predict::probes $par [bidgm::predict::instances $core] $core} \
        "*: XM1_1 is a sky130_fd_pr__nfet_01v8, the .par has XM1 as pfet_01v8"
} -result failed

test no-core {a netlist without fdota_core is an error} -body {
    fails {bidgm::predict::instances [file join $root cells fdota.spice]} "*holds no subcircuit fdota_core"
} -result failed

# MODEL HEADER
test models-ss {ss takes the high resistor and capacitor files} -body {
    set setting [dict get [bidgm::limits::corners [file join $root signoff ota.limits.toml]] ss]
    set lines [bidgm::predict::models $setting]
    list [llength [lsearch -all $lines {*parameters_res_high.spice}]] \
        [llength [lsearch -all $lines {*parameters_cap_high.spice}]] \
        [llength [lsearch -all $lines {*rescap/res_high__cap_high__lin.spice}]] \
        [llength [lsearch -all $lines {*corners/ss/specialized_cells.spice}]]
} -result {1 1 1 1}

test models-tt {tt takes the nominal files} -body {
    set setting [dict get [bidgm::limits::corners [file join $root signoff ota.limits.toml]] tt]
    set lines [bidgm::predict::models $setting]
    list [dict get $setting res] [llength [lsearch -all $lines {*parameters_res_nom.spice}]] \
        [llength [lsearch -all $lines {*rescap/res_typical__cap_typical.spice}]]
} -result {typical 1 1}

test models-unpaired {a resistor corner the kit does not pair with the capacitor corner is an error} -body {
    fails {bidgm::predict::models {process tt res high cap typical}} "the kit has no *res_high__cap_typical.spice*"
} -result failed

test limits-res {a limits file with an unknown res corner is an error} -body {
    set path [file join $scratch res.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nres = \"nominal\""
    close $handle
    fails {bidgm::limits::corners $path} "*corner tt has res 'nominal', not typical, high or low"
} -result failed

# OPERATING POINT OF THE FORWARD DECKS
# Printed values of one nfet at its point, with some replaced.
set point {l 1 vgs 0.8 vds 0.4 vsb 0.15}

proc point_text {changes} {
    set probe @m.xnfet_01v8.msky130_fd_pr__nfet_01v8
    set values [dict create $probe\[id\] 6.1e-05 $probe\[gm\] 5.3e-04 $probe\[gds\] 8.3e-06 \
        $probe\[cgg\] 5.5e-14 $probe\[vgs\] 0.8 $probe\[vds\] 0.4 $probe\[vbs\] -0.15 \
        ac_vgs_nfet_01v8 0.8 ac_vds_nfet_01v8 0.4 ac_vbs_nfet_01v8 -0.15 gate_nfet_01v8 -3.8e-07]
    set text {}
    dict for {key value} [dict merge $values $changes] {
        if {$value ne "-"} {
            append text "$key = $value\n"
        }
    }
    return $text
}

proc bias {changes} {
    global point
    bidgm::predict::measure [point_text $changes] nfet_01v8 $point tt/forward
}

test bias-held {a device at its point gives its figures and the AC gate capacitance} -body {
    set measured [bias {}]
    list [dict get $measured gm] [dict get $measured cgg_op] [format %.4e [dict get $measured cgg]]
} -result {0.00053 5.5e-14 6.0479e-14}

test bias-op-past {the op's VGS 5.1 mV off on either side fails, 4.9 mV passes} -body {
    set probe {@m.xnfet_01v8.msky130_fd_pr__nfet_01v8[vgs]}
    list [fails {bias [list $probe 0.8051]} "tt/forward: vgs of nfet_01v8 is 0.8051 V at the op, the sources set 0.8 V"] \
        [fails {bias [list $probe 0.7949]} "tt/forward: vgs of nfet_01v8 is 0.7949 V at the op*"] \
        [dict exists [bias [list $probe 0.8049]] gm] [dict exists [bias [list $probe 0.7951]] gm]
} -result {failed failed 1 1}

test bias-ac-past {the ac run's VDS 5.1 mV off fails} -body {
    fails {bias {ac_vds_nfet_01v8 0.3949}} "tt/forward: vds of nfet_01v8 is 0.3949 V at the ac, the sources set 0.4 V"
} -result failed

test bias-body-sense {a body bias of the wrong sense fails} -body {
    fails {bias {@m.xnfet_01v8.msky130_fd_pr__nfet_01v8[vbs] 0.15}} "tt/forward: vbs of nfet_01v8 is 0.15 V at the op*"
} -result failed

test bias-missing {a bias that ngspice did not print is an error} -body {
    fails {bias {ac_vbs_nfet_01v8 -}} "tt/forward: ngspice printed no ac_vbs_nfet_01v8"
} -result failed

test bias-garbled {a garbled bias is an error} -body {
    fails {bias {ac_vgs_nfet_01v8 0.8O}} "tt/forward: ngspice printed no ac_vgs_nfet_01v8"
} -result failed

# FORWARD READS AT TT
# The built tables with the nfet's overlap taken out of cgg again, as before version 2 (4.926 fF
# at W 10 um, the sum of cgso, cgdo and cgbo at tt), so fT reads about 9% high at L 1 um.
test forward-no-overlap {the forward fT read of a table without the overlap fails} -body {
    set folder [file join $scratch no_overlap]
    file mkdir $folder
    file copy -force [file join $root build lut pfet_01v8_tt.lut] $folder
    set handle [open [file join $root build lut nfet_01v8_tt.lut]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set body [expr {[lsearch -glob $lines {data *}] + 1}]
    set handle [open [file join $folder nfet_01v8_tt.lut] w]
    puts $handle [join [lrange $lines 0 $body-1] \n]
    foreach line [lrange $lines $body end-1] {
        set cgg [expr {[lindex $line 7] - 4.926e-15}]
        set ft [expr {[lindex $line 5] / (2 * acos(-1) * $cgg)}]
        puts $handle [lreplace [lreplace $line 7 7 [format %.6e $cgg]] 10 10 [format %.6g $ft]]
    }
    puts $handle end
    close $handle
    set known [bidgm::limits::corners [file join $root signoff ota.limits.toml]]
    set rows [bidgm::predict::forward tt $known $folder [file join $scratch run_no_overlap]]
    bidgm::predict::report $rows 0.02 {}
} -output "*lut_nfet_01v8_ft * +8.*%  FAIL\n*lut_pfet_01v8_ft * PASS\n" -match glob -result 1

# NGSPICE AT TT
# The hand predictions of the sizing note at tt on the hand netlists, one corner only. The
# gain row is listed as a miss but lies within 15%, so it fails and the run exits with 1.
# The source VSD and sink VDS of hand.par are VSG2 - VSG5 and VBNC - VGS7, with each diode's
# VGS from one ngspice op of it alone (1.421 and 0.990 V at 5 uA) and each cascode's VGS from
# the tt tables at 15 uA per 12 um, with its body at the VDS found.
test hand-tt {forward reads and hand predictions at tt against ngspice} -body {
    set result [predict -par [folder hand hand.par] -pending [file join $cases pending_gain.txt]]
    set lines [split [lindex $result 1] \n]
    list [lindex $result 0] [llength [lsearch -all -regexp $lines {^tt .* PASS$}]] \
        [lsearch -all -inline -regexp $lines {FAIL|MISS}] [lindex $lines end]
} -match glob -result {1 16 {{tt      gain_db   * FAIL (listed, no longer a miss)}} {predict: 17 comparisons, 1 failed}}

test missing-netlist {a missing netlist is an error after the forward reads} -body {
    set result [predict -par [folder bare hand.par 0]]
    set lines [split [lindex $result 1] \n]
    list [lindex $result 0] [llength [lsearch -all -regexp $lines {^tt +lut_.* PASS$}]] [lindex $lines end]
} -match glob -result {2 6 {bidgm predict: no netlist */bare/fdota_core.spice}}

# OPERATING POINT OF THE SIZED NETLIST
# A run folder as block_deck's deck leaves it, with one pair transistor and CMS, judged by
# benches/fdota.judge.
proc op_folder {name cms vds {log 1}} {
    global scratch
    set folder [file join $scratch op_$name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* op\n.param vdd=1.8 cload=2e-12"
    close $handle
    set handle [open [file join $folder dcop_op.raw] w]
    puts $handle "Title: op\nPlotname: Operating Point\nNo. Variables: 5\nNo. Points: 1\nVariables:\n\t0\tv(outp)\tvoltage\n\t1\tv(outn)\tvoltage\n\t2\tv(vcm)\tvoltage\n\t3\tv(xdut.xcore.cms)\tvoltage\n\t4\tv(vdd)\tvoltage\nValues:\n 0\t0.9\n\t0.9\n\t0.9\n\t$cms\n\t1.8"
    close $handle
    if {$log} {
        set handle [open [file join $folder dcop.log] w]
        puts $handle "dcop_dev op 0 $vds 0.1 0.7 0\ndcop_dev a1 0 $vds 0.7 0"
        close $handle
    }
    set handle [open [file join $folder ngspice.log] w]
    close $handle
    return $folder
}
set op_devices [list [dict create name xdut.xcore.xm1 type n probe @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 \
    nodes {xdut.xcore.fn inp xdut.xcore.tail 0} nets {fn inp tail vss}]]
set op_analyses {op op ac {ac dec 50 0.1 1G}}

test op-holds {the sized netlist's op at VCM with its pair in saturation passes} -body {
    bidgm::predict::judge_op tt [op_folder good 0.9 0.3] $op_devices $op_analyses
} -result {}

test op-cms {CMS 60 mV from VCM in the sized netlist's op fails} -body {
    fails {bidgm::predict::judge_op tt [op_folder cms 0.96 0.3] $op_devices $op_analyses} \
        {tt/ota: the operating point of the sized netlist does not hold: cms lies 60.0 mV from vcm*}
} -result failed

test op-triode {a pair transistor under its vdsat in the sized netlist's op fails} -body {
    fails {bidgm::predict::judge_op tt [op_folder triode 0.9 0.05] $op_devices $op_analyses} \
        {tt/ota: * is out of saturation*}
} -result failed

test op-no-log {a run without the judge's reports fails} -body {
    fails {bidgm::predict::judge_op tt [op_folder nolog 0.9 0.3 0] $op_devices $op_analyses} \
        {ngspice wrote no */dcop.log}
} -result failed

cleanupTests
