package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rerun.tcl]

set cases [file join $root tests cases hotgain sim]
set scratch [file join $root build tests rerun]
file delete -force $scratch
file mkdir $scratch

# A run folder of its own with the dcop.txt given.
proc record {text} {
    global scratch
    set folder [file join $scratch record]
    file delete -force $folder
    file mkdir $folder
    rerun::write_text [file join $folder dcop.txt] $text
    return $folder
}

set judge_text [rerun::read_text [file join $root tests cases hotgain judge]]

# JUDGE AND SUPPLY
test judgement-relative {a relative judge path is read from the project's root} -body {
    set judgement [rerun::judgement [record "way newton\nheld 0\nvdd 1.62\njudge tests/cases/hotgain/judge\n"]]
    list [dict get $judgement vdd] [expr {[dict get $judgement judge] eq $judge_text}]
} -result {1.62 1}

test judgement-absolute {an absolute judge path is read as it is} -body {
    set judgement [rerun::judgement [record "vdd 1.8\njudge [file join $root tests cases hotgain judge]\n"]]
    list [dict get $judgement vdd] [expr {[dict get $judgement judge] eq $judge_text}]
} -result {1.8 1}

foreach {name text message} {
    no-judge    "way newton\nvdd 1.8\n"                                     {*/record/dcop.txt names no judge}
    no-vdd      "way newton\njudge tests/cases/hotgain/judge\n"             {*/record/dcop.txt names no vdd}
    bad-vdd     "vdd 1.8V\njudge tests/cases/hotgain/judge\n"               {*/record/dcop.txt gives vdd as '1.8V'}
    zero-vdd    "vdd 0\njudge tests/cases/hotgain/judge\n"                  {*/record/dcop.txt gives vdd as '0'}
    judge-gone  "vdd 1.8\njudge tests/cases/hotgain/none.judge\n"           {cannot read */tests/cases/hotgain/none.judge}
    judge-bad   "vdd 1.8\njudge tests/cases/rerun/unknown.judge\n"          {the judge named in */record/dcop.txt: judge line 2: unknown rule 'nearby'}
} {
    test judgement-$name "a dcop.txt with $name is refused" -body {
        rerun::judgement [record $text]
    } -returnCodes error -match glob -result $message
}

test judgement-missing {a folder without dcop.txt is refused} -body {
    file delete -force [file join $scratch empty]
    file mkdir [file join $scratch empty]
    rerun::judgement [file join $scratch empty]
} -returnCodes error -match glob -result {cannot read */empty/dcop.txt}

# RUN AND JUDGEMENT
proc stand_in {} {
    global cases
    return [rerun::inputs $cases ac ss]
}

test simulate-holds {the stand-in divider reruns and its op holds} -body {
    lassign [stand_in] deck cells init judgement
    set log [rerun::simulate [file join $scratch holds] $deck $cells $init $judgement]
    list [regexp -line {^gain_db = -6.02} $log] [file exists [file join $scratch holds dcop_op.raw]] \
        [file exists [file join $scratch holds run.err]]
} -result {1 1 1}

test simulate-triode {an op with the stage in triode is refused} -body {
    lassign [stand_in] deck cells init judgement
    rerun::simulate [file join $scratch triode] [string map {"VG gate 0 0.5" "VG gate 0 1.3"} $deck] $cells $init $judgement
} -returnCodes error -match glob -result {the operating point of the rerun in */triode does not hold: xdut.xm1 (drain gate vss vss) is out of saturation: *}

test simulate-error {an ngspice error is refused} -body {
    lassign [stand_in] deck cells init judgement
    rerun::simulate [file join $scratch error] [string map {"db(v(out))" "db(v(nowhere))"} $deck] $cells $init $judgement
} -returnCodes error -match glob -result {the operating point of the rerun in */error does not hold: ngspice: Error: *nowhere*}

test simulate-no-device {cells without the transistor that the deck reports are refused} -body {
    lassign [stand_in] deck cells init judgement
    rerun::simulate [file join $scratch no_device] $deck [regsub -line {^XM1 .*$} $cells "RM1 drain 0 10k"] $init $judgement
} -returnCodes error -match glob -result {the operating point of the rerun in */no_device does not hold: ngspice: Error: no such device or model name m.xdut.xm1.*}

test simulate-figure-garbled {a figure that is no number is refused} -body {
    lassign [stand_in] deck cells init judgement
    rerun::simulate [file join $scratch figure] [string map {{echo "gain_db = $&gdb"} {echo "gain_db = none"}} $deck] \
        $cells $init $judgement
} -returnCodes error -match glob -result {the operating point of the rerun in */figure does not hold: ngspice printed 'gain_db = none'}

test simulate-no-figure {a deck that dcop.tcl cannot judge is refused} -body {
    lassign [stand_in] deck cells init judgement
    rerun::simulate [file join $scratch no_figure] [string map {{echo "gain_db = $&gdb"} {}} $deck] $cells $init $judgement
} -returnCodes error -match glob -result {cannot judge the rerun in */no_figure: the deck prints no figure}

foreach {name map} {
    no-include   {{.include "cells.spice"} {}}
    two-includes {{.include "cells.spice"} ".include \"cells.spice\"\n.include \"cells.spice\""}
} {
    test simulate-$name "a deck with $name of its cells is refused" -body {
        lassign [stand_in] deck cells init judgement
        rerun::simulate [file join $scratch $name] [string map $map $deck] $cells $init $judgement
    } -returnCodes error -result {the deck does not include cells.spice exactly once}
}

cleanupTests
