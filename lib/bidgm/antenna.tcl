namespace eval bidgm::antenna {
    variable root [file dirname [file dirname [file normalize $bidgm::dir]]]

    # Magic run script; @GDS@ and @CELL@ are filled in per run.
    variable script {
crashbackups stop
drc off
snap internal

# antennacheck prints its findings through puts, so puts is wrapped while it
# runs to keep the text, and the gate net of each violation is looked up after.
proc antenna_capture {command} {
    global antenna_text
    set antenna_text ""
    rename ::puts ::antenna_puts
    proc ::puts {args} {
        global antenna_text
        set words $args
        set newline 1
        if {[lindex $words 0] eq "-nonewline"} {
            set newline 0
            set words [lrange $words 1 end]
        }
        if {[llength $words] == 1 || [lindex $words 0] in {stdout stderr}} {
            append antenna_text [lindex $words end] [expr {$newline ? "\n" : ""}]
        }
        ::antenna_puts {*}$args
    }
    try {
        uplevel #0 $command
    } finally {
        rename ::puts {}
        rename ::antenna_puts ::puts
    }
    return $antenna_text
}

proc antenna_run {gds cell} {
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in $gds"
    }
    load $cell
    select top cell
    expand
    extract do local
    extract no all
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice -o netlist.spice

    set text [antenna_capture {antennacheck debug; antennacheck}]

    set handle [open antenna.rpt.new w]
    puts $handle "cell $cell"
    foreach line [split $text \n] {
        puts $handle $line
        if {[regexp {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$} $line -> x0 y0 x1 y1]} {
            box values $x0 $y0 $x1 $y1
            select clear
            select area allfets
            set net [getnode]
            if {[llength $net] != 1} {
                error "no single gate net at $line"
            }
            puts $handle "Gate net $net"
        }
    }
    puts $handle "end of report"
    close $handle
    file rename -force antenna.rpt.new antenna.rpt
}

if {[catch {antenna_run {@GDS@} {@CELL@}} message]} {
    puts stderr "antenna: $message"
    exit 1
}
quit -noprompt
}
}

# Reads the report that the run script writes: Magic's antennacheck output in
# debug mode, with a 'Gate net' line after each 'Gate rect' and the cell name
# and an end line around it.  Returns a dict: cell, violations (dicts of net,
# layer, ratio, limit).
proc bidgm::antenna::parse_report {text {where report}} {
    set lines [split $text \n]
    set cell ""
    set violations {}
    set state start
    set count 0
    foreach line $lines {
        incr count
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        set at "$where:$count"
        switch -- $state {
            start {
                if {![regexp {^cell (\S+)$} $line -> cell]} {
                    bidgm::fail "$at: expected the cell line, got '$line'"
                }
                set state magic
            }
            magic {
                if {$line in {"Reading extract file." "Building flattened netlist."
                        "Running antenna checks."}
                        || [regexp {^\s*\d+ gates analyzed\.$} $line]} {
                    continue
                }
                if {$line eq "antennacheck finished."} {
                    set state finished
                    continue
                }
                if {[regexp {^Cell: \S+$} $line]} {
                    set state violation
                    continue
                }
                if {[regexp {^Antenna violation detected at plane (\S+( contact)?)$} $line -> layer]} {
                    set state ratio
                    continue
                }
                bidgm::fail "$at: cannot parse '$line'"
            }
            violation {
                if {![regexp {^Antenna violation detected at plane (\S+( contact)?)$} $line -> layer]} {
                    bidgm::fail "$at: expected the plane of a violation, got '$line'"
                }
                set state ratio
            }
            ratio {
                if {![regexp {^Effective antenna ratio (\S+) > limit (\S+)$} $line -> ratio limit]
                        || ![string is double -strict $ratio] || ![string is double -strict $limit]} {
                    bidgm::fail "$at: expected the ratio of a violation, got '$line'"
                }
                set state gate
            }
            gate {
                if {![regexp {^Gate rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$} $line]} {
                    bidgm::fail "$at: expected the gate of a violation, got '$line'"
                }
                set state net
            }
            net {
                if {![regexp {^Gate net (\S+)$} $line -> net]} {
                    bidgm::fail "$at: expected the gate net of a violation, got '$line'"
                }
                set state area
            }
            area {
                if {![regexp {^Antenna rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$} $line]} {
                    bidgm::fail "$at: expected the antenna area of a violation, got '$line'"
                }
                lappend violations [dict create net $net layer $layer ratio $ratio limit $limit]
                set state magic
            }
            finished {
                if {$line ne "end of report"} {
                    bidgm::fail "$at: cannot parse '$line'"
                }
                set state end
            }
            end {
                bidgm::fail "$at: text after the end of the report"
            }
        }
    }
    if {$state eq "start"} {
        bidgm::fail "$where is empty"
    }
    if {$state ne "end"} {
        bidgm::fail "$where is truncated (antennacheck did not finish)"
    }
    return [dict create cell $cell violations $violations]
}

# Transistors and their distinct gate nets in a flat ngspice netlist from ext2spice.
proc bidgm::antenna::count_gates {text} {
    set transistors 0
    set gates {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6 && [regexp {^sky130_fd_pr__\S*[np]fet} [lindex $words 5]]} {
            incr transistors
            dict set gates [lindex $words 2] 1
        }
    }
    return [list $transistors [dict size $gates]]
}

proc bidgm::antenna::read_file {path} {
    return [bidgm::read_text $path]
}

proc bidgm::antenna::describe {cell violation} {
    dict with violation {
        return [format "%s: antenna violation on net %s at %s, ratio %.4g (limit %.4g)" \
            $cell $net $layer $ratio $limit]
    }
}

proc bidgm::antenna::main {arguments} {
    variable script
    variable root
    set options {-gds "" -cell ""}
    if {[llength $arguments] % 2} {
        bidgm::fail "options come in pairs: -gds FILE -cell NAME"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            bidgm::fail "unknown option '$option'"
        }
        dict set options $option $value
    }
    foreach option {-gds -cell} {
        if {[dict get $options $option] eq ""} {
            bidgm::fail "$option is required"
        }
    }
    set gds [file normalize [dict get $options -gds]]
    set cell [dict get $options -cell]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        bidgm::fail "'$cell' is not a cell name"
    }
    if {![file readable $gds]} {
        bidgm::fail "cannot read $gds"
    }
    if {[auto_execok magic] eq ""} {
        bidgm::fail "magic is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        bidgm::fail "cannot read $rcfile"
    }

    # RUN
    # A fresh folder, so that a report left by an earlier run is never read.
    set run [file join $root build antenna $cell]
    file delete -force $run
    file mkdir $run
    set handle [open [file join $run run.tcl] w]
    puts $handle [string map [list @GDS@ $gds @CELL@ $cell] $script]
    close $handle
    set here [pwd]
    cd $run
    try {
        exec magic -dnull -noconsole -rcfile $rcfile run.tcl < /dev/null >& magic.log
    } trap CHILDSTATUS {} {
        set reason "Magic failed"
        foreach line [split [read_file magic.log] \n] {
            if {[string match "antenna: *" $line]} {
                set reason [string range $line 9 end]
            }
        }
        bidgm::fail "$reason (see [file join $run magic.log])"
    } on error {message} {
        bidgm::fail "Magic did not run: $message"
    } finally {
        cd $here
    }

    # RESULT
    set report [file join $run antenna.rpt]
    if {![file exists $report]} {
        bidgm::fail "Magic wrote no report (see [file join $run magic.log])"
    }
    set result [parse_report [read_file $report] $report]
    if {[dict get $result cell] ne $cell} {
        bidgm::fail "$report is for cell [dict get $result cell], not $cell"
    }
    lassign [count_gates [read_file [file join $run netlist.spice]]] transistors nets
    if {$transistors == 0} {
        bidgm::fail "no transistors extracted from $cell, so no gate was checked"
    }
    set violations [dict get $result violations]
    foreach violation $violations {
        puts [describe $cell $violation]
    }
    puts [format "%s: %d antenna violations, %d transistors on %d gate nets checked" \
        $cell [llength $violations] $transistors $nets]
    return [expr {[llength $violations] ? 1 : 0}]
}
