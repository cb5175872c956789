namespace eval bidgm::sch {
    variable header "xschem version=3.4.7 file_version=1.2"
    variable benches {op ac loop offset rej noise swing startup}
    variable cells {fdota_core fdota}

    # Symbol of each model or element letter, and its pins in netlist order with their places
    variable symbols {
        sky130_fd_pr__nfet_01v8         {sky130_fd_pr/nfet_01v8.sym {D 20 -30 G -20 0 S 20 30 B 20 0}}
        sky130_fd_pr__pfet_01v8         {sky130_fd_pr/pfet_01v8.sym {D 20 30 G -20 0 S 20 -30 B 20 0}}
        sky130_fd_pr__res_xhigh_po_0p35 {sky130_fd_pr/res_xhigh_po_0p35.sym {M 0 30 P 0 -30 B -20 0}}
        sky130_fd_pr__cap_mim_m3_1      {sky130_fd_pr/cap_mim_m3_1.sym {c0 0 -30 c1 0 30}}
        V {vsource.sym {p 0 -30 m 0 30}}
        I {isource.sym {p 0 -30 m 0 30}}
        C {capa.sym {p 0 -30 m 0 30}}
        L {ind.sym {p 0 -30 m 0 30}}
        E {vcvs.sym {p 0 -30 m 0 30 cp -40 -20 cm -40 20}}
        S {switch_ngspice.sym {P 0 -30 M 0 30 CP -40 0 CM -40 20}}
    }

    # Bench elements that follow the .par: the reference current sources, and the replica of
    # the controlled PMOS source in the op bench.
    variable references {IBIAS IBIAS1 IBIAS2}
    variable replicas {XREP XM3C}

    variable column 260         ;# grid pitch of the instances
    variable row 240
    variable slots 8            ;# instances in a row of the cell schematic
}

# PAR FILE
proc bidgm::sch::read_par {path} {
    set text [bidgm::read_text $path]
    if {[catch {dict size $text}] || ![dict exists $text bidgm-par]} {
        bidgm::fail "$path is not a bidgm-par file"
    }
    if {[dict get $text bidgm-par] ne "1"} {
        bidgm::fail "$path: unknown version bidgm-par [dict get $text bidgm-par]"
    }
    if {![dict exists $text devices] || [catch {dict size [dict get $text devices]}]} {
        bidgm::fail "$path has no list of devices"
    }
    dict for {group device} [dict get $text devices] {
        if {[catch {dict size $device}] || ![dict exists $device type]} {
            bidgm::fail "$path: device $group is garbled"
        }
        set type [dict get $device type]
        switch -glob -- $type {
            nfet_01v8 - pfet_01v8 {set needed {w l fingers}}
            res_xhigh_po_0p35 {set needed {l segments}}
            cap_mim_m3_1 {set needed [expr {[string match XCC? $group] ? {w l units} : {w l}}]}
            default {bidgm::fail "$path: device $group has the unknown type '$type'"}
        }
        foreach key $needed {
            if {![dict exists $device $key]} {
                bidgm::fail "$path: device $group has no $key"
            }
            set value [dict get $device $key]
            if {$key in {w l}} {
                set good [expr {[string is double -strict $value] && $value > 0 && $value < 1e4}]
            } else {
                set good [expr {[string is integer -strict $value] && $value > 0}]
            }
            if {!$good} {
                bidgm::fail "$path: device $group has $key '$value'"
            }
        }
    }
    return $text
}

proc bidgm::sch::reference {par path} {
    if {![dict exists $par currents reference]} {
        bidgm::fail "$path has no reference current for the benches"
    }
    set value [dict get $par currents reference]
    if {![string is double -strict $value] || $value <= 0} {
        bidgm::fail "$path: reference current '$value'"
    }
    return $value
}

# The .par's reference current in place of the deck's value, which is either a plain value or
# "dc VALUE pwl(...)". Every waveform point at the deck's dc level moves with it.
proc bidgm::sch::reference_value {words current where} {
    if {[llength $words] == 1} {
        return $current
    }
    set rest [join [lrange $words 2 end]]
    if {[string tolower [lindex $words 0]] ne "dc" || ![regexp -nocase {^pwl\((.*)\)$} $rest -> points]} {
        bidgm::fail "$where: the reference current must be a value or 'dc VALUE pwl(...)'"
    }
    set level [lindex $words 1]
    set token {\{[^{}]*\}|[^\s{}]+}
    set tokens [regexp -all -inline $token $points]
    if {[llength $tokens] < 2 || [llength $tokens] % 2 || [string trim [regsub -all $token $points ""]] ne ""} {
        bidgm::fail "$where: the reference current's pwl is not a list of time and value pairs"
    }
    set pairs {}
    foreach {time value} $tokens {
        lappend pairs $time [if {$value eq $level} {set current} else {set value}]
    }
    return [regexp -all -inline {\S+} "dc $current pwl([join $pairs])"]
}

# DRAWING
# A property value as xschem reads it inside braces. The file level takes one backslash off
# and the attribute level another, so a quote in the value is written as two backslashes and a quote.
proc bidgm::sch::quote {value} {
    set value [string map [list \\ \\\\\\\\ \" \\\\\" \{ \\\{ \} \\\}] $value]
    if {[regexp {[\s=]} $value] || $value eq ""} {
        return "\"$value\""
    }
    return $value
}

proc bidgm::sch::properties {pairs} {
    set words {}
    foreach {key value} $pairs {
        lappend words "$key=[quote $value]"
    }
    return [join $words " "]
}

proc bidgm::sch::place {symbol x y pairs} {
    return "C {$symbol} $x $y 0 0 {[properties $pairs]}\n"
}

# A net label on the end of a short wire from a pin, drawn away from the symbol.
proc bidgm::sch::label {x y dx dy net count} {
    if {$dx < 0} {
        set end [list [expr {$x - 20}] $y]
    } elseif {abs($dy) > abs($dx)} {
        set end [list $x [expr {$dy < 0 ? $y - 20 : $y + 20}]]
    } else {
        set end [list [expr {$x + 40}] $y]
    }
    lassign $end ex ey
    set flip [expr {$dx < 0 ? 0 : 1}]
    set text "N $x $y $ex $ey {lab=$net}\n"
    # A net inside the DUT (xdut.cmc) reaches only gates here, which xschem reports as an
    # undriven node; an iopin label counts as its driver and netlists as a comment.
    if {[string match *.* $net]} {
        append text "C {iopin.sym} $ex $ey 0 [expr {1 - $flip}] {name=l$count lab=[quote $net]}\n"
    } else {
        append text "C {lab_pin.sym} $ex $ey 0 $flip {name=l$count lab=[quote $net]}\n"
    }
    return $text
}

# One instance with a label on each pin; nodes in the order of the symbol's pins.
proc bidgm::sch::instance {symbol pins x y nodes pairs countvar} {
    upvar $countvar count
    set text [place $symbol $x $y $pairs]
    foreach {pin dx dy} $pins node $nodes {
        incr count
        append text [label [expr {$x + $dx}] [expr {$y + $dy}] $dx $dy $node $count]
    }
    return $text
}

proc bidgm::sch::note {x y text {size 0.4}} {
    set text [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
    return "T {$text} $x $y 0 0 $size $size {}\n"
}

# A frame around the sheet, because xschem fits the picture to its shapes and not to the
# whole of the texts.
proc bidgm::sch::frame {left top right bottom} {
    set text ""
    foreach {x1 y1 x2 y2} [list $left $top $right $top $right $top $right $bottom \
            $right $bottom $left $bottom $left $bottom $left $top] {
        append text "L 4 $x1 $y1 $x2 $y2 {}\n"
    }
    return $text
}

proc bidgm::sch::ports {names countvar} {
    upvar $countvar count
    set text ""
    set y 0
    foreach name $names {
        incr count
        append text "C {iopin.sym} -400 $y 0 0 {name=p$count lab=$name}\n"
        incr y 40
    }
    return $text
}

proc bidgm::sch::head {source} {
    variable header
    return "v {$header\n* Written by bidgm sch from $source\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# SYMBOLS
# Pin places of a cell's symbol: supplies on top and bottom, outputs and CMC on the right.
proc bidgm::sch::symbol_pins {ports} {
    set left {}
    set right {}
    set pins {}
    foreach port $ports {
        switch -glob -- $port {
            VDD {dict set pins $port {0 -140}}
            VSS {dict set pins $port {0 140}}
            OUT* - CMC {lappend right $port}
            default {lappend left $port}
        }
    }
    foreach side [list $left $right] x {-140 140} {
        set y [expr {-20 * ([llength $side] - 1)}]
        foreach port $side {
            dict set pins $port [list $x $y]
            incr y 40
        }
    }
    set result {}
    foreach port $ports {
        lappend result $port {*}[dict get $pins $port]
    }
    return $result
}

proc bidgm::sch::symbol {cell ports source} {
    variable header
    set text "v {$header\n* Written by bidgm sch from $source\n}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "L 4 -100 -100 100 -100 {}\nL 4 100 -100 100 100 {}\nL 4 100 100 -100 100 {}\nL 4 -100 100 -100 -100 {}\n"
    foreach {port x y} [symbol_pins $ports] {
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}\n"
        if {abs($x) > 0} {
            set edge [expr {$x < 0 ? -100 : 100}]
            append text "L 4 $x $y $edge $y {}\n"
            set inside [expr {$x < 0 ? -95 : 95}]
            append text "T {$port} $inside [expr {$y - 6}] 0 [expr {$x < 0 ? 0 : 1}] 0.2 0.2 {}\n"
        } else {
            set edge [expr {$y < 0 ? -100 : 100}]
            append text "L 4 $x $y $x $edge {}\n"
            append text "T {$port} 5 [expr {$y < 0 ? -95 : 80}] 0 0 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} -40 -20 0 0 0.3 0.3 {}\nT {@name} 100 -125 0 1 0.25 0.25 {}\n"
    return $text
}

# CELLS
# Instances of a netlist as bidgm::size::netlists writes it: {NAME NODES MODEL PARAMS}, and the
# subcircuit's ports.
proc bidgm::sch::parse_cell {text} {
    set instances {}
    set ports {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match X* [lindex $words 0]]} {
            set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
            set params {}
            foreach word [lsearch -all -inline [lrange $words 1 end] *=*] {
                lappend params {*}[split $word =]
            }
            lappend instances [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $params]
        }
    }
    return [list $ports $instances]
}

# Attributes of a kit device instance; m and mult keep the symbol's default of one.
proc bidgm::sch::kit_properties {name model params} {
    set pairs [list name [string range $name 1 end]]
    foreach {key value} $params {
        if {[string tolower $key] in {m mult}} {
            bidgm::fail "$name has $key=$value; every finger must be its own instance"
        }
        lappend pairs $key $value
    }
    if {[string match *fet* $model]} {
        lappend pairs nf 1
    }
    lappend pairs model [string range $model [string length sky130_fd_pr__] end] spiceprefix X
    return $pairs
}

proc bidgm::sch::core_sch {ports instances source} {
    variable symbols
    variable column
    variable row
    variable slots

    # groups in the template's order, several to a row where they fit
    set groups {}
    foreach item $instances {
        set name [lindex $item 0]
        set group [regsub {_[0-9]+$} $name ""]
        regexp {^(XRS[PN]|XCC[PN])[0-9]+$} $name -> group
        dict lappend groups $group $item
    }
    set places {}
    set line 0
    set used 0
    dict for {group items} $groups {
        set count [llength $items]
        if {$used > 0 && ($count > $slots || $used + 1 + $count > $slots)} {
            incr line
            set used 0
        } elseif {$used > 0} {
            incr used
        }
        set index 0
        foreach item $items {
            if {$used == $slots} {
                incr line
                set used 0
            }
            lappend places $item $line $used [expr {$index == 0 ? $group : ""}]
            incr used
            incr index
        }
    }
    set band [expr {$line / 2 + 1}]

    set text [head $source]
    set count 0
    append text [ports $ports count]
    foreach {item line slot group} $places {
        lassign $item name nodes model params
        if {![dict exists $symbols $model]} {
            bidgm::fail "no symbol for $model of $name"
        }
        lassign [dict get $symbols $model] symbol pins
        if {[llength $nodes] != [llength $pins] / 3} {
            bidgm::fail "$name has [llength $nodes] nodes, its symbol [expr {[llength $pins] / 3}]"
        }
        set x [expr {($line / $band) * ($slots * $column + 400) + $slot * $column}]
        set y [expr {($line % $band) * $row}]
        if {$group ne ""} {
            set size [lmap {key value} $params {string cat $key " " $value}]
            set members [llength [dict get $groups $group]]
            append text [note [expr {$x - 40}] [expr {$y - 110}] \
                "$group: $members x [regsub {^sky130_fd_pr__} $model ""] [join $size {, }]" 0.4]
        }
        append text [instance $symbol $pins $x $y $nodes [kit_properties $name $model $params] count]
    }

    append text [frame -500 -300 [expr {2 * ($slots * $column + 400) + 200}] [expr {$band * $row}]]
    return $text
}

# The released cell: the core with CMG strapped to CMC, as in bidgm::size::netlists.
proc bidgm::sch::top_sch {text source} {
    set body [head $source]
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set ports [lrange $words 2 end]
                append body [ports $ports count]
            }
            X* {
                set cell [lindex $words end]
                set pins [symbol_pins [dict get [cell_ports] $cell]]
                append body [instance $cell.sym $pins 200 0 [lrange $words 1 end-1] [list name [lindex $words 0]] count]
            }
        }
    }
    return $body
}

# BENCHES
# A bench deck as elements and the cards after them: {TITLE ELEMENTS NOTES CARDS}. Comments just
# before an element are notes on the drawing; those before a card stay with the cards.
proc bidgm::sch::parse_bench {path} {
    set lines [split [string trimright [bidgm::read_text $path "cannot read the bench $path"]] \n]
    set title [lindex $lines 0]
    set elements {}
    set notes {}
    set cards {}
    set pending {}
    set control 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$control} {
            lappend cards $line
            if {$word eq ".endc"} {
                set control 0
            }
        } elseif {$word eq ""} {
            if {[llength $pending]} {
                lappend pending ""
            }
        } elseif {[string index $word 0] eq "*"} {
            lappend pending $line
        } elseif {$word eq ".end"} {
            continue
        } elseif {[string index $word 0] eq "."} {
            if {[llength $cards]} {
                lappend cards ""
            }
            lappend cards {*}[lrange $pending 0 end] $line
            set pending {}
            set control [expr {$word eq ".control"}]
        } elseif {[string index $word 0] eq "+"} {
            bidgm::fail "$path line $number: continued lines are not drawn"
        } else {
            if {[llength $pending]} {
                lappend notes [string trimright [join $pending \n]]
            }
            set pending {}
            lappend elements [list $number $line]
        }
    }
    return [list $title $elements $notes $cards]
}

proc bidgm::sch::bench_sch {path par parpath} {
    variable symbols
    variable references
    variable replicas
    variable column
    variable row
    lassign [parse_bench $path] title elements notes cards
    set text [head $parpath]
    append text [note -200 -200 $title 0.6]
    set count 0
    set index 0
    foreach item $elements {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set letter [string toupper [string index $name 0]]
        set where "$path line $number"
        set placed {}
        switch -- $letter {
            V - I - C - L {
                set value [lrange $words 3 end]
                if {$letter eq "I" && $name in $references} {
                    set value [reference_value $value [reference $par $parpath] $where]
                }
                lappend placed $letter [lrange $words 1 2] [list name $name value [join $value]]
            }
            E {
                lappend placed E [lrange $words 1 4] [list name $name value [join [lrange $words 5 end]]]
            }
            S {
                lappend placed S [lrange $words 1 4] [list name $name model [lindex $words 5] device_model ""]
            }
            X {
                set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
                set model [lindex $plain end]
                set nodes [lrange $plain 0 end-1]
                set params {}
                foreach word [lsearch -all -inline [lrange $words 1 end] *=*] {
                    lappend params {*}[split $word =]
                }
                if {$model in {fdota fdota_core}} {
                    lappend placed $model $nodes [list name $name]
                } elseif {[dict exists $replicas $name]} {
                    set group [dict get $replicas $name]
                    if {![dict exists $par devices $group]} {
                        bidgm::fail "$parpath has no device $group for the replica $name"
                    }
                    set device [dict get $par devices $group]
                    for {set finger 1} {$finger <= [dict get $device fingers]} {incr finger} {
                        lappend placed $model $nodes [kit_properties ${name}_$finger $model \
                            [list L [dict get $device l] W [dict get $device w]]]
                    }
                } else {
                    lappend placed $model $nodes [kit_properties $name $model $params]
                }
            }
            default {
                bidgm::fail "$where: no symbol for '$line'"
            }
        }
        foreach {kind nodes pairs} $placed {
            if {$kind in {fdota fdota_core}} {
                set symbol $kind.sym
                set pins [symbol_pins [dict get [cell_ports] $kind]]
            } elseif {[dict exists $symbols $kind]} {
                lassign [dict get $symbols $kind] symbol pins
            } else {
                bidgm::fail "$where: no symbol for $kind"
            }
            if {[llength $nodes] != [llength $pins] / 3} {
                bidgm::fail "$where: [llength $nodes] nodes for a symbol of [expr {[llength $pins] / 3}] pins"
            }
            set wide [expr {$kind in {fdota fdota_core} ? 2 : 1}]
            if {$index % 6 + $wide > 6} {
                set index [expr {($index / 6 + 1) * 6}]
            }
            set x [expr {($index % 6) * $column + ($wide - 1) * $column / 2}]
            set y [expr {($index / 6) * $row}]
            append text [instance $symbol $pins $x $y $nodes $pairs count]
            incr index $wide
        }
    }
    set bottom [expr {($index / 6 + 1) * $row - 100}]
    set notes [join $notes \n\n]
    if {$notes ne ""} {
        append text [note 0 $bottom $notes 0.3]
        incr bottom [expr {20 * [llength [split $notes \n]] + 60}]
    }
    append text [place code_shown.sym 0 $bottom [list name title only_toplevel false value $title]]
    append text [place code_shown.sym 0 [expr {$bottom + 60}] [list name cards only_toplevel false value [join $cards \n]]]
    append text [frame -300 -260 [expr {6 * $column + 100}] [expr {$bottom + 60 + 20 * [llength $cards] + 100}]]
    return $text
}

# Ports of the two cells, from the template.
proc bidgm::sch::cell_ports {} {
    variable ports
    return $ports
}

# XSCHEM
# Batch runs start in the folder, where the cells' symbols are found, with the kit's xschemrc.
# The rc file opens a port for a waveform viewer, which a batch run does not need.
proc bidgm::sch::xschem {folder name args} {
    if {[auto_execok xschem] eq ""} {
        bidgm::fail "xschem is not installed"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rc]} {
        bidgm::fail "no xschemrc of sky130A at $rc"
    }
    set here [pwd]
    cd $folder
    set code [catch {exec xschem --rcfile $rc -q --no_x -r {*}$args $name.sch 2>@1} log]
    cd $here
    if {$code || [regexp -line {^.*(not found|MISSING|rror).*$} $log line]} {
        if {![info exists line]} {
            set line [lindex [split [string trim $log] \n] end]
        }
        bidgm::fail "xschem on $name.sch: [string trim $line]"
    }
}

proc bidgm::sch::netlist {folder name cell} {
    set temporary $name.[pid].tmp
    set options [expr {$cell ? "set top_subckt 1; set lvs_netlist 1" : "set top_subckt 0"}]
    set path [file join $folder $temporary]
    try {
        xschem $folder $name -n -s -o . -N $temporary --tcl "$options; set bespice_listen_port {}"
    } on error {message options} {
        file delete $path
        return -options $options $message
    }
    if {![file exists $path] || [file size $path] == 0} {
        file delete $path
        bidgm::fail "xschem wrote no netlist of $name.sch"
    }
    set text [bidgm::read_text $path]
    if {$cell && ![regexp -line "^\\.subckt $name " $text]} {
        file delete $path
        bidgm::fail "the netlist of $name.sch has no subcircuit $name"
    }
    file rename -force $path [file join $folder $name.spice]
}

proc bidgm::sch::picture {folder name} {
    set temporary $name.[pid].svg
    set path [file join $folder $temporary]
    try {
        xschem $folder $name --svg --plotfile $temporary --tcl "set bespice_listen_port {}"
    } on error {message options} {
        file delete $path
        return -options $options $message
    }
    if {![file exists $path] || [file size $path] == 0} {
        file delete $path
        bidgm::fail "xschem wrote no picture of $name.sch"
    }
    file rename -force $path [file join $folder $name.svg]
}

proc bidgm::sch::main {arguments} {
    variable benches
    variable cells
    variable ports
    lassign [bidgm::options $arguments {-out {} -netlist flag -svg flag}] options positional
    dict with options {}
    if {[llength $positional] != 1} {
        bidgm::fail "usage: bidgm sch PAR ?-out DIR? ?-netlist? ?-svg?"
    }
    set parpath [lindex $positional 0]
    set root [bidgm::root]
    set par [read_par $parpath]
    lassign [bidgm::size::netlists $par [file join $root cells fdota_core.spice]] core top
    lassign [parse_cell $core] coreports instances
    lassign [parse_cell $top] topports
    set ports [dict create fdota_core $coreports fdota $topports]

    set files [dict create \
        fdota_core.sch [core_sch $coreports $instances $parpath] \
        fdota_core.sym [symbol fdota_core $coreports $parpath] \
        fdota.sch [top_sch $top $parpath] \
        fdota.sym [symbol fdota $topports $parpath]]
    foreach bench $benches {
        dict set files bench_$bench.sch [bench_sch [file join $root benches $bench.sp] $par $parpath]
    }

    set names [concat $cells [lmap bench $benches {string cat bench_ $bench}]]
    if {${-out} ne ""} {
        views ${-out} $files $names ${-netlist} ${-svg}
        return 0
    }

    # Without -out the committed views go to xschem/, and the views that sign-off and the benches
    # simulate go to build/xschem with their netlists, as make schematics writes them.
    views xschem $files $names 0 ${-svg}
    set build [file join build xschem]
    views $build $files $names 1 ${-svg}
    set split [file join $build noise_split.spice]
    if {[catch {exec tclsh [file join $root benches noise_split.tcl] [file join $root benches noise_split.sp] \
            [file join $build fdota_core.spice] $split 2>@1} message]} {
        bidgm::fail "noise_split.tcl: [lindex [split $message \n] 0]"
    }
    puts "sch: $split"
    return 0
}

# Writes the views into folder, each renamed in only when every one is written, then their
# netlists and pictures when asked.
proc bidgm::sch::views {folder files names netlist svg} {
    variable cells
    set staged {}
    try {
        file mkdir $folder
        dict for {name text} $files {
            lappend staged [bidgm::size::write_atomic [file join $folder $name] $text] [file join $folder $name]
        }
    } on error {message} {
        foreach {temporary path} $staged {
            file delete $temporary
        }
        bidgm::fail "cannot write into $folder: $message"
    }
    foreach {temporary path} $staged {
        file rename -force $temporary $path
    }
    set written [dict keys $files]
    if {$netlist} {
        foreach name $names {
            netlist $folder $name [expr {$name in $cells}]
            lappend written $name.spice
        }
    }
    if {$svg} {
        foreach name $names {
            picture $folder $name
            lappend written $name.svg
        }
    }
    puts "sch: [llength $written] files in $folder"
}
