package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dcop]
set scratch [file join $root build tests dcop]
source [file join $root benches dcop.tcl]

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

# Runs dcop.tcl in a fresh folder on a copy of a test bench whose stub line is replaced by
# the outcomes given, with the stand-in ngspice unless -stub 0. Returns {exit code, lines}.
proc dcop {outcomes args} {
    global root cases scratch env
    set options [dict merge [list -netlist [file join $cases cells.spice] -vdd 1.8 -stub 1 \
        -deck "" -case bench.sp -judge [file join $cases judge] -header [file join $cases header.spice] \
        -unset {} -inrun 0] $args]
    file delete -force $scratch
    file mkdir [file join $scratch run]
    if {[dict get $options -inrun]} {
        file copy [dict get $options -netlist] [file join $scratch run cells.spice]
        dict set options -netlist [file join $scratch run cells.spice]
    }
    set deck [dict get $options -deck]
    if {$deck eq ""} {
        set deck [spill [file join $scratch bench.sp] [regsub -line {^\* stub.*$} \
            [slurp [file join $cases [dict get $options -case]]] "* stub $outcomes"]]
    }
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PATH}
    set saved {}
    foreach name $names {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    set env(SIGNOFF_HEADER) [dict get $options -header]
    set env(SIGNOFF_NETLIST) [dict get $options -netlist]
    set env(SIGNOFF_DIR) [file join $scratch run]
    set env(SIGNOFF_VDD) [dict get $options -vdd]
    if {[dict get $options -stub]} {
        set env(PATH) "$cases:$env(PATH)"
    }
    foreach name [dict get $options -unset] {
        unset env($name)
    }
    set code [catch {exec tclsh [file join $root benches dcop.tcl] [dict get $options -judge] $deck 2>@1} output details]
    foreach name $names {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } elseif {[info exists env($name)]} {
            unset env($name)
        }
    }
    if {$code} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code $lines]
}

proc record {} {
    global scratch
    return [string trim [slurp [file join $scratch run dcop.txt]]]
}

proc written {name} {
    global scratch
    return [slurp [file join $scratch run $name]]
}

# WAYS IN TURN
test dcop-newton {a clean Newton run gives the figures} -body {
    dcop "newton=ok gmin=error source=error"
} -result {0 {{vos_mv = 1} {vocm_err_mv = 1}}}

test dcop-error-then-gmin {an ngspice error voids Newton, and gmin stepping follows} -body {
    dcop "newton=error gmin=ok source=ok"
} -result {0 {{vos_mv = 2} {vocm_err_mv = 2}}}

test dcop-exit-then-error-then-source {a failed exit status voids a way, as does an error} -body {
    dcop "newton=exit gmin=error source=ok"
} -result {0 {{vos_mv = 3} {vocm_err_mv = 3}}}

test dcop-all-fail {no judged way is a failure that names every way} -body {
    lassign [dcop "newton=error gmin=exit source=noraw"] code lines
    list $code [llength $lines] [regexp {newton: ngspice: Error: 4.1e\+169} [lindex $lines 0]] \
        [regexp {gmin: ngspice exited with status 3} [lindex $lines 0]] \
        [regexp {source: no operating point was written} [lindex $lines 0]]
} -result {1 1 1 1 1}

# The judge is recorded as the command line gives it, here relative to the project's root.
test dcop-transient-op {an op that ngspice reached by its transient op is void} -setup {
    set here [pwd]
    cd $root
} -body {
    lassign [dcop "newton=optran gmin=ok source=ok" -judge tests/cases/dcop/judge] code lines
    list $code $lines [record]
} -cleanup {
    cd $here
} -result {0 {{vos_mv = 2} {vocm_err_mv = 2}} {way gmin
held 0
vdd 1.8
judge tests/cases/dcop/judge
deck */build/tests/dcop/bench.sp
saturation_margin_mv 200.0}} -match glob

test dcop-raw-garbled {an operating point that cannot be read is no pass} -body {
    lindex [dcop "newton=garbled gmin=ok source=ok"] 1 0
} -result {vos_mv = 2}

# FIGURES
test dcop-figure-missing {a figure that the deck prints and the log lacks voids the run} -body {
    lassign [dcop "newton=nofigure gmin=nofigure source=nofigure"] code lines
    list $code [regexp {newton: ngspice printed vos_mv 0 times, the deck 1 times} [lindex $lines 0]]
} -result {1 1}

test dcop-figure-garbled {a figure without a number voids the run} -body {
    lassign [dcop "newton=badfigure gmin=ok source=ok"] code lines
    list $code $lines
} -result {0 {{vos_mv = 2} {vocm_err_mv = 2}}}

test dcop-figure-twice {a name that the deck prints twice must come twice} -body {
    dcop "newton=ok" -case two_echo.sp
} -result {0 {{startup_cm_mv = 1} {startup_cm_mv = 1}}}

test dcop-figure-meas {a measure counts as a figure of the deck} -body {
    dcop "newton=ok" -case ac_bench.sp
} -result {0 {{gain_db = 1} {psrr_db = 1}}}

# RAILS
test dcop-rail-past-top {a node 51 mV above VDD voids the run} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore.fp:1.851 gmin=ok source=ok"] 1 0
} -result {vos_mv = 2}

test dcop-rail-inside-top {a node 49 mV above VDD is kept} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore.fp:1.849 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-rail-past-bottom {a node 51 mV below VSS voids the run} -body {
    lassign [dcop "newton=ok newton.node=xdut.xcore.fp:-0.051 gmin=error source=error"] code lines
    list $code [regexp {newton: xdut.xcore.fp lies at -0.051 V, beyond 0.05 V of the rails} [lindex $lines 0]]
} -result {1 1}

test dcop-rail-inside-bottom {a node 49 mV below VSS is kept} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore.fp:-0.049 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-rail-follows-vdd {the top rail is the corner's supply} -body {
    set header [spill $scratch.header.spice ".param vdd=1.62\n"]
    lindex [dcop "newton=ok newton.node=xdut.xcore.fp:1.7 gmin=ok source=ok" -vdd 1.62 -header $header] 1 0
} -result {vos_mv = 2}

# NODES NEAR EACH OTHER
test dcop-near-past-above {CMS 50.1 mV above VCM voids the run} -body {
    lassign [dcop "newton=ok newton.node=xdut.xcore.cms:0.9501 gmin=error source=error"] code lines
    list $code [regexp {newton: cms lies 50.1 mV from vcm, more than 50 mV} [lindex $lines 0]]
} -result {1 1}

test dcop-near-inside-above {CMS 49.9 mV above VCM is kept} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore.cms:0.9499 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-near-past-below {CMS 50.1 mV below VCM voids the run} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore.cms:0.8499 gmin=ok source=ok"] 1 0
} -result {vos_mv = 2}

test dcop-near-mean {the output common mode is the mean of both outputs} -body {
    lassign [dcop "newton=ok newton.node=outp:1.0 newton.node=outn:0.9004 gmin=error source=error"] code lines
    list $code [regexp {newton: the mean of outp, outn lies 50.2 mV from vcm, more than 50 mV} [lindex $lines 0]]
} -result {1 1}

test dcop-near-mean-inside {a differential output with its mean at VCM is kept} -body {
    lindex [dcop "newton=ok newton.node=outp:1.3 newton.node=outn:0.5 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-near-flat {the judge finds CMS under its flat name, not its extracted pieces} -body {
    lindex [dcop "newton=ok newton.node=xdut.xcore_cms:0.96 newton.node=xdut.xcore_cms__a_5_6t0:0.9 gmin=ok source=ok" \
        -netlist [file join $cases flat.spice]] 1 0
} -result {vos_mv = 2}

test dcop-near-unknown {a judge node that names no node of the op voids the run} -body {
    set judge [spill [file join $scratch.judge] "rails 0.05\nnear {nowhere} {vcm} 0.05\nsaturated {tail}\nmatch 0.01\n"]
    lassign [dcop "newton=ok gmin=ok source=ok" -judge $judge] code lines
    list $code [regexp {newton: the judge's node 'nowhere' names 0 nodes of the op} [lindex $lines 0]]
} -result {1 1}

test dcop-near-ambiguous {a judge node that names two nodes of the op voids the run} -body {
    set judge [spill [file join $scratch.judge] "rails 0.05\nnear {cms} {vcm} 0.05\nsaturated {tail}\nmatch 0.01\n"]
    lassign [dcop "newton=ok newton.node=xdut.xcore.x_cms:0.9 gmin=error source=error" -judge $judge] code lines
    list $code [regexp {names 2 nodes of the op} [lindex $lines 0]]
} -result {1 1}

# SATURATION
test dcop-sat-past {a pair device 1 mV short of its vdsat voids the run} -body {
    lassign [dcop "newton=ok newton.dev=1:0.099,0.1 gmin=error source=error"] code lines
    list $code [regexp {newton: xdut.xcore.xm2 \(fp inn tail vss\) is out of saturation: \|vds\| 0.0990 V under vdsat 0.1000 V} [lindex $lines 0]]
} -result {1 1}

test dcop-sat-inside {a pair device 1 mV past its vdsat is kept} -body {
    dcop "newton=ok newton.dev=1:0.101,0.1 gmin=ok source=ok"
    record
} -result {way newton*saturation_margin_mv 1.0} -match glob

test dcop-sat-sign {a pfet's negative vds is taken by its magnitude} -body {
    dcop "newton=ok newton.dev=2:-0.25,-0.1 gmin=ok source=ok"
    lindex [split [record] \n] end
} -result {saturation_margin_mv 150.0}

test dcop-sat-least-first {the least margin is kept when it comes first} -body {
    dcop "newton=ok newton.dev=0:0.13,0.1 newton.dev=2:0.15,0.1 gmin=ok source=ok"
    lindex [split [record] \n] end
} -result {saturation_margin_mv 30.0}

test dcop-sat-least-last {the least margin is kept when it comes last} -body {
    dcop "newton=ok newton.dev=0:0.15,0.1 newton.dev=2:0.13,0.1 gmin=ok source=ok"
    lindex [split [record] \n] end
} -result {saturation_margin_mv 30.0}

test dcop-sat-unlisted {a bias diode off the listed nets is not judged} -body {
    lindex [dcop "newton=ok newton.dev=3:0.01,0.1 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-sat-dummy {a shorted dummy is not judged} -body {
    lindex [dcop "newton=ok newton.dev=4:0,0.1 gmin=ok source=ok"] 1 0
} -result {vos_mv = 1}

test dcop-sat-flat {the extracted cell's pieces and prefixes name the listed nets} -body {
    lassign [dcop "newton=ok newton.dev=1:0.05,0.1 gmin=error source=error" -netlist [file join $cases flat.spice]] code lines
    list $code [regexp {xdut.x1 \(xcore_tail xcore_vbpc vss__label1xt1 vss__label1xt2\) is out of saturation} [lindex $lines 0]]
} -result {1 1}

test dcop-sat-no-report {a log without the device reports voids the run} -body {
    lassign [dcop "newton=noreport gmin=noreport source=noreport"] code lines
    list $code [regexp {newton: the log does not report every device after the op run} [lindex $lines 0]]
} -result {1 1}

test dcop-sat-garbled {a device report that is no number voids the run} -body {
    lassign [dcop "newton=ok newton.dev=0:abc,0.1 gmin=error source=error"] code lines
    list $code [regexp {newton: the log reports xdut.xcore.xm1 as '0 abc 0.1 0.8 0'} [lindex $lines 0]]
} -result {1 1}

# KINDS OF VERDICT
# Every way gets the same outcome, so the op of the last way that ran stays in the run folder
# for judge_folder.
proc judged {outcome {exempt {}}} {
    global cases scratch
    set words {}
    foreach way {newton gmin source} {
        lappend words {*}[string map [list WAY $way] $outcome]
    }
    dcop [join $words]
    set run [file join $scratch run]
    set stem [lindex [lmap way {newton gmin source} {
        expr {[file exists [file join $run dcop_$way.log]] ? "dcop_$way" : [continue]}
    }] end]
    lrange [dcop::judge_folder $run $stem 0 [slurp [file join $cases cells.spice]] \
        [slurp [file join $cases judge]] 1.8 $exempt] 0 1
}
set short_pair {WAY=ok WAY.dev=1:0.099,0.1}

test dcop-kind-holds {a point that holds has no kind} -body {
    judged {WAY=ok}
} -result {{} {}}

test dcop-kind-saturation {a device out of saturation is an op off its rules} -body {
    judged $short_pair
} -match glob -result {off {xdut.xcore.xm2 (fp inn tail vss) is out of saturation: *}}

test dcop-kind-near {CMS 50.1 mV from VCM is an op off its rules} -body {
    judged {WAY=ok WAY.node=xdut.xcore.cms:0.9501}
} -result {off {cms lies 50.1 mV from vcm, more than 50 mV}}

test dcop-kind-near-transient {the same op reached by the transient op is void} -body {
    judged {WAY=optran WAY.node=xdut.xcore.cms:0.9501}
} -result {void {cms lies 50.1 mV from vcm, more than 50 mV}}

test dcop-kind-rail {a node past the rails is void} -body {
    lindex [judged {WAY=ok WAY.node=outp:1.851 WAY.node=outn:-0.051}] 0
} -result void

test dcop-exempt-device {a device named exempt is left to the caller} -body {
    judged $short_pair xdut.xcore.xm2
} -result {{} {}}

test dcop-exempt-other {exempting another device still judges the short one} -body {
    lindex [judged $short_pair xdut.xcore.xm1] 0
} -result off

# LATER ANALYSES
test dcop-ac-clean {ac runs at the judged op give the figures of the first run} -body {
    dcop "newton=ok gmin=ok source=ok" -case ac_bench.sp
} -result {0 {{gain_db = 1} {psrr_db = 1}}}

test dcop-ac-moved-then-held {ac runs away from the op are run again, held at it} -body {
    list [dcop "newton=ok newton.later=0:0.3101 gmin=ok source=ok" -case ac_bench.sp] [lrange [split [record] \n] 0 1]
} -result {{0 {{gain_db = 11} {psrr_db = 11}}} {{way newton} {held 1}}}

test dcop-ac-inside {an ac run 9.9 mV from the op is the op} -body {
    lindex [dcop "newton=ok newton.later=0:0.2901 gmin=ok source=ok" -case ac_bench.sp] 1 0
} -result {gain_db = 1}

test dcop-ac-past-below {an ac run 10.1 mV below the op is not the op} -body {
    lindex [dcop "newton=ok newton.later=2:0.2899 gmin=ok source=ok" -case ac_bench.sp] 1 0
} -result {gain_db = 11}

test dcop-ac-moved-twice {ac runs away from the op in the held run too void the way} -body {
    lassign [dcop "newton=ok newton.later=0:0.35 newton.held=ok newton.held.later=0:0.35 gmin=ok source=ok" -case ac_bench.sp] code lines
    list $code $lines
} -result {0 {{gain_db = 2} {psrr_db = 2}}}

test dcop-ac-held-error {an ngspice error in the held run voids the way} -body {
    lassign [dcop "newton=ok newton.later=0:0.35 newton.held=error gmin=error source=error" -case ac_bench.sp] code lines
    list $code [regexp {newton: vds of xdut.xcore.xm1 moved from 0.3000 to 0.3500 V in the ac run; held at the op, ngspice: Error} [lindex $lines 0]]
} -result {1 1}

test dcop-held-deck {the held run is Newton from every node of the judged op} -body {
    dcop "newton=error gmin=ok gmin.later=0:0.35 source=ok" -case ac_bench.sp
    set deck [written dcop_gmin_held.sp]
    list [regexp {\n\.nodeset v\(vdd\)=1.8 v\(vcm\)=0.9 v\(outp\)=0.9 v\(outn\)=0.9 v\(inp\)=0.9 v\(inn\)=0.9\n} $deck] \
        [regexp -all {\n\.nodeset} $deck] [regexp {noopiter} $deck] [regexp {\.nodeset v\(outp\)=0.9\n} $deck]
} -result {1 2 0 0}

test dcop-noise-moved {a noise run away from the op is run again, held at it} -body {
    dcop "newton=ok newton.later=1:0.4 gmin=ok source=ok" -case noise_bench.sp
} -result {0 {{vn_out_uv = 11}}}

test dcop-tran-clean {a tran run that starts at the op and reaches its end gives the figures} -body {
    dcop "newton=ok gmin=ok source=ok" -case tran_bench.sp
} -result {0 {{vd_max = 1} {vout_pp_v = 1}}}

test dcop-tran-start-past {a tran run that starts 10.1 mV from the op is run again, held} -body {
    lindex [dcop "newton=ok newton.start=xdut.xcore.fp:0.9101 gmin=ok source=ok" -case tran_bench.sp] 1 0
} -result {vd_max = 11}

test dcop-tran-start-inside {a tran run that starts 9.9 mV from the op is kept} -body {
    lindex [dcop "newton=ok newton.start=xdut.xcore.fp:0.8901 gmin=ok source=ok" -case tran_bench.sp] 1 0
} -result {vd_max = 1}

test dcop-tran-short {a tran run that stops before its end voids the run} -body {
    lassign [dcop "newton=ok newton.end=8.9e-6 gmin=error source=error" -case tran_bench.sp] code lines
    list $code [regexp {newton: the tran run 'tran 20n 9u' stopped at 8.9e-6 s} [lindex $lines 0]]
} -result {1 1}

test dcop-tran-end-garbled {a tran end that cannot be read voids the run} -body {
    lindex [dcop "newton=ok newton.end=abc gmin=ok source=ok" -case tran_bench.sp] 1 0
} -result {vd_max = 2}

test dcop-tran-uic {a tran from zero (uic) is not held to the op at its start} -body {
    set result [dcop "newton=ok newton.start=xdut.xcore.fp:0 gmin=ok source=ok" -case uic_bench.sp]
    list $result [regexp {dcop_node} [written dcop_newton.sp]]
} -result {{0 {{vd_max = 1} {vout_pp_v = 1}}} 0}

# DECK AND RECORD
test dcop-record {the judged deck is kept as run.sp and its way in dcop.txt} -body {
    dcop "newton=error gmin=ok source=ok"
    list [lrange [split [record] \n] 0 2] [string equal [written run.sp] [written dcop_gmin.sp]] \
        [string equal [written run.log] [written dcop_gmin.log]]
} -result {{{way gmin} {held 0} {vdd 1.8}} 1 1}

test dcop-self-contained {the deck holds the header and includes the cells from where they lie} -body {
    dcop "newton=ok"
    set deck [written run.sp]
    list [regexp {^\* dcop test bench\n\.temp 27\n\.param vdd=1\.8\n\n\.include "\S+/tests/cases/dcop/cells.spice"\n} $deck] \
        [regexp -nocase {\.subckt|noopiter} $deck]
} -result {1 0}

test dcop-cells-in-folder {cells in the run folder are included by their own name} -body {
    dcop "newton=ok" -inrun 1
    regexp {\n\.include "cells.spice"\n} [written run.sp]
} -result 1

test dcop-flat-names {inner nets take the flat names of the extracted cell} -body {
    dcop "newton=ok" -netlist [file join $cases flat.spice]
    regexp -line {^\.nodeset v\(xdut\.xcore_cms\)=0\.9$} [written dcop_newton.sp]
} -result 1

test dcop-hierarchical-names {the schematic keeps its hierarchical names} -body {
    dcop "newton=ok"
    regexp -line {^\.nodeset v\(xdut\.xcore\.cms\)=0\.9$} [written dcop_newton.sp]
} -result 1

test dcop-methods {each way writes its own method before .control} -body {
    dcop "newton=error gmin=error source=ok"
    list [regexp {\.option noopiter\n\.control} [written dcop_gmin.sp]] \
        [regexp {\.option noopiter gminsteps=0\n\.control} [written dcop_source.sp]]
} -result {1 1}

test dcop-devices {the devices are found through the hierarchy with their probes and nets} -body {
    lassign [dcop::netlist [slurp [file join $cases cells.spice]]] cells
    lassign [dcop::netlist "XDUT vdd 0 inp inn outp outn vcm ibias fdota\n"] - top
    lmap device [dcop::devices $cells $top] {list [dict get $device probe] [dict get $device nodes]}
} -result {{@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 {xdut.xcore.fn inp xdut.xcore.tail 0}} {@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8 {xdut.xcore.fp inn xdut.xcore.tail 0}} {@m.xdut.xcore.xm5.msky130_fd_pr__pfet_01v8 {outp xdut.xcore.vbpc xdut.xcore.fp vdd}} {@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8 {xdut.xcore.vbpc xdut.xcore.vbpc vdd vdd}} {@m.xdut.xcore.xd1.msky130_fd_pr__nfet_01v8 {0 0 0 0}}}

# BAD DECKS AND JUDGES
test dcop-ac-before-op {an ac run before the op is an error} -body {
    dcop "" -deck [file join $cases ac_first.sp]
} -result {2 {{dcop: the deck runs ac before its op}}}

test dcop-other-analysis {an analysis other than ac, noise or tran after the op is an error} -body {
    dcop "" -deck [file join $cases dc_after.sp]
} -result {2 {{dcop: the deck runs dc; only ac, noise and tran are judged after the op}}}

test dcop-two-ops {a second op is an error} -body {
    dcop "" -deck [file join $cases two_ops.sp]
} -result {2 {{dcop: the deck runs op more than once, or after another analysis}}}

test dcop-no-op {a deck without an op is an error} -body {
    dcop "" -deck [file join $cases no_op.sp]
} -result {2 {{dcop: the deck runs no op}}}

test dcop-no-control {a deck without a control section is an error} -body {
    dcop "" -deck [file join $cases no_control.sp]
} -result {2 {{dcop: the deck needs one .control section}}}

test dcop-no-figure {a deck that prints no figure is an error} -body {
    dcop "" -deck [file join $cases no_figure.sp]
} -result {2 {{dcop: the deck prints no figure}}}

test dcop-no-device {a deck without a transistor in its cells is an error} -body {
    dcop "" -deck [file join $cases no_device.sp]
} -result {2 {{dcop: the deck instantiates no cell with a transistor}}}

test dcop-judge-unknown {an unknown judge rule is an error} -body {
    dcop "newton=ok" -judge [spill [file join $scratch.judge] "rails 0.05\nnearby {a} {b} 1\n"]
} -result {2 {{dcop: judge line 2: unknown rule 'nearby'}}}

test dcop-judge-missing-rule {a judge file without saturated nets is an error} -body {
    dcop "newton=ok" -judge [spill [file join $scratch.judge] "rails 0.05\nmatch 0.01\n"]
} -result {2 {{dcop: the judge file has no saturated rule}}}

test dcop-judge-bad-number {a judge limit that is no positive number is an error} -body {
    dcop "newton=ok" -judge [spill [file join $scratch.judge] "rails 0.05\nnear {cms} {vcm} -1\nsaturated {tail}\nmatch 0.01\n"]
} -result {2 {{dcop: judge line 2: near takes two lists of nodes and a positive limit in volts}}}

set garbled "rails \x7b0.05\n"
test dcop-judge-garbled {a judge line that is not a list is an error} -body {
    lassign [dcop "newton=ok" -judge [spill [file join $scratch.judge] $garbled]] code lines
    list $code [string match "dcop: judge line 1 is not a list: rails*" [lindex $lines 0]]
} -result {2 1}

test dcop-no-judge {a missing judge file is an error} -body {
    dcop "newton=ok" -judge [file join $cases none.judge]
} -result [list 2 [list "dcop: cannot read [file join $cases none.judge]"]]

# BAD INPUT
test dcop-no-env {outside signoff the script says what is missing} -body {
    dcop "newton=ok" -unset SIGNOFF_HEADER
} -result {2 {{dcop: SIGNOFF_HEADER is not set; signoff runs this script as a command bench}}}

test dcop-bad-vdd {a garbled supply is an error} -body {
    dcop "newton=ok" -vdd 1.8V
} -result {2 {{dcop: SIGNOFF_VDD is '1.8V'}}}

test dcop-no-deck {a missing deck is an error} -body {
    dcop "" -deck [file join $cases none.sp]
} -result [list 2 [list "dcop: cannot read [file join $cases none.sp]"]]

test dcop-usage {one argument is a usage error} -body {
    set code [catch {exec tclsh [file join $root benches dcop.tcl] [file join $cases bench.sp] 2>@1} output]
    list $code [string trim [lindex [split $output \n] 0]]
} -result {1 {dcop: usage: tclsh benches/dcop.tcl JUDGE DECK}}

# REAL NGSPICE
# One kit nfet under a resistor, and the fdota schematic at tt.
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
proc real_header {} {
    global pdk scratch
    file mkdir [file dirname $scratch]
    return [spill $scratch.header.spice ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8 cload=2e-12\n"]
}
set stage [list -netlist [file join $cases stage.spice] -judge [file join $cases stage.judge] -stub 0]

test dcop-real-stage {ngspice's raw file and device states are read and judged} -body {
    lassign [dcop "" {*}$stage -header [real_header] -deck [file join $cases stage.sp]] code lines
    list $code [llength $lines] [regexp {^vout_mv = 1[0-9]{3}\.?[0-9]*$} [lindex $lines 0]] \
        [regexp {^gain = [0-9.]+$} [lindex $lines 1]] [lindex [split [record] \n] 0]
} -result {0 2 1 1 {way newton}}

test dcop-real-stage-triode {a stage whose load pulls it into triode fails on saturation} -body {
    lassign [dcop "" {*}$stage -header [real_header] -deck [file join $cases stage_triode.sp]] code lines
    list $code [regexp {newton: xdut.xm1 \(out in vss vss\) is out of saturation} [lindex $lines 0]]
} -result {1 1}

test dcop-real-stage-moved {an ac run after a change of supply is not the judged op} -body {
    lassign [dcop "" {*}$stage -header [real_header] -deck [file join $cases stage_moved.sp]] code lines
    list $code [regexp {newton: v.s of xdut.xm1 moved from \S+ to \S+ V in the ac run; held at the op, v.s of xdut.xm1 moved} [lindex $lines 0]]
} -result {1 1}

set schematic [file join $root build xschem]
proc fdota_cells {} {
    global schematic scratch
    return [spill $scratch.cells.spice "[slurp [file join $schematic fdota.spice]]\n[slurp [file join $schematic fdota_core.spice]]"]
}

test dcop-real-fdota {the fdota schematic's op bench is judged at tt} -body {
    lassign [dcop "" -stub 0 -header [real_header] -netlist [fdota_cells] -judge [file join $root benches fdota.judge] \
        -deck [file join $schematic bench_op.spice]] code lines
    list $code [llength $lines] [lindex [split [record] \n] 0]
} -result {0 4 {way newton}}

# With its nodesets moved to CMC at VDD and ngspice's own stepping off, ngspice ends in its
# transient op on a point with CMS 30 mV above the outputs' mean, which no solution allows.
test dcop-real-fdota-false {fdota pushed onto a false point by a nodeset at a rail fails} -body {
    set deck [regsub -line {^\.nodeset v\(outp\)=.*$} [slurp [file join $schematic bench_op.spice]] \
        ".nodeset v(xdut.cmc)=1.8\n.option noopiter gminsteps=0 srcsteps=0"]
    lassign [dcop "" -stub 0 -header [real_header] -netlist [fdota_cells] -judge [file join $root benches fdota.judge] \
        -deck [spill $scratch.false.sp $deck]] code lines
    list $code [regexp {newton: cms lies [0-9.]+ mV from the mean of outp, outn, more than 2 mV} [lindex $lines 0]] \
        [regexp {source: cms lies [0-9.]+ mV from the mean of outp, outn} [lindex $lines 0]]
} -result {1 1 1}

cleanupTests
