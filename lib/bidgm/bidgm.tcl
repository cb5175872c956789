package provide bidgm 0.1

namespace eval bidgm {
    variable dir [file dirname [info script]]
    variable commands {
        antenna    {check the antenna rules of one cell of a GDS with Magic}
        bench      {run every bench that a row uses through signoff sim and print the margins}
        crosscheck {check bench figures of one corner against a second method and the hand values}
        guard      {check the P+ ring of the input pair and the end dummies of every row}
        help       {list the commands, or show one command's usage (help COMMAND)}
        layout     {draw a sized block in Magic}
        lut        {build, read and plot the transistor lookup tables}
        predict    {compare forward table reads and the predictions of a .par with ngspice}
        sch        {write xschem schematics, symbols and benches from a .par}
        signoff    {run signoff on a block and print its verdict and the pending list}
        size       {size a block from the lookup tables}
    }

    # USAGE
    # Every option of each command; bidgm help COMMAND and COMMAND -h print it.
    variable usage {
        antenna {
            "bidgm antenna -gds FILE -cell CELL"
            "  -gds FILE      GDS that holds the cell"
            "  -cell CELL     cell to check with Magic's antennacheck and the sky130A rules"
        }
        bench {
            "bidgm bench all -corners {CORNER ...} -mc N ?-seed N? ?-config FILE? ?-out DIR? ?-jobs N?"
            "  -corners LIST  corners of the configuration to run"
            "  -mc N          mismatch samples of the rows that have samples (0: every bench once)"
            "  -seed N        first seed of the samples, required when -mc is above 0"
            "  -config FILE   sign-off configuration (default signoff/ota.toml)"
            "  -out DIR       run folders and tables (default build/bench)"
            "  -jobs N        cores that signoff sim may use (default 4)"
        }
        crosscheck {
            "bidgm crosscheck -ac FILE -loop FILE -hot FILE -hand FILE ?-corner NAME? ?-pending FILE?"
            "  -ac FILE       output of signoff sim of the ac bench"
            "  -loop FILE     output of signoff sim of the loop bench"
            "  -hot FILE      output of make hotgain"
            "  -hand FILE     hand values (spec/fdota_tool_hand.txt)"
            "  -corner NAME   corner of the ac and loop runs (default tt)"
            "  -pending FILE  pending list whose bidgm:miss rows may fail"
        }
        guard {
            "bidgm guard -gds FILE -cell CELL ?-ports {INP INN}? ?-pending FILE?"
            "  -gds FILE      GDS that holds the cell"
            "  -cell CELL     cell to check"
            "  -ports LIST    labels of the input pair's gates (default INP INN)"
            "  -pending FILE  pending list; a failure listed as bidgm:layout:guard/CELL exits 0"
        }
        help {
            "bidgm help ?COMMAND?"
        }
        layout {
            "bidgm layout ota -style centroid ?-par FILE? ?-out DIR?"
            "  -style NAME    floorplan style, required (centroid)"
            "  -par FILE      sizes to draw (default build/ota.par)"
            "  -out DIR       build folder for layout/, gds/ and lef/ (default build)"
        }
        lut {
            "bidgm lut build -dev {DEVICE ...} -L {L ...} -corners {CORNER ...} ?-switch? ?-narrow? ?-replace? ?-jobs N? ?-dir DIR? ?-limits FILE?"
            "bidgm lut lookup DEVICE CORNER -L L ?-W W? (-vgs V | -gmid G | -idw A) -vds V ?-vsb V? ?-dir DIR? FIGURE"
            "bidgm lut plot DEVICE CORNER -out FILE.png ?-vds V? ?-vsb V? ?-dir DIR?"
            "  -dev LIST      devices (nfet_01v8 pfet_01v8)"
            "  -L LIST        channel lengths in um (0.15 to 20), merged into tables already built"
            "  -corners LIST  corners of the limits file"
            "  -switch        add the tables of the CTIA switches at L = 0.15 um with deep body bias"
            "  -narrow        the tables of 1 um fingers for the cascode bias diodes, which every build writes"
            "  -replace       write every table anew instead of merging new lengths into it"
            "  -jobs N        ngspice runs at once (default: the cores)"
            "  -dir DIR       table folder (default build/lut)"
            "  -limits FILE   limits file that names the corners (default signoff/ota.limits.toml)"
            "  -W W           finger width of the table to read (default 10 um)"
            "  -vgs, -gmid, -idw  the gate bias, or gm/ID or id/W on the strong-inversion side"
            "  -vds, -vsb     drain and body bias in volts"
            "  FIGURE         id_w, gmid, gmgds, ft, cgg_w or vgs"
        }
        predict {
            "bidgm predict ?-only forward|block? ?-par FILE? ?-pending FILE? ?-lut DIR? ?-dir DIR?"
            "  -only WHAT     forward table reads alone, or the .par alone"
            "  -par FILE      .par whose predictions are compared (required unless -only forward)"
            "  -pending FILE  pending list whose bidgm:predict rows are listed misses"
            "  -lut DIR       table folder (default build/lut)"
            "  -dir DIR       run folders (default build/predict)"
        }
        sch {
            "bidgm sch PAR ?-out DIR? ?-netlist? ?-svg?"
            "  PAR            .par to draw"
            "  -out DIR       folder of the views (default xschem, the committed views)"
            "  -netlist       netlist each view with xschem"
            "  -svg           write a picture of each schematic"
        }
        signoff {
            "bidgm signoff BLOCK ?-config FILE? ?-pending FILE?"
            "  BLOCK          block of signoff/BLOCK.toml (ota)"
            "  -config FILE   sign-off configuration (default signoff/BLOCK.toml)"
            "  -pending FILE  pending list printed after the verdict (default signoff/pending)"
        }
        size {
            "bidgm size fdota -spec FILE -out FILE.par ?-limits FILE? ?-dir DIR?"
            "bidgm size ctia -ota FILE.par -cf CAP -out FILE.par"
            "  -spec FILE     sizing choices (spec/ctia_ota.tcl)"
            "  -out FILE.par  sizes, bias points and predictions; the equations go beside it"
            "  -limits FILE   limits file (default signoff/ota.limits.toml)"
            "  -dir DIR       table folder (default build/lut)"
        }
    }
}

source [file join $bidgm::dir limits.tcl]
source [file join $bidgm::dir antenna.tcl]
source [file join $bidgm::dir bench.tcl]
source [file join $bidgm::dir crosscheck.tcl]
source [file join $bidgm::dir guard.tcl]
source [file join $bidgm::dir lut.tcl]
source [file join $bidgm::dir predict.tcl]
source [file join $bidgm::dir worst.tcl]
source [file join $bidgm::dir size_fdota.tcl]
source [file join $bidgm::dir schematic.tcl]
source [file join $bidgm::dir layout.tcl]
source [file join $bidgm::dir signoff.tcl]

# Errors meant for the user are raised with -errorcode BIDGM and printed on one line.
proc bidgm::fail {message} {
    return -code error -errorcode BIDGM $message
}

# Exit status of a program that exec ran under catch, from catch's code, message and options:
# 0, the program's own status, or a failure when it did not run at all.
proc bidgm::exit_status {program code message details} {
    if {!$code} {
        return 0
    }
    set errorcode [dict get $details -errorcode]
    if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
        fail "cannot run $program: $message"
    }
    return [lindex $errorcode 2]
}

# The text of a file; a missing or unreadable file fails with message, or "cannot read PATH".
proc bidgm::read_text {path {message ""}} {
    if {![file readable $path] || [catch {open $path} handle]} {
        fail [expr {$message eq "" ? "cannot read $path" : $message}]
    }
    set text [read $handle]
    close $handle
    return $text
}

proc bidgm::root {} {
    variable dir
    return [file dirname [file dirname $dir]]
}

# A list typed in braces reaches argv split at its spaces ({0.5, 1, 2}); join it again. Braces
# nest, so a group ends where its depth returns to zero.
proc bidgm::regroup {words} {
    set result {}
    set group {}
    set depth 0
    foreach word $words {
        set opened [regexp -all {\{} $word]
        set closed [regexp -all {\}} $word]
        if {$depth == 0 && [string index $word 0] ne "\{"} {
            lappend result $word
            continue
        }
        lappend group $word
        incr depth [expr {$opened - $closed}]
        if {$depth < 0} {
            fail "a closing brace in '$word' has no opening one"
        }
        if {$depth == 0} {
            lappend result [string range [join $group " "] 1 end-1]
            set group {}
        }
    }
    if {$depth > 0} {
        fail "an opening brace has no closing one"
    }
    return $result
}

# Splits words into options and positional words. allowed: {-name default ...}, a default of
# the word 'flag' marks an option without a value.
proc bidgm::options {words allowed} {
    set options {}
    foreach {name default} $allowed {
        dict set options $name [expr {$default eq "flag" ? 0 : $default}]
    }
    set positional {}
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[regexp {^-[A-Za-z]} $word]} {
            if {![dict exists $allowed $word]} {
                fail "unknown option '$word'"
            }
            if {[dict get $allowed $word] eq "flag"} {
                dict set options $word 1
                continue
            }
            incr index
            if {$index >= [llength $words]} {
                fail "option $word needs a value"
            }
            dict set options $word [lindex $words $index]
        } else {
            lappend positional $word
        }
    }
    return [list $options $positional]
}

proc bidgm::help {{command ""}} {
    variable commands
    variable usage
    if {$command ne ""} {
        puts [join [dict get $usage $command] \n]
        return
    }
    puts "usage: bidgm COMMAND ?options? (bidgm help COMMAND, or COMMAND -h, for its options)"
    foreach {name about} $commands {
        puts [format "  %-11s %s" $name $about]
    }
}

# A word that asks for help: -h, --help, or help as the command's first word.
proc bidgm::asks_help {arguments} {
    return [expr {[lindex $arguments 0] eq "help" || [lsearch -exact $arguments -h] >= 0
        || [lsearch -exact $arguments --help] >= 0 || [lsearch -exact $arguments -help] >= 0}]
}

proc bidgm::main {argv} {
    variable commands
    if {[llength $argv] == 0} {
        help
        return 2
    }
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {![dict exists $commands $command]} {
        puts stderr "bidgm: unknown command '$command' (bidgm help lists them)"
        return 2
    }
    if {$command eq "help"} {
        if {[lindex $arguments 0] in {-h --help -help}} {
            set arguments help
        }
        if {[llength $arguments] > 1 || ([llength $arguments] && ![dict exists $commands [lindex $arguments 0]])} {
            puts stderr "bidgm help: no command '[join $arguments]' (bidgm help lists them)"
            return 2
        }
        help [lindex $arguments 0]
        return 0
    }
    if {[asks_help $arguments]} {
        help $command
        return 0
    }

    # An error of ours is one line with exit status 2. Anything else is a fault of the tool,
    # also one line, with its stack kept in a file for the report.
    try {
        return [${command}::main [regroup $arguments]]
    } trap BIDGM {message} {
        puts stderr "bidgm $command: $message"
        return 2
    } on error {message details} {
        set trace [file join [pwd] build bidgm-error.txt]
        if {[catch {
            file mkdir [file dirname $trace]
            set handle [open $trace w]
            puts $handle "bidgm $command [join $argv]\n\n[dict get $details -errorinfo]"
            close $handle
        }]} {
            set trace "no file"
        }
        puts stderr "bidgm $command: internal error: [lindex [split $message \n] 0] (stack in $trace)"
        return 1
    }
}
