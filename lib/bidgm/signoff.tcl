namespace eval bidgm::signoff {
    variable usage {signoff ota ?-config signoff/ota.toml? ?-pending signoff/pending?}
}

proc bidgm::signoff::main {arguments} {
    variable usage
    lassign [bidgm::options $arguments {-config "" -pending signoff/pending}] options words
    if {[llength $words] != 1} {
        bidgm::fail "name one block (usage: $usage)"
    }
    set block [lindex $words 0]
    if {![regexp {^[A-Za-z0-9_]+$} $block]} {
        bidgm::fail "'$block' is not a block name"
    }
    set config [dict get $options -config]
    if {$config eq ""} {
        set config [file join signoff $block.toml]
    }
    if {![file readable $config]} {
        bidgm::fail "cannot read $config"
    }
    if {[auto_execok signoff] eq ""} {
        bidgm::fail "signoff is not on the PATH"
    }

    # RUN
    # Each line of signoff is shown as it comes and kept in a file beside signoff's own folder,
    # which each run empties. The file takes its name only when the run has ended.
    set log [file join build signoff $block.txt]
    file mkdir [file dirname $log]
    puts stderr "signoff run $config (its text goes to $log)"
    if {[catch {open |[list signoff run $config 2>@1] r} pipe]} {
        bidgm::fail "cannot run signoff: $pipe"
    }
    set keep [open $log.new w]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        puts $keep $line
    }
    close $keep
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message details]
    set status [bidgm::exit_status signoff $code $message $details]
    file rename -force $log.new $log
    set lines [split [string trim [bidgm::read_text $log]] \n]
    set verdict [string trim [lindex $lines end]]
    if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\M} $verdict]} {
        puts stderr "bidgm signoff: signoff run ended without its verdict (exit $status): $verdict (see $log)"
        return [expr {$status ? $status : 2}]
    }

    # PENDING LIST
    set pending [dict get $options -pending]
    puts "--- $pending"
    if {[file exists $pending]} {
        puts -nonewline [bidgm::read_text $pending]
    } else {
        puts "(there is no pending list)"
    }
    return $status
}
