# Shared by the stand_in.tcl scripts of tests/cases: runs a stand-in bench through
# benches/dcop.tcl from the project's root, as signoff runs a command bench, and keeps what a
# signoff sim folder holds of it (spec/BENCH/CORNER with run.sp, cells.spice and dcop.txt, and
# spice/.spiceinit).

# STAND-IN NFET
# The kit's models take about 5 s to load. This subcircuit carries the kit's names, so that
# dcop.tcl finds the device and probes msky130_fd_pr__nfet_01v8 inside it, but holds a level-1
# MOSFET (200 uA/V^2, 0.3 V threshold, W = L).
set standin_nfet {* stand-in of the kit's nfet_01v8 with a level-1 MOSFET inside, for fast tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.model standin_nmos nmos level=1 vto=0.3 kp=200u
.ends
}

set fixture_root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Writes the bench at DECK (relative to the root), runs it through dcop.tcl with the judge at
# JUDGE (relative to the root) and fills FOLDER as signoff leaves a sim folder.
proc signoff_folder {folder bench corner deck bench_text cells header judge vdd} {
    global env fixture_root
    set root $fixture_root
    set case [file tail [file dirname $folder]]
    set scratch [file join $root build tests stand_in $case [file tail $folder]]
    file delete -force $scratch
    file mkdir $scratch
    set written "* written by tests/cases/$case/stand_in.tcl"
    set cells "$written\n$cells"
    set lines [split $bench_text \n]
    spill [file join $root $deck] [join [linsert $lines 1 $written] \n]
    spill [file join $scratch cells.spice] $cells
    spill [file join $scratch header.spice] $header

    set here [pwd]
    cd $root
    set env(SIGNOFF_HEADER) [file join $scratch header.spice]
    set env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
    set env(SIGNOFF_DIR) $scratch
    set env(SIGNOFF_VDD) $vdd
    set failed [catch {exec tclsh benches/dcop.tcl $judge $deck 2>@1} output]
    cd $here
    if {$failed} {
        error "dcop.tcl failed on $deck: $output"
    }

    # dcop.txt names the deck by its path on this machine; the fixture names it from the root
    set record [regsub -line {^deck .*$} [slurp [file join $scratch dcop.txt]] "deck $deck"]
    set run [file join $folder spec $bench $corner]
    file delete -force $folder
    spill [file join $run run.sp] [slurp [file join $scratch run.sp]]
    spill [file join $run cells.spice] $cells
    spill [file join $run dcop.txt] $record
    spill [file join $folder spice .spiceinit] "set num_threads=1\n"
    return $output
}
