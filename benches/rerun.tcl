# RERUNS OF A SIGNOFF DECK
# hotgain.tcl, swing_ends.tcl, noise_layout.tcl and icmr.tcl rerun one deck of a signoff sim
# folder with a change of their own, in a run folder that replaces the last one only when the
# run succeeds.
# Each rerun's operating point is judged by dcop.tcl with the judge and supply of the signoff run.
source [file join [file dirname [file normalize [info script]]] dcop.tcl]

namespace eval rerun {
    namespace export fail read_text write_text inputs folder attempt simulate
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc rerun::fail {message} {
    return -code error -errorcode RERUN $message
}

proc rerun::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc rerun::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a procedure of dcop.tcl; its own errors become ours.
proc rerun::dcop_call {what name args} {
    if {[catch {dcop::$name {*}$args} result options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "DCOP"} {
            fail "$what: $result"
        }
        return -options $options $result
    }
    return $result
}

# The judge file and the supply that dcop.txt of a signoff run names, as {judge TEXT vdd VOLTS}.
# A relative judge path is taken from the project's root, where signoff runs dcop.tcl.
proc rerun::judgement {folder} {
    variable root
    set path [file join $folder dcop.txt]
    set record [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+)\s+(\S.*?)\s*$} $line -> key value]} {
            dict set record $key $value
        }
    }
    foreach key {judge vdd} {
        if {![dict exists $record $key]} {
            fail "$path names no $key"
        }
    }
    set vdd [dict get $record vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "$path gives vdd as '$vdd'"
    }
    set judge [read_text [file join $root [dict get $record judge]]]
    dcop_call "the judge named in $path" rules $judge
    return [dict create judge $judge vdd $vdd]
}

# The deck, the cells, the ngspice start-up file and the judgement of one bench at one corner,
# as signoff ran them.
proc rerun::inputs {sim bench corner} {
    set from [file join $sim spec $bench $corner]
    return [list [read_text [file join $from run.sp]] [read_text [file join $from cells.spice]] \
        [read_text [file join $sim spice .spiceinit]] [judgement $from]]
}

# Writes the cells and the ngspice start-up file of a run folder.
proc rerun::folder {folder deck cells init} {
    # The judge reads the cells written here, so the deck must run on exactly those.
    if {[regexp -all -line {^\.include\s+"?cells\.spice"?\s*$} $deck] != 1} {
        fail "the deck does not include cells.spice exactly once"
    }
    file mkdir $folder
    write_text [file join $folder cells.spice] $cells
    write_text [file join $folder .spiceinit] $init
}

# Runs a deck as STEM.sp in a run folder written by folder and judges its operating point,
# leaving the saturation of the devices named in exempt to the caller. Returns {KIND REASON LOG}
# with KIND empty when the point holds, "failed" when ngspice reports a failed analysis, and
# otherwise the kind of dcop::verdict.
proc rerun::attempt {folder stem deck cells judgement {exempt {}}} {
    file delete [file join $folder dcop_op.raw]
    write_text [file join $folder $stem.sp] $deck

    # ngspice writes notes to stderr, which would break the report lines in a shared file
    set status 0
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2> "$2.err"} sh $folder $stem} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "ngspice failed in $folder: $message"
        }
        set status [lindex $code 2]
    }
    set log [read_text [file join $folder $stem.log]]
    set errors [read_text [file join $folder $stem.err]]
    if {[regexp -line {^.*\mfailed!.*$} "$log\n$errors" line]} {
        return [list failed "ngspice in $folder: [string trim $line]" $log]
    }

    set verdict [dcop_call "cannot judge the rerun in $folder" judge_folder $folder $stem $status $cells \
        [dict get $judgement judge] [dict get $judgement vdd] $exempt]
    lassign $verdict kind reason
    return [list $kind $reason $log]
}

# Writes a run folder, runs ngspice in it and judges its operating point; returns the log.
proc rerun::simulate {folder deck cells init judgement} {
    folder $folder $deck $cells $init
    lassign [attempt $folder run $deck $cells $judgement] kind reason log
    if {$kind eq "failed"} {
        fail $reason
    }
    if {$kind ne ""} {
        fail "the operating point of the rerun in $folder does not hold: $reason"
    }
    return $log
}

# Runs main on the command line's words: an error of ours is one line and exit status 2,
# anything else its stack and exit status 1.
proc rerun::command {name main arguments} {
    if {[catch {$main $arguments} message options]} {
        if {[dict get $options -errorcode] ne "RERUN"} {
            puts stderr "$name: [dict get $options -errorinfo]"
            exit 1
        }
        puts stderr "$name: $message"
        exit 2
    }
}
