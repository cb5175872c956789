# Runs a DC bench deck for signoff as a command bench, with a second and third way to the
# operating point: tclsh benches/dcop.tcl DECK
#
# On the RC-extracted cell, Newton and gmin stepping can carry a sense resistor past about
# 800 V, where the kit's xhigh_po body turns negative. ngspice then either reports an error
# from the body expression or settles on a solution with the resistor chain at kilovolts.
# Each way is tried in turn, and the figures of the first run whose log holds no error and
# whose node voltages all lie within the rails (0.5 V of margin) are printed.

set ways {
    newton {}
    gmin   {.option noopiter}
    source {.option noopiter gminsteps=0}
}
set margin 0.5

# signoff's own pattern for a log whose results are worthless
set fatal {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open input file|Undefined parameter}

proc fail {code message} {
    puts stderr "dcop: $message"
    exit $code
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail 2 "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# DECK
# The bench without its title, cells, model files, .end or its own choice of method.
proc body {text flat} {
    set lines {}
    set skip 0
    foreach line [lrange [split $text \n] 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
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
    if {![regexp -line {^\.control\s*$} $body] || ![regexp -line {^\s*op\s*$} $body]} {
        fail 2 "the deck needs a .control section with an op"
    }
    return $body
}

proc deck {title body header netlist way raw} {
    global ways
    set options [dict get $ways $way]
    set body [regsub -line {^\.control\s*$} $body "$options\n.control"]
    set body [regsub -line {^\s*op\s*$} $body "op\nset filetype=ascii\nwrite $raw"]
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n$body\n.end\n"
}

# RESULTS
# Every node voltage of an ASCII raw file of one operating point.
proc voltages {path} {
    set text [slurp $path]
    set head [string first "\nVariables:\n" $text]
    set tail [string first "\nValues:\n" $text]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || $head < 0 || $tail < $head} {
        return ""
    }
    set names [string range $text [expr {$head + 12}] $tail]
    set values [string range $text [expr {$tail + 9}] end]
    set kinds {}
    foreach line [split [string trim $names] \n] {
        lappend kinds [lindex $line 2]
    }
    set numbers [lrange [regexp -all -inline {\S+} $values] 1 end]
    if {[llength $kinds] != $count || [llength $numbers] != $count} {
        return ""
    }
    set result {}
    foreach kind $kinds number $numbers {
        if {![string is double -strict $number]} {
            return ""
        }
        if {$kind eq "voltage"} {
            lappend result $number
        }
    }
    return $result
}

proc judge {log raw vdd} {
    global fatal margin
    foreach line [split $log \n] {
        if {[regexp $fatal $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    if {![file exists $raw]} {
        return "no operating point was written"
    }
    set values [voltages $raw]
    if {$values eq ""} {
        return "the operating point in $raw cannot be read"
    }
    foreach value $values {
        if {$value < -$margin || $value > $vdd + $margin} {
            return "a node lies at $value V, outside the rails"
        }
    }
    return ""
}

# MAIN
if {[llength $argv] != 1} {
    fail 2 "usage: tclsh benches/dcop.tcl DECK"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail 2 "$name is not set; signoff runs this script as a command bench"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail 2 "SIGNOFF_VDD is '$vdd'"
}
set text [slurp [lindex $argv 0]]
set netlist [slurp $env(SIGNOFF_NETLIST)]
set flat [expr {![regexp -nocase -line {^\s*xcore\s} $netlist]}]
set title [lindex [split $text \n] 0]
set body [body $text $flat]

set reasons {}
foreach way [dict keys $ways] {
    set stem [file join $env(SIGNOFF_DIR) dcop_$way]
    file delete $stem.raw
    spill $stem.sp [deck $title $body $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $way $stem.raw]
    catch {exec ngspice -b $stem.sp >& $stem.log}
    set log [slurp $stem.log]
    set reason [judge $log $stem.raw $vdd]
    if {$reason eq ""} {
        foreach line [split $log \n] {
            if {[regexp {^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$} $line] && ![regexp {^\s*No\.} $line]} {
                puts [string trim $line]
            }
        }
        exit 0
    }
    lappend reasons "$way: $reason"
}
fail 1 "no way reached a clean operating point ([join $reasons {; }])"
