namespace eval bidgm::layout {
    variable styles {centroid}
    variable cells {fdota_core fdota}
    variable ports {VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG}
}

# SIZES
# Transistors as the floorplan takes them ({w l fingers}), from a .par that bidgm size wrote.
proc bidgm::layout::sizes {par path} {
    set sizes {}
    dict for {group device} [dict get $par devices] {
        if {[string match *fet_01v8 [dict get $device type]]} {
            dict set sizes $group [list [dict get $device w] [dict get $device l] [dict get $device fingers]]
        }
    }
    return $sizes
}

proc bidgm::layout::passive {par path group keys} {
    if {![dict exists $par devices $group]} {
        bidgm::fail "$path has no $group"
    }
    set device [dict get $par devices $group]
    set values {}
    foreach key $keys {
        if {$key eq "units" && ![dict exists $device units]} {
            lappend values 1
        } else {
            lappend values [dict get $device $key]
        }
    }
    return $values
}

# Two halves of a matched passive must be drawn alike.
proc bidgm::layout::matched {par path a b keys} {
    set first [passive $par $path $a $keys]
    if {$first ne [passive $par $path $b $keys]} {
        bidgm::fail "$path: $a and $b differ ($keys)"
    }
    return $first
}

# TOPOLOGY
# Nets of each transistor group ({nfet|pfet drain gate source}), from the cell template.
proc bidgm::layout::topology {path} {
    set devices {}
    foreach line [split [bidgm::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match XM* [lindex $words 0]]} {
            continue
        }
        if {![regexp {^(XM[A-Z0-9]*?)(_\d+)?$} [lindex $words 0] -> group]} {
            bidgm::fail "$path: cannot read the instance name [lindex $words 0]"
        }
        if {![regexp {sky130_fd_pr__([np]fet)_01v8} [lindex $words 5] -> type]} {
            bidgm::fail "$path: [lindex $words 0] is not a 1.8 V transistor"
        }
        set nets [list $type {*}[lrange $words 1 3]]
        if {[dict exists $devices $group] && [dict get $devices $group] ne $nets} {
            bidgm::fail "$path: the fingers of $group are not joined alike"
        }
        dict set devices $group $nets
    }
    if {[dict size $devices] == 0} {
        bidgm::fail "$path has no transistors"
    }
    return $devices
}

# MAGIC SCRIPT
proc bidgm::layout::script {par path template} {
    variable ports
    set sizes [sizes $par $path]
    set devices [topology $template]
    foreach group [dict keys $devices] {
        if {![dict exists $sizes $group]} {
            bidgm::fail "$path has no size for $group"
        }
    }
    foreach group [dict keys $sizes] {
        if {![dict exists $devices $group]} {
            bidgm::fail "$path sizes $group, which $template does not have"
        }
    }
    lassign [matched $par $path XRSP XRSN {l segments}] length segments
    set loop [matched $par $path XCCP XCCN {w l units}]
    set sense [matched $par $path XCSP XCSN {w l units}]
    lassign [matched $par $path XCB1 XCB2 {w l}] bw bl
    set root [bidgm::root]

    set text "# Written by bidgm layout ota -style centroid from $path; bidgm layout writes it again.\n"
    append text "set sizes {\n"
    dict for {group size} $sizes {
        append text "    $group {$size}\n"
    }
    append text "}\nset devices {\n"
    dict for {group nets} $devices {
        append text "    $group {$nets}\n"
    }
    append text "}\n"
    append text "set ports {$ports}\n"
    append text "set res_segments $segments\n"
    append text "set res_length $length\n"
    append text "set res_dummies 1\n"
    append text "set cap_loop {$loop}\n"
    append text "set cap_sense {$sense}\n"
    append text "set cap_bias {$bw $bl 2}\n"
    append text [string map [list @ROOT@ $root] {
# One GDS per run: Magic drops the URPM layer of the resistors from every GDS
# written after the first one in a session.
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : ""}]
if {$cell ni {fdota_core fdota}} {
    puts stderr "layout: set LAYOUT_CELL to fdota_core or fdota (got '$cell')"
    exit 1
}
if {[catch {
    source {@ROOT@/layout/devices.tcl}
    source {@ROOT@/layout/centroid.tcl}
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
}]
    return $text
}

# RUNS
proc bidgm::layout::magic {folder script cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        bidgm::fail "no magicrc of sky130A at $rc"
    }
    set ::env(LAYOUT_CELL) $cell
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& $cell.log}]
    cd $here
    set log [bidgm::read_text [file join $folder $cell.log]]
    if {$code || ![file exists [file join $folder $cell.gds]]} {
        set line [lindex [regexp -all -inline -line {^layout: .*$} $log] end]
        if {$line eq ""} {
            set line "Magic stopped on $cell, see [file join $folder $cell.log]"
        }
        bidgm::fail $line
    }
    if {![regexp -line "^$cell: DRC errors 0$" $log]} {
        bidgm::fail "$cell has DRC errors in Magic, see [file join $folder $cell.log]"
    }
}

proc bidgm::layout::main {arguments} {
    variable styles
    variable cells
    lassign [bidgm::options $arguments {-style "" -par build/ota.par -out build}] options words
    if {[llength $words] != 1 || [lindex $words 0] ne "ota"} {
        bidgm::fail "usage: bidgm layout ota -style centroid ?-par FILE? ?-out DIR?"
    }
    set style [dict get $options -style]
    if {$style eq ""} {
        bidgm::fail "layout ota needs -style (styles: [join $styles {, }])"
    }
    if {$style ni $styles} {
        bidgm::fail "unknown style '$style' (styles: [join $styles {, }])"
    }
    if {[auto_execok magic] eq ""} {
        bidgm::fail "magic is not installed"
    }
    set path [dict get $options -par]
    set par [bidgm::sch::read_par $path]
    set template [file join [bidgm::root] cells fdota_core.spice]
    set text [script $par $path $template]

    # Everything is drawn in a scratch folder and moved in only when every cell is clean.
    set out [dict get $options -out]
    set scratch [file join $out layout.new]
    file delete -force $scratch
    file mkdir $scratch
    set handle [open [file join $scratch fdota.tcl] w]
    puts -nonewline $handle $text
    close $handle
    foreach cell $cells {
        magic $scratch [file normalize [file join $scratch fdota.tcl]] $cell
    }
    if {![file exists [file join $scratch fdota.lef]]} {
        bidgm::fail "Magic wrote no fdota.lef"
    }
    foreach folder {layout gds lef} {
        file mkdir [file join $out $folder]
    }
    file rename -force [file join $scratch fdota.tcl] [file join $out layout fdota.tcl]
    foreach cell $cells {
        file rename -force [file join $scratch $cell.gds] [file join $out gds $cell.gds]
        file rename -force [file join $scratch $cell.log] [file join $out layout $cell.log]
    }
    file rename -force [file join $scratch fdota.lef] [file join $out lef fdota.lef]
    file delete -force $scratch
    puts "layout: [join $cells {, }] drawn from $path in [file join $out gds], LEF in [file join $out lef fdota.lef]"
    return 0
}
