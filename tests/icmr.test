package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches icmr.tcl]

set cases [file join $root tests cases icmr]
set scratch [file join $root build tests icmr]
file delete -force $scratch
file mkdir $scratch

proc run {args} {
    global root
    set code [catch {exec tclsh [file join $root benches icmr.tcl] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# A copy of the stand-in signoff folder with one of its files changed by a string map.
proc copy_sim {name file map} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy [file join $cases sim] $copy
    set path [file join $copy spec op tt $file]
    icmr::write_text $path [string map $map [icmr::read_text $path]]
    return $copy
}

# The figures of a run's first line as a dict.
proc figures {output} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=([^,\s]+)} [lindex [split $output \n] 0]] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance ? "ok" : "$value is not $target"}
}

proc end_of {figures side} {
    list [dict get $figures ${side}_end] [dict get $figures ${side}_first] [dict get $figures ${side}_device]
}

# DECK
set deck "* op\n.include cells.spice\nVFBP inn outp 0\nVFBN inp outn 0\n.nodeset v(inp)=0.9 v(tail)=0.4\n.control\nop\n.endc\n.end\n"

test shifted-1 {both feedback sources carry the shift} -body {
    lsearch -all -inline -regexp [split [icmr::shifted $deck -0.255] \n] {^VFB}
} -result {{VFBP inn outp -0.255} {VFBN inp outn -0.255}}

foreach {name map message} {
    no-vfbp    {"VFBP inn outp 0\n" ""}                          {the deck needs exactly one line 'VFBP inn outp VALUE'}
    two-vfbn   {"VFBN inp outn 0\n" "VFBN inp outn 0\nVFBN inp outn 0\n"} {the deck needs exactly one line 'VFBN inp outn VALUE'}
    swapped    {"VFBP inn outp" "VFBP outp inn"}                 {the deck needs exactly one line 'VFBP inn outp VALUE'}
    shifted    {"VFBN inp outn 0" "VFBN inp outn 0.1"}           {VFBN carries '0.1' in the deck, not the 0 V of the op bench}
    garbled    {"VFBP inn outp 0" "VFBP inn outp zero"}          {VFBP carries 'zero' in the deck, not the 0 V of the op bench}
} {
    test shifted-$name "a deck with $name feedback sources is refused" -body {
        icmr::shifted [string map $map $deck] 0.1
    } -returnCodes error -result $message
}

test held-1 {the deck's nodesets give way to every node of the point} -body {
    lsearch -all -inline -regexp [split [icmr::held $deck {inp 0.65 xdut.tail 0.2}] \n] {^\.(nodeset|control)}
} -result {{.nodeset v(inp)=0.65 v(xdut.tail)=0.2} .control}

test held-no-control {a deck without .control is refused} -body {
    icmr::held [string map {".control\n" ""} $deck] {inp 0.65}
} -returnCodes error -result {the deck needs exactly one .control line}

# ROLES
proc device {type drain source} {
    dict create name x type $type nets [list $drain gate $source vss]
}

test role-1 {roles follow the nets of the channel, either way round} -body {
    lmap item {
        {n fn tail} {n tail fp} {n tail vss} {p outp fp} {p fn outn} {n outn xn} {n xp outp}
        {p fp vdd} {n xp vss} {n cmt vss} {n tail tail} {p fp fp}
    } {icmr::role [device {*}$item]}
} -result {input_pair input_pair tail pmos_cascode pmos_cascode nmos_cascode nmos_cascode {} {} {} {} {}}

test role-flat {the extracted cell's pieces and prefixes name the nets} -body {
    lmap item {
        {n xcore_fn__a_1_2t3 xcore_tail__a_4_5t6} {n xcore_tail__a_4_5t6 VSS__label1xt2} {p xcore_outp xcore_fp__a_7}
    } {icmr::role [device {*}$item]}
} -result {input_pair tail pmos_cascode}

test cast-missing {cells without a tail are refused} -body {
    icmr::cast [list [device n fn tail] [device p outp fp] [device n outn xn]]
} -returnCodes error -result {the cells hold no device of the tail}

# FIRST OUT
test first-out-second {of two devices past saturation the one whose margin crosses zero first leaves first} -body {
    icmr::first_out {0.004 0.001 0.3} {-0.001 -0.004 0.2}
} -result {1 0.2}

test first-out-first {the same two devices in the other order} -body {
    icmr::first_out {0.001 0.004 0.3} {-0.004 -0.001 0.2}
} -result {0 0.2}

test first-out-tie {of two devices that cross together the first listed is taken} -body {
    icmr::first_out {0.002 0.002} {-0.002 -0.002}
} -result {0 0.5}

test first-out-zero {a margin of exactly zero is still in saturation} -body {
    icmr::first_out {0.003 0.003} {0.0 -0.001}
} -result {1 0.75}

test first-out-none {two points with every device in saturation are refused} -body {
    icmr::first_out {0.003 0.003} {0.001 0.0}
} -returnCodes error -result {no device leaves saturation between the two points}

test margins-garbled {a device report that is no number is refused} -body {
    set devices [list [dict create name xdut.xm0 type n nets {tail nb vss vss}]]
    icmr::margins "dcop_dev op 0 0.2 abc 0.5 0\n" $devices tail
} -returnCodes error -result {the log reports xdut.xm0 as '0 0.2 abc 0.5 0'}

test margins-missing {a log without the device reports is refused} -body {
    set devices [list [dict create name xdut.xm0 type n nets {tail nb vss vss}]]
    icmr::margins "vocm_err_mv = 0\n" $devices tail
} -returnCodes error -result {the log does not report every device after the op run}

# WHOLE RUN
# The stand-in's tail leaves saturation at 0.6414 V and its PMOS cascodes at 0.587 V; its NMOS
# cascodes leave at 1.5383 V and its pair at 1.683 V.
test run-1 {the tail ends the range below and the NMOS cascode above} -body {
    lassign [run [file join $cases sim] tt [file join $scratch stand_in]] status output
    set figures [figures $output]
    list $status [near [dict get $figures icmr_low_v] 0.6414 0.002] [end_of $figures low] \
        [near [dict get $figures icmr_high_v] 1.5383 0.002] [end_of $figures high] \
        [dict get $figures low_room_mv] [dict get $figures step_mv] \
        [file exists [file join $scratch stand_in points.txt]]
} -result {0 ok {saturation tail xdut.xm0} ok {saturation nmos_cascode xdut.xm7} 258.5 5 1}

test run-low-cascode-first {with a smaller tail current the PMOS cascode leaves first below} -body {
    set sim [copy_sim low_cascode cells.spice {"VNB nb vss 0.5" "VNB nb vss 0.45"}]
    set figures [figures [lindex [run $sim tt [file join $scratch low_cascode_run]] 1]]
    list [near [dict get $figures icmr_low_v] 0.587 0.002] [end_of $figures low]
} -result {ok {saturation pmos_cascode xdut.xm5}}

test run-high-pair-first {with the NMOS cascodes' gates following less the pair leaves first above} -body {
    set sim [copy_sim high_pair cells.spice {"vcm inp vcm 0.47" "vcm inp vcm 0.25" "vcm inn vcm 0.47" "vcm inn vcm 0.25"}]
    set figures [figures [lindex [run $sim tt [file join $scratch high_pair_run]] 1]]
    list [near [dict get $figures icmr_high_v] 1.683 0.002] [end_of $figures high]
} -result {ok {saturation input_pair xdut.xm1}}

# At 1.8 V of input the NMOS cascode keeps 75 mV over its VDSAT and the pair 100 mV.
test run-rail {a range that reaches the supply ends a step before the rail} -body {
    set sim [copy_sim rail cells.spice {"vcm inp vcm 0.47" "vcm inp vcm 0.25" "vcm inn vcm 0.47" "vcm inn vcm 0.25"
        "fp vss 1.383" "fp vss 1.6" "fn vss 1.383" "fn vss 1.6"}]
    set figures [figures [lindex [run $sim tt [file join $scratch rail_run]] 1]]
    list [dict get $figures icmr_high_v] [end_of $figures high] [dict get $figures high_margin_mv]
} -result {1.8000 {rail nmos_cascode xdut.xm7} 75.0}

# The outputs fall by 0.04 V/V of the inputs' rise above VCM, so the inputs move less than the
# shift, by 36 mV at 1.8 V.
test run-rail-drift {the rail is judged from the inputs of the last point, not from the shift} -body {
    set sim [copy_sim rail_drift cells.spice {"vcm inp vcm 0.47" "vcm inp vcm 0.25" "vcm inn vcm 0.47" "vcm inn vcm 0.25"
        "fp vss 1.383" "fp vss 1.6" "fn vss 1.383" "fn vss 1.6"
        "EOP outp vss vcm vss 1" "BOP outp vss V = v(vcm) - 0.04 * (v(inn) - v(vcm))"
        "EON outn vss vcm vss 1" "BON outn vss V = v(vcm) - 0.04 * (v(inp) - v(vcm))"}]
    set figures [figures [lindex [run $sim tt [file join $scratch rail_drift_run]] 1]]
    list [dict get $figures high_end] [near [dict get $figures icmr_high_v] 1.7975 0.0025] [dict get $figures high_vocm_mv]
} -result {rail ok -35.96}

# CMS leaves VCM by 1 V/V below 0.693 V of input, so the near rule fails from 0.643 V on.
test run-judge {an op off the judge's near rule ends the range at the last point that held} -body {
    set sim [copy_sim judge cells.spice {"ECMS cms vss vcm vss 1" "BCMS cms vss V = v(vcm) + max(0, 0.693 - v(inp))"}]
    lassign [run $sim tt [file join $scratch judge_run]] status output
    set figures [figures $output]
    list $status [dict get $figures icmr_low_v] [end_of $figures low] [dict get $figures low_margin_mv] \
        [lindex [split $output \n] 1]
} -result {0 0.6450 {judge tail xdut.xm0} 3.5 {icmr tt: low end at a shift of -260 mV: cms lies 53.0 mV from vcm, more than 50 mV}}

test run-void {a point beyond the rails within the fine steps exits 2 and keeps the last run folder} -body {
    set sim [copy_sim void cells.spice {"VNB9 nb9 vss 0.4" "VNB9 nb9 vss 0.4\nBBAD bad vss V = v(inp) < 0.7 ? 2.5 : 0.5"}]
    set run [file join $scratch kept_void]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run $sim tt $run] status output
    list $status $output [file exists [file join $run marker]]
} -result {2 {icmr: the rerun at a shift of -205 mV is no operating point: xdut.bad lies at 2.5 V, beyond 0.05 V of the rails} 1}

foreach {name map message} {
    sink  {"VNB9 nb9 vss 0.4" "VNB9 nb9 vss 0.8"}
          {icmr: the rerun of the op bench's own point does not hold: xdut.xm9 (xp nb9 vss vss) is out of saturation: |vds| 0.2000 V under vdsat 0.5000 V}
    tail  {"VNB nb vss 0.5" "VNB nb vss 0.75"}
          {icmr: at the op bench's own point a device of the pair, tail or cascodes is out of saturation by 150.0 mV}
} {
    test run-origin-$name "an op bench whose own point has the $name out of saturation exits 2" -body {
        set sim [copy_sim origin_$name cells.spice $map]
        run $sim tt [file join $scratch origin_run]
    } -result [list 2 $message]
}

test run-no-tail {cells without a tail exit 2} -body {
    set sim [copy_sim no_tail cells.spice {"XM0 tail nb vss vss sky130_fd_pr__nfet_01v8" "IM0 tail vss 4u"}]
    run $sim tt [file join $scratch no_tail_run]
} -result {2 {icmr: the cells hold no device of the tail}}

test run-no-vfb {a deck without VFBP exits 2} -body {
    set sim [copy_sim no_vfb run.sp {"VFBP inn outp 0" "RFBP inn outp 1"}]
    run $sim tt [file join $scratch no_vfb_run]
} -result {2 {icmr: the deck needs exactly one line 'VFBP inn outp VALUE'}}

test run-no-record {a signoff folder without dcop.txt exits 2} -body {
    set sim [copy_sim no_record run.sp {}]
    file delete [file join $sim spec op tt dcop.txt]
    lassign [run $sim tt [file join $scratch absent]] status output
    list $status [string match "icmr: cannot read */no_record/spec/op/tt/dcop.txt" $output]
} -result {2 1}

test run-garbled-record {a dcop.txt with a garbled supply exits 2} -body {
    set sim [copy_sim garbled_record dcop.txt {"vdd 1.8" "vdd 1.8V"}]
    lassign [run $sim tt [file join $scratch absent]] status output
    list $status [string match "icmr: */garbled_record/spec/op/tt/dcop.txt gives vdd as '1.8V'" $output]
} -result {2 1}

test run-no-corner {a corner that the signoff folder lacks exits 2} -body {
    lindex [run [file join $cases sim] ss [file join $scratch absent]] 0
} -result 2

test run-no-folder {a missing signoff folder exits 2} -body {
    lindex [run [file join $cases no_such_sim] tt [file join $scratch absent]] 0
} -result 2

test run-usage {a wrong number of arguments exits 2} -body {
    run [file join $cases sim] tt
} -result {2 {icmr: usage: tclsh benches/icmr.tcl SIGNOFF_FOLDER CORNER RUN_FOLDER}}

cleanupTests
