# Runs a bench deck for signoff as a command bench and judges its operating point before any
# figure is believed: tclsh benches/dcop.tcl JUDGE DECK
#
# The deck's control section starts with one op. The point it finds is judged by the rules of
# the JUDGE file: every node near the rails, named nodes near each other, and the listed
# transistors in saturation by the model's own vdsat. The ac, noise and tran analyses after it
# work out their own operating point, so each must land on the judged one: the transistors'
# terminal voltages after an ac or noise analysis, and the first point of a tran without uic,
# must lie within the judge's match of the op. A tran must also reach its stop time.
#
# On the RC-extracted cell, Newton and gmin stepping can carry a sense resistor past about
# 800 V, where the kit's xhigh_po body turns negative, so the op is tried by Newton from the
# deck's nodesets, then by gmin stepping, then by source stepping. Where an analysis leaves the
# judged point, the deck runs again by Newton with every node of that point as a nodeset.
#
# The deck that gave the figures is kept as run.sp with its log as run.log, and dcop.txt says
# which way it took, so that other scripts can rerun it (benches/rerun.tcl).

namespace eval dcop {
    variable ways {
        newton {}
        gmin   {.option noopiter}
        source {.option noopiter gminsteps=0}
    }
    variable analyses {ac dc disto noise op pss pz run sens sp tf tran}
    variable followers {ac noise tran}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc dcop::fail {message {code 2}} {
    return -code error -errorcode [list DCOP $code] $message
}

proc dcop::read_text {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc dcop::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc dcop::first_word {line} {
    return [string tolower [lindex [regexp -inline {\S+} $line] 0]]
}

# A SPICE number with its scale suffix, or empty.
proc dcop::spice_number {text} {
    variable number
    if {![regexp -nocase "^($number)(meg|\[tgkmunpf\])?\[a-z\]*\$" $text -> value suffix]} {
        return ""
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
        [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# JUDGE FILE
# rails MARGIN, match VOLTS, near {NODES} {NODES} VOLTS (repeatable) and saturated {NETS}.
proc dcop::rules {text} {
    set rules [dict create near {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            fail "judge line $number is not a list: $line"
        }
        set words $line
        switch -- [lindex $words 0] {
            rails - match {
                if {$count != 2 || ![string is double -strict [lindex $words 1]] || [lindex $words 1] <= 0} {
                    fail "judge line $number: [lindex $words 0] takes one positive number in volts"
                }
                dict set rules [lindex $words 0] [lindex $words 1]
            }
            near {
                lassign $words - these those limit
                if {$count != 4 || ![llength $these] || ![llength $those]
                        || ![string is double -strict $limit] || $limit <= 0} {
                    fail "judge line $number: near takes two lists of nodes and a positive limit in volts"
                }
                dict lappend rules near [list [string tolower $these] [string tolower $those] $limit]
            }
            saturated {
                if {$count != 2 || ![llength [lindex $words 1]]} {
                    fail "judge line $number: saturated takes one list of nets"
                }
                dict set rules saturated [string tolower [lindex $words 1]]
            }
            default {
                fail "judge line $number: unknown rule '[lindex $words 0]'"
            }
        }
    }
    foreach key {rails match saturated} {
        if {![dict exists $rules $key]} {
            fail "the judge file has no $key rule"
        }
    }
    return $rules
}

# NETLISTS
# Logical lines without comments, continuation lines joined.
proc dcop::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# An instance line as {NAME NODES MODEL}: the words before the first NAME=VALUE.
proc dcop::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend words [string tolower $word]
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# {SUBCKT {ports PORTS instances {INSTANCE ...}} ...} of a netlist, and the top-level instances.
proc dcop::netlist {text} {
    set cells {}
    set top {}
    set inside ""
    foreach line [logical $text] {
        set word [first_word $line]
        if {$word eq ".subckt"} {
            set words {}
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend words [string tolower $word]
            }
            set inside [lindex $words 0]
            dict set cells $inside [dict create ports [lrange $words 1 end] instances {}]
        } elseif {$word eq ".ends"} {
            set inside ""
        } elseif {[string match x* $word]} {
            if {$inside eq ""} {
                lappend top [instance $line]
            } else {
                dict with cells $inside {
                    lappend instances [instance $line]
                }
            }
        }
    }
    return [list $cells $top]
}

# Net names of an extracted piece lose the part from "__" on.
proc dcop::leaf {net} {
    return [regsub {__.*$} [string tolower $net] ""]
}

# Whether a net's leaf is one of the names, itself or after a prefix of the flattened cell.
proc dcop::named {net names} {
    set leaf [lindex [split [leaf $net] .] end]
    foreach name $names {
        if {$leaf eq $name || [string match *_$name $leaf]} {
            return 1
        }
    }
    return 0
}

# Every kit MOSFET inside the cells that the deck instantiates, as dicts of its ngspice probe,
# its terminal nodes in the deck (d g s b) and its own local nets.
proc dcop::devices {cells top} {
    set found {}
    foreach item $top {
        lassign $item name nodes model
        if {[dict exists $cells $model]} {
            expand $cells $model $name [lmap node $nodes {deck_node $node}] found 0
        }
    }
    return $found
}

proc dcop::deck_node {node} {
    return [expr {$node in {0 gnd} ? "0" : $node}]
}

proc dcop::expand {cells model path nodes foundVar depth} {
    upvar 1 $foundVar found
    if {$depth > 20} {
        fail "the cells nest deeper than 20 levels at $path"
    }
    set ports [dict get $cells $model ports]
    if {[llength $ports] != [llength $nodes]} {
        fail "$path has [llength $nodes] nodes for the [llength $ports] ports of $model"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach item [dict get $cells $model instances] {
        lassign $item name locals inner
        set mapped [lmap local $locals {expr {[dict exists $map $local] ? [dict get $map $local] : "$path.$local"}}]
        if {[regexp {^sky130_fd_pr__([np])fet_} $inner -> type]} {
            if {[llength $locals] != 4} {
                fail "$path.$name has [llength $locals] terminals, a MOSFET has four"
            }
            lappend found [dict create name $path.$name type $type probe "@m.$path.$name.m$inner" \
                nodes $mapped nets $locals]
        } elseif {[dict exists $cells $inner]} {
            expand $cells $inner $path.$name $mapped found [expr {$depth + 1}]
        }
    }
}

# A shorted dummy has both channel terminals on one net.
proc dcop::active {device} {
    lassign [dict get $device nets] drain - source
    return [expr {[leaf $drain] ne [leaf $source]}]
}

proc dcop::selected {device nets} {
    lassign [dict get $device nets] drain - source
    return [expr {[active $device] && ([named $drain $nets] || [named $source $nets])}]
}

# DECK
# The bench without its title, cells, model files, .end or its own choice of method.
proc dcop::body {text flat} {
    set lines {}
    set skip 0
    foreach line [lrange [split $text \n] 1 end] {
        set word [first_word $line]
        if {$word eq ".subckt"} {
            set skip 1
        }
        if {!$skip && $word ni {.end .include .lib} && ![regexp -nocase {^\s*\.option\s+noopiter\s*$} $line]} {
            lappend lines $line
        }
        if {$word eq ".ends"} {
            set skip 0
        }
    }
    set body [join $lines \n]
    if {$flat} {
        # inner nets of the flat extracted cell are named CELL_NET, as signoff writes them
        set body [string map {xdut.xcore. xdut.xcore_} $body]
    }
    return $body
}

# The analyses of the control section in order, as {WORD LINE ...}. The first must be the one
# op, and only ac, noise and tran may follow it.
proc dcop::analyses {body} {
    variable analyses
    variable followers
    set inside 0
    set found {}
    foreach line [split $body \n] {
        set word [first_word $line]
        if {$word eq ".control"} {
            incr inside
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {$inside && $word in $analyses} {
            if {$word eq "op" && [llength $found]} {
                fail "the deck runs op more than once, or after another analysis"
            } elseif {$word ne "op" && ![llength $found]} {
                fail "the deck runs $word before its op"
            } elseif {$word ne "op" && $word ni $followers} {
                fail "the deck runs $word; only ac, noise and tran are judged after the op"
            }
            lappend found $word [string trim $line]
        }
    }
    if {$inside > 1 || ![regexp -line {^\.control\s*$} $body]} {
        fail "the deck needs one .control section"
    }
    if {![llength $found]} {
        fail "the deck runs no op"
    }
    return $found
}

# The figures that the deck prints, as {NAME COUNT ...}: "echo NAME = ..." and "meas TYPE NAME".
proc dcop::figures {body} {
    set counts {}
    set inside 0
    foreach line [split $body \n] {
        set word [first_word $line]
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {$inside && ([regexp -nocase {^\s*echo\s+"?\s*([A-Za-z_]\w*)\s*=} $line -> name]
                || [regexp -nocase {^\s*meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\s} $line -> name])} {
            dict incr counts [string tolower $name]
        }
    }
    if {![llength $counts]} {
        fail "the deck prints no figure"
    }
    return $counts
}

# Every node of an operating point as .nodeset lines; nodes inside a device cannot be named.
proc dcop::nodesets {point} {
    set lines {}
    set row {}
    dict for {name value} $point {
        if {[string first # $name] >= 0} {
            continue
        }
        lappend row "v($name)=$value"
        if {[llength $row] == 6} {
            lappend lines ".nodeset [join $row]"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines ".nodeset [join $row]"
    }
    return [join $lines \n]
}

# The terminal nodes of the devices, each once; ground is no node.
proc dcop::terminals {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    return [dict keys $nodes]
}

# The control lines that print each device's state after the op or a later ac or noise run.
proc dcop::states {tag devices quantities} {
    set lines {}
    set index 0
    foreach device $devices {
        set probe [dict get $device probe]
        lappend lines "echo \"dcop_dev $tag $index [join [lmap quantity $quantities {string cat "\$&$probe\[$quantity\]"}]]\""
        incr index
    }
    return $lines
}

# The judged deck: the bench with the header written in, the cells included from where they
# lie (relative to the run folder when they lie in it), and the lines that report the op and
# each later analysis. held is the judged operating point for a run by Newton from every node.
proc dcop::deck {title body header netlist options devices held} {
    set head {}
    if {$options ne ""} {
        lappend head $options
    }
    if {[llength $held]} {
        lappend head [nodesets $held]
    }
    set nodes [terminals $devices]
    set lines {}
    set run 0
    foreach line [split $body \n] {
        set word [first_word $line]
        if {[llength $held] && $word eq ".nodeset"} {
            continue
        }
        if {$word eq ".control"} {
            lappend lines {*}$head
        }
        lappend lines $line
        if {$word eq "op"} {
            lappend lines "set filetype=ascii" "write dcop_op.raw" {*}[states op $devices {vds vdsat vgs vbs}]
        } elseif {$word in {ac noise}} {
            incr run
            lappend lines {*}[states a$run $devices {vds vgs vbs}]
        } elseif {$word eq "tran"} {
            incr run
            lappend lines "let dcop_end = time\[length(time) - 1\]" "echo \"dcop_end a$run \$&dcop_end\""
            if {![regexp -nocase {\muic\M} $line]} {
                set index 0
                foreach node $nodes {
                    lappend lines "let dcop_node = v($node)\[0\]" "echo \"dcop_node a$run $index \$&dcop_node\""
                    incr index
                }
            }
        }
    }
    return "$title\n$header\n.include \"$netlist\"\n[join $lines \n]\n.end\n"
}

# RESULTS
# The node voltages of the ASCII raw file of one operating point, as {NAME VALUE ...}, or empty.
proc dcop::point {path} {
    if {![file readable $path]} {
        return ""
    }
    set text [read_text $path]
    set head [string first "\nVariables:\n" $text]
    set tail [string first "\nValues:\n" $text]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || $head < 0 || $tail < $head} {
        return ""
    }
    set names [string range $text [expr {$head + 12}] $tail]
    set values [string range $text [expr {$tail + 9}] end]
    set variables {}
    foreach line [split [string trim $names] \n] {
        lappend variables [lindex $line 1] [lindex $line 2]
    }
    set numbers [lrange [regexp -all -inline {\S+} $values] 1 end]
    if {[llength $variables] != 2 * $count || [llength $numbers] != $count} {
        return ""
    }
    set result {}
    foreach {name kind} $variables number $numbers {
        if {![string is double -strict $number]} {
            return ""
        }
        if {$kind eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set result [string tolower $name] $number
        }
    }
    return $result
}

# The deck's figures in the log, as NAME = VALUE lines, or an error naming the first missing one.
proc dcop::printed {log counts} {
    variable number
    set lines {}
    set seen {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]
                && [dict exists $counts [string tolower $name]]} {
            if {![string is double -strict $value]} {
                fail "ngspice printed '[string trim $line]'" 1
            }
            lappend lines "$name = $value"
            dict incr seen [string tolower $name]
        }
    }
    dict for {name count} $counts {
        if {![dict exists $seen $name] || [dict get $seen $name] < $count} {
            fail "ngspice printed $name [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}] times, the deck $count times" 1
        }
    }
    return $lines
}

# The dcop_dev, dcop_node and dcop_end lines of the log, as {TAG {INDEX VALUES ...} ...}.
proc dcop::reports {log kind} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^dcop_$kind\\s+(\\S+)\\s+(.*)\$" $line -> tag rest]} {
            dict lappend found $tag [string trim $rest]
        }
    }
    return $found
}

# Device states of one run of a tag: {INDEX {VALUES}}, each value a number.
proc dcop::state {reports tag devices count} {
    if {![dict exists $reports $tag] || [llength [dict get $reports $tag]] != [llength $devices]} {
        fail "the log does not report every device after the $tag run" 1
    }
    set states {}
    foreach line [dict get $reports $tag] device $devices {
        set values [lrange $line 1 end]
        if {[llength $values] != $count} {
            fail "the log reports [dict get $device name] as '$line'" 1
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "the log reports [dict get $device name] as '$line'" 1
            }
        }
        lappend states $values
    }
    return $states
}

# The node of an op that a judge name stands for: itself, or the one node that ends in .NAME or
# _NAME and is no extracted piece.
proc dcop::resolve {point name} {
    if {[dict exists $point $name]} {
        return $name
    }
    set matches {}
    foreach node [dict keys $point] {
        if {[string first __ $node] < 0 && ([string match *.$name $node] || [string match *_$name $node])} {
            lappend matches $node
        }
    }
    if {[llength $matches] != 1} {
        fail "the judge's node '$name' names [llength $matches] nodes of the op" 1
    }
    return [lindex $matches 0]
}

proc dcop::nodes {names} {
    return [expr {[llength $names] == 1 ? $names : "the mean of [join $names {, }]"}]
}

proc dcop::mean {point names} {
    set sum 0.0
    foreach name $names {
        set sum [expr {$sum + [dict get $point [resolve $point $name]]}]
    }
    return [expr {$sum / [llength $names]}]
}

# Judges one run. Returns {} when it holds, {void REASON} when its op or log is worthless,
# {off REASON} when a settled op within the rails breaks a near or saturation rule, and
# {moved REASON} when only a later analysis left the judged op. The third element is the least
# saturation margin in volts. The saturation of the devices named in exempt is left to the
# caller, which steps them out of it on purpose (benches/icmr.tcl).
proc dcop::verdict {dir stem status log errors devices rules vdd counts analyses {exempt {}}} {
    if {$status != 0} {
        return [list void "ngspice exited with status $status"]
    }
    if {[regexp -line {^\s*Error\M.*$} "$log\n$errors" line]} {
        return [list void "ngspice: [string trim $line]"]
    }
    if {[catch {printed $log $counts} message]} {
        return [list void $message]
    }
    set point [point [file join $dir dcop_op.raw]]
    if {$point eq ""} {
        return [list void "no operating point was written or it cannot be read"]
    }

    # ngspice's last resort is a pseudo-transient, which stops on a settling test. It left the
    # sense resistor chain of fdota unsettled, with CMS 30 mV from the output common mode.
    set transient [regexp -line {^Note: Transient op started} $errors]
    set off [expr {$transient ? "void" : "off"}]

    # RAILS AND NEAR NODES
    set rails [dict get $rules rails]
    dict for {name value} $point {
        if {$value < -$rails || $value > $vdd + $rails} {
            return [list void [format "%s lies at %.4g V, beyond %g V of the rails" $name $value $rails]]
        }
    }
    foreach rule [dict get $rules near] {
        lassign $rule these those limit
        if {[catch {expr {[mean $point $these] - [mean $point $those]}} distance]} {
            return [list void $distance]
        }
        if {abs($distance) > $limit} {
            return [list $off [format "%s lies %.1f mV from %s, more than %g mV" \
                [nodes $these] [expr {1e3 * $distance}] [nodes $those] [expr {1e3 * $limit}]]]
        }
    }

    # SATURATION
    set reports [reports $log dev]
    if {[catch {state $reports op $devices 4} states]} {
        return [list void $states]
    }
    set least ""
    foreach device $devices values $states {
        if {![selected $device [dict get $rules saturated]] || [dict get $device name] in $exempt} {
            continue
        }
        lassign $values vds vdsat
        set margin [expr {abs($vds) - abs($vdsat)}]
        if {$margin < 0} {
            return [list $off [format "%s (%s) is out of saturation: |vds| %.4f V under vdsat %.4f V" \
                [dict get $device name] [join [dict get $device nets]] [expr {abs($vds)}] [expr {abs($vdsat)}]]]
        }
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    if {$least eq ""} {
        return [list void "no transistor of the saturated nets was found in the cells"]
    }

    # LATER ANALYSES
    set match [dict get $rules match]
    set ends [reports $log end]
    set nodes [reports $log node]
    set terminals [terminals $devices]
    set run 0
    foreach {word line} [lrange $analyses 2 end] {
        set tag a[incr run]
        if {$word in {ac noise}} {
            if {[catch {state $reports $tag $devices 3} later]} {
                return [list void $later]
            }
            foreach device $devices before $states after $later {
                lassign $before vds - vgs vbs
                foreach quantity {vds vgs vbs} was [list $vds $vgs $vbs] now $after {
                    if {abs($now - $was) > $match} {
                        return [list moved [format "%s of %s moved from %.4f to %.4f V in the %s run" \
                            $quantity [dict get $device name] $was $now $word]]
                    }
                }
            }
            continue
        }
        set stop [spice_number [lindex [regexp -all -inline {\S+} $line] 2]]
        if {$stop eq "" || ![dict exists $ends $tag] || ![string is double -strict [dict get $ends $tag]]} {
            return [list void "the end of the tran run '$line' cannot be read"]
        }
        if {[dict get $ends $tag] < $stop * (1 - 1e-9)} {
            return [list void "the tran run '$line' stopped at [dict get $ends $tag] s"]
        }
        if {[regexp -nocase {\muic\M} $line]} {
            continue
        }
        if {![dict exists $nodes $tag] || [llength [dict get $nodes $tag]] != [llength $terminals]} {
            return [list void "the log does not report every node at the start of the tran run"]
        }
        foreach report [dict get $nodes $tag] node $terminals {
            lassign $report - value
            if {![string is double -strict $value] || ![dict exists $point $node]} {
                return [list void "the start of the tran run cannot be read at $node"]
            }
            if {abs($value - [dict get $point $node]) > $match} {
                return [list moved [format "%s started the tran run at %.4f V, %.4f V in the op" \
                    $node $value [dict get $point $node]]]
            }
        }
    }

    if {$transient} {
        return [list void "ngspice reached the op by its transient op"]
    }
    return [list "" "" $least]
}

# Writes and runs one deck in the run folder; returns {STATUS LOG}.
proc dcop::simulate {dir stem text} {
    foreach old [glob -nocomplain -directory $dir dcop_op.raw $stem.log $stem.err] {
        file delete $old
    }
    write_text [file join $dir $stem.sp] $text
    set status 0
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2> "$2.err"} sh $dir $stem} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status {*}[logs $dir $stem]]
}

# The standard output and the error stream of a run, each empty where it is missing. ngspice
# writes its notes to the error stream, which would break the lines of the log if they shared
# one file.
proc dcop::logs {dir stem} {
    set texts {}
    foreach suffix {log err} {
        set path [file join $dir $stem.$suffix]
        lappend texts [expr {[file readable $path] ? [read_text $path] : ""}]
    }
    return $texts
}

# Everything a judgement needs from a deck, its cells and its judge file, as a dict.
proc dcop::prepare {text netlist judge} {
    set flat [expr {![regexp -nocase -line {^\s*xcore\s} $netlist]}]
    set body [body $text $flat]
    lassign [netlist $netlist] cells
    lassign [netlist $body] - top
    set devices [devices $cells $top]
    if {![llength $devices]} {
        fail "the deck instantiates no cell with a transistor"
    }
    return [dict create title [lindex [split $text \n] 0] body $body devices $devices \
        rules [rules $judge] analyses [analyses $body] counts [figures $body]]
}

# Judges a run folder that holds a deck already written by this script, as rerun.tcl does.
proc dcop::judge_folder {dir stem status netlist judge vdd {exempt {}}} {
    set text [read_text [file join $dir $stem.sp]]
    lassign [logs $dir $stem] log errors
    lassign [netlist $netlist] cells
    set body [join [lrange [split $text \n] 1 end] \n]
    lassign [netlist $body] - top
    set devices [devices $cells $top]
    return [verdict $dir $stem $status $log $errors $devices [rules $judge] $vdd [figures $body] [analyses $body] $exempt]
}

proc dcop::main {arguments} {
    variable ways
    global env
    if {[llength $arguments] != 2} {
        fail "usage: tclsh benches/dcop.tcl JUDGE DECK"
    }
    lassign $arguments judge_path deck_path
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; signoff runs this script as a command bench"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is '$vdd'"
    }
    set dir $env(SIGNOFF_DIR)
    set netlist_path [file normalize $env(SIGNOFF_NETLIST)]
    set bench [prepare [read_text $deck_path] [read_text $netlist_path] [read_text $judge_path]]
    set header [read_text $env(SIGNOFF_HEADER)]
    set include $netlist_path
    set folder [file normalize $dir]
    if {[string first $folder/ $netlist_path] == 0} {
        set include [string range $netlist_path [expr {[string length $folder] + 1}] end]
    }
    dict with bench {}

    set reasons {}
    foreach way [dict keys $ways] {
        set stem dcop_$way
        set text [deck $title $body $header $include [dict get $ways $way] $devices {}]
        lassign [simulate $dir $stem $text] status log errors
        lassign [verdict $dir $stem $status $log $errors $devices $rules $vdd $counts $analyses] kind reason least
        set held 0
        if {$kind eq "moved"} {
            set judged [point [file join $dir dcop_op.raw]]
            set stem ${stem}_held
            set text [deck $title $body $header $include {} $devices $judged]
            lassign [simulate $dir $stem $text] status log errors
            lassign [verdict $dir $stem $status $log $errors $devices $rules $vdd $counts $analyses] again why least
            if {$again eq ""} {
                set kind ""
                set held 1
            } else {
                append reason "; held at the op, $why"
            }
        }
        if {$kind eq ""} {
            file copy -force [file join $dir $stem.sp] [file join $dir run.sp]
            file copy -force [file join $dir $stem.log] [file join $dir run.log]
            file copy -force [file join $dir $stem.err] [file join $dir run.err]
            write_text [file join $dir dcop.txt] [join [list "way $way" "held $held" "vdd $vdd" \
                "judge $judge_path" "deck [file normalize $deck_path]" \
                [format "saturation_margin_mv %.1f" [expr {1e3 * $least}]]] \n]\n
            puts [join [printed $log $counts] \n]
            return
        }
        lappend reasons "$way: $reason"
    }
    fail "no way reached a judged operating point ([join $reasons {; }])" 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dcop::main $argv} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "DCOP"} {
            puts stderr "dcop: $message"
            exit [lindex $code 1]
        }
        puts stderr "dcop: [dict get $options -errorinfo]"
        exit 1
    }
}
