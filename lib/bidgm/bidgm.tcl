package provide bidgm 0.1

namespace eval bidgm {
    variable dir [file dirname [info script]]
    variable commands {
        antenna    {check the antenna rules of one cell of a GDS with Magic}
        crosscheck {check bench figures of one corner against a second method and the hand values}
        help       {list the commands}
    }
}

source [file join $bidgm::dir antenna.tcl]
source [file join $bidgm::dir crosscheck.tcl]

# Errors meant for the user are raised with -errorcode BIDGM and printed on one line.
proc bidgm::fail {message} {
    return -code error -errorcode BIDGM $message
}

proc bidgm::help {} {
    variable commands
    puts "usage: bidgm COMMAND ?options?"
    foreach {name about} $commands {
        puts [format "  %-11s %s" $name $about]
    }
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
        help
        return 0
    }
    try {
        return [${command}::main $arguments]
    } trap BIDGM {message} {
        puts stderr "bidgm $command: $message"
        return 2
    }
}
