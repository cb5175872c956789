package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hotgain.tcl]

set cases [file join $root tests cases hotgain]
set scratch [file join $root build tests hotgain]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [hotgain::read_text [file join $cases $name]]
}

proc run {args} {
    global root
    set code [catch {exec tclsh [file join $root benches hotgain.tcl] {*}$args 2>@1} output options]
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
    set path [file join $copy spec ac ss $file]
    hotgain::write_text $path [string map $map [hotgain::read_text $path]]
    return $copy
}

proc kept_folder {name} {
    global scratch
    set run [file join $scratch $name]
    file mkdir $run
    close [open [file join $run marker] w]
    return $run
}

# SHORTENED SEGMENTS
test shorten-1 {every 0p35 segment is shortened, other devices are not} -body {
    lassign [hotgain::shorten [case cells.spice]] cells count
    list $count [lsearch -all -inline [split $cells \n] X*]
} -result {3 {{X14 net_a net_b VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+tempco_factor*(113-0.0592)}} {X17 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+tempco_factor*(113-0.0592)}} {X20 net_b CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L={0.0592+tempco_factor*(56.5-0.0592)} mult=1} {X21 net_c net_d VSS sky130_fd_pr__res_xhigh_po_0p69 l=113} {X22 net_c net_d VSS sky130_fd_pr__nfet_01v8 ad=0 l=1}}}

foreach {name file message} {
    no-length       cells_no_length.spice       {no length in 'X15 *}
    garbled-length  cells_garbled_length.spice  {no length in 'X14 *}
    none            cells_none.spice            {no sky130_fd_pr__res_xhigh_po_0p35 segment*}
} {
    test shorten-$name "$file is refused" -body {
        hotgain::shorten [case $file]
    } -returnCodes error -match glob -result $message
}

# HOT DECK
test heat-1 {the factor follows the deck's temperature and is printed before .endc} -body {
    set lines [split [hotgain::heat [case deck.sp]] \n]
    list [lrange $lines 1 3] [lrange $lines end-3 end-2]
} -result {{{.temp 125} {.param tempco_factor = {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(125 - 25) + 2.7e-6*(125 - 25)*(125 - 25)}} {.csparam tempco_factor = {tempco_factor}}} {{echo "tempco_factor = $&tempco_factor"} .endc}}

foreach {name file message} {
    no-temp       deck_no_temp.sp       {*exactly one .temp line*}
    two-temp      deck_two_temp.sp      {*exactly one .temp line*}
    garbled-temp  deck_garbled_temp.sp  {'.temp hot' is not one temperature}
    no-endc       deck_no_endc.sp       {*exactly one .endc line*}
} {
    test heat-$name "$file is refused" -body {
        hotgain::heat [case $file]
    } -returnCodes error -match glob -result $message
}

# FIGURES FROM THE LOG
test figure-1 {gain_db is read from the meas line} -body {
    hotgain::figure [case log.txt] gain_db
} -result 6.742577e+01

foreach {name file} {
    missing  log_no_gain.txt
    garbled  log_garbled.txt
    twice    log_twice.txt
} {
    test figure-$name "$file is refused" -body {
        hotgain::figure [case $file] gain_db
    } -returnCodes error -result {ngspice printed no single gain_db}
}

# WHOLE RUN
test run-1 {a divider with a stand-in segment reads the plain and the shortened gain} -body {
    lassign [run [file join $cases sim] ss [file join $scratch divider]] status output
    set ratio [expr {113.0 / (113 + 0.0592 + 0.765 * (113 - 0.0592))}]
    list $status $output [format %.3f [expr {20 * log10($ratio)}]]
} -result {0 {plain ss: gain_db=-6.021
hotgain ss: gain_db=-4.936, tempco_factor=0.7650, segments=1} -4.936}

test run-2 {a run that prints no gain exits 2 and keeps the last run folder} -body {
    set run [file join $scratch kept]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run [file join $cases sim_broken] ss $run] status output
    list $status $output [file exists [file join $run marker]]
} -result {2 {hotgain: ngspice printed no single gain_db} 1}

# JUDGED OPERATING POINT
test run-triode {a rerun whose stage is in triode exits 2 and keeps the last run folder} -body {
    set sim [copy_sim triode run.sp {"VG gate 0 0.5" "VG gate 0 1.3"}]
    set run [kept_folder kept_triode]
    lassign [run $sim ss $run] status output
    list $status [string match "hotgain: the operating point of the rerun in */plain does not hold:\
        xdut.xm1 (drain gate vss vss) is out of saturation: *" $output] [file exists [file join $run marker]]
} -result {2 1 1}

test run-hot-judged {the shortened run is judged too: its output leaves the plain run's 0.5 V} -body {
    set judge [file join $scratch near.judge]
    hotgain::write_text $judge "rails 0.05\nnear {out} {gate} 0.01\nsaturated {drain}\nmatch 0.01\n"
    set sim [copy_sim near dcop.txt [list "judge tests/cases/hotgain/judge" "judge $judge"]]
    lassign [run $sim ss [file join $scratch near_run]] status output
    list $status [string match "hotgain: the operating point of the rerun in */hot does not hold:\
        out lies 66.5 mV from gate, more than 10 mV" $output]
} -result {2 1}

test run-no-record {a signoff folder without dcop.txt exits 2} -body {
    set sim [copy_sim no_record run.sp {}]
    file delete [file join $sim spec ac ss dcop.txt]
    lassign [run $sim ss [file join $scratch absent]] status output
    list $status [string match "hotgain: cannot read */no_record/spec/ac/ss/dcop.txt" $output]
} -result {2 1}

test run-3 {a missing signoff folder exits 2} -body {
    lindex [run [file join $cases no_such_sim] ss [file join $scratch absent]] 0
} -result 2

test run-4 {a missing corner exits 2} -body {
    lindex [run [file join $cases sim] ss_low_rc [file join $scratch absent]] 0
} -result 2

test run-5 {a wrong number of arguments exits 2} -body {
    lindex [run [file join $cases sim] ss] 0
} -result 2

cleanupTests
