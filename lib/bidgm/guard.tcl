namespace eval bidgm::guard {
    variable script [file join $bidgm::dir guard.py]
    variable summary {^guard: (PASS|FAIL) rings \d+ rows \d+ dummies \d+ resistor rows \d+($|: )}
}

# The text of a run of guard.py, and its exit status.
proc bidgm::guard::run {python arguments} {
    variable script
    set code [catch {exec -ignorestderr -- $python $script {*}$arguments 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code == 0} {
        return [list 0 $output]
    }
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
        bidgm::fail "cannot run $python: $output"
    }
    return [list [lindex $errorcode 2] $output]
}

# The row of the pending list whose key matches bidgm:layout:guard/CELL, as {key reason}, or
# an empty list.  Keys may hold glob patterns (bidgm:layout:*).
proc bidgm::guard::listing {path cell} {
    set name bidgm:layout:guard/$cell
    set count 0
    foreach line [split [bidgm::read_text $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            bidgm::fail "$path:$count: a row needs a key and a reason"
        }
        if {[string match $key $name]} {
            return [list $key $reason]
        }
    }
    return {}
}

proc bidgm::guard::main {arguments} {
    variable summary
    lassign [bidgm::options $arguments {-gds "" -cell "" -ports {INP INN} -pending ""}] options words
    if {[llength $words]} {
        bidgm::fail "unexpected '[lindex $words 0]' (usage: guard -gds FILE -cell CELL ?-ports {INP INN}? ?-pending FILE?)"
    }
    foreach option {-gds -cell} {
        if {[dict get $options $option] eq ""} {
            bidgm::fail "$option is required"
        }
    }
    set gds [file normalize [dict get $options -gds]]
    set cell [dict get $options -cell]
    set ports [dict get $options -ports]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        bidgm::fail "'$cell' is not a cell name"
    }
    if {[catch {llength $ports} count] || $count == 0} {
        bidgm::fail "-ports needs one port name or more"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z0-9_]+$} $port]} {
            bidgm::fail "'$port' is not a port name"
        }
    }
    set listed {}
    if {[dict get $options -pending] ne ""} {
        set listed [listing [dict get $options -pending] $cell]
    }
    if {![file readable $gds]} {
        bidgm::fail "cannot read $gds"
    }
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        bidgm::fail "PYTHON_EXE is not set (a Python with KLayout's klayout module)"
    }
    set python $::env(PYTHON_EXE)
    if {[auto_execok $python] eq ""} {
        bidgm::fail "PYTHON_EXE $python is not a program"
    }

    # RUN
    lassign [run $python [list $gds $cell {*}$ports]] status output
    set lines [split [string trimright $output \n] \n]
    set last [lindex $lines end]
    if {$status == 2 && [string match "guard: *" $last]} {
        bidgm::fail [string range $last 7 end]
    }
    set expected [expr {$status == 0 ? "PASS" : "FAIL"}]
    if {$status ni {0 1} || ![regexp $summary $last -> result] || $result ne $expected} {
        if {[string trim $last] eq ""} {
            bidgm::fail "guard.py stopped without its result (exit $status) and printed nothing"
        }
        bidgm::fail "guard.py stopped without its result (exit $status): [string trim $last]"
    }

    # PENDING LIST
    # A failure listed in the pending list is shown in full and does not fail the run.  A cell
    # listed by its own key that passes fails, so that the row is taken out.
    set body [lrange $lines 0 end-1]
    if {$listed ne ""} {
        lassign $listed key reason
        if {$status == 1} {
            lappend body "listed: $key in the pending list ($reason)"
            set status 0
        } elseif {$key eq "bidgm:layout:guard/$cell"} {
            lappend body "listed: $key in the pending list, but $cell passes"
            set last "guard: FAIL[string range $last 11 end]: $cell passes but is listed as pending"
            set status 1
        }
    }
    puts [join [concat $body [list $last]] \n]
    return $status
}
