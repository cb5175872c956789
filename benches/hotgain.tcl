source [file join [file dirname [file normalize [info script]]] rerun.tcl]

# XHIGH_PO BODY AT TEMPERATURE
# ngspice drops the kit's resbody model card (tc1, tc2, tnom 25) from the behavioural body
# resistor, so its factor is applied here. The body is linear in leff = l - 0.0592, so each
# segment's length is scaled about that offset, and the heads keep their values. The segment
# capacitance follows l as well, which leaves only gain_db of the hot run worth reading.
namespace eval hotgain {
    namespace import ::rerun::*
    variable factor {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(%1$s - 25) + 2.7e-6*(%1$s - 25)*(%1$s - 25)}
    variable leff_offset 0.0592
}

proc hotgain::temperature {deck} {
    set found [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $deck]
    if {[llength $found] != 2} {
        fail "the deck needs exactly one .temp line"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        fail "'.temp $value' is not one temperature"
    }
    return $value
}

# Returns the cells with every xhigh_po_0p35 segment shortened, and fails on a segment without l=.
proc hotgain::shorten {cells} {
    variable leff_offset
    set lines {}
    set count 0
    foreach line [split $cells \n] {
        if {[regexp {^X\S*\s.*\ssky130_fd_pr__res_xhigh_po_0p35(\s|$)} $line]} {
            if {![regexp -nocase {^(.*\sl=)([0-9.]+(?:e[-+]?[0-9]+)?)(\s.*)?$} $line -> head length tail]} {
                fail "no length in '$line'"
            }
            set line "$head{$leff_offset+tempco_factor*($length-$leff_offset)}$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "no sky130_fd_pr__res_xhigh_po_0p35 segment in the cells"
    }
    return [list [join $lines \n] $count]
}

proc hotgain::heat {deck} {
    variable factor
    set temp [temperature $deck]
    set params ".param tempco_factor = {[format $factor $temp]}\n.csparam tempco_factor = {tempco_factor}"
    regsub -line {^\.temp\s.*$} $deck "&\n$params" deck
    if {[regsub -all -line {^\.endc\s*$} $deck "echo \"tempco_factor = \$\\&tempco_factor\"\n&" deck] != 1} {
        fail "the deck needs exactly one .endc line"
    }
    return $deck
}

proc hotgain::figure {log name} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "ngspice printed no single $name"
    }
    return [lindex $found 1]
}

proc hotgain::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh benches/hotgain.tcl SIGNOFF_SIM_FOLDER CORNER RUN_FOLDER"
    }
    lassign $arguments sim corner run
    lassign [inputs $sim ac $corner] deck cells init judgement
    lassign [shorten $cells] hot_cells count

    # RUN FOLDERS
    # Both runs are made in a fresh folder, which replaces the last one only when both succeed.
    # Each run's operating point is judged with its own cells.
    set fresh $run.new
    file delete -force $fresh
    foreach {mode run_deck run_cells} [list plain $deck $cells hot [heat $deck] $hot_cells] {
        set logs($mode) [simulate [file join $fresh $mode] $run_deck $run_cells $init $judgement]
    }
    set plain [figure $logs(plain) gain_db]
    set hot [figure $logs(hot) gain_db]
    set factor [figure $logs(hot) tempco_factor]
    file delete -force $run
    file rename $fresh $run

    puts [format "plain %s: gain_db=%.3f" $corner $plain]
    puts [format "hotgain %s: gain_db=%.3f, tempco_factor=%.4f, segments=%d" $corner $hot $factor $count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rerun::command hotgain hotgain::main $argv
}
