package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm
set scratch [file join $root build tests cli]
file delete -force $scratch
file mkdir $scratch

# Exit status, standard output and standard error of bin/bidgm.
proc cli {args} {
    global root scratch
    set code [catch {exec [info nameofexecutable] [file join $root bin bidgm] {*}$args \
        2> [file join $scratch stderr]} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    set handle [open [file join $scratch stderr]]
    set errors [string trim [read $handle]]
    close $handle
    return [list $status $output $errors]
}

# HELP
test help-list {bidgm help lists every command} -body {
    lassign [cli help] status output
    list $status [llength [lsearch -all -regexp [split $output \n] {^  [a-z]+ }]]
} -result {0 11}

foreach command [dict keys $bidgm::commands] {
    test help-$command "bidgm help $command and $command -h print the same usage" -body {
        lassign [cli help $command] status output
        lassign [cli $command -h] again repeated
        list $status [string match "bidgm $command*" $output] $again [string equal $output $repeated]
    } -result {0 1 0 1}
}

test help-subcommand {help as a command's first word is its usage} -body {
    list [lindex [cli lut help] 1] [lindex [cli signoff help] 1]
} -result [list [lindex [cli help lut] 1] [lindex [cli help signoff] 1]]

test help-unknown {help for no such command is one line and exit 2} -body {
    cli help nokit
} -result {2 {} {bidgm help: no command 'nokit' (bidgm help lists them)}}

test help-options {each command's usage names every option that it takes} -body {
    set missing {}
    foreach {command options} {
        antenna {-gds -cell}
        bench {-corners -mc -seed -config -out -jobs}
        crosscheck {-ac -loop -hot -hand -corner -pending}
        guard {-gds -cell -ports -pending}
        layout {-style -par -out}
        lut {-dev -L -corners -switch -narrow -jobs -dir -limits -W -vgs -gmid -idw -vds -vsb -out}
        predict {-only -par -pending -lut -dir}
        sch {-out -netlist -svg}
        signoff {-config -pending}
        size {-spec -out -limits -dir -ota -cf}
    } {
        set usage [join [dict get $bidgm::usage $command] \n]
        foreach option $options {
            if {![regexp "(^|\[^-A-Za-z\])[string map {- \\-} $option]\\M" $usage]} {
                lappend missing "$command $option"
            }
        }
    }
    set missing
} -result {}

# FAULTS OF THE TOOL
# A stand-in command that fails as a fault of the tool would, not with a BIDGM error.
test internal-error {an error that is no BIDGM error is one line, exit 1, with its stack in a file} -setup {
    set saved [info body bidgm::guard::main]
    set arguments [info args bidgm::guard::main]
    proc bidgm::guard::main {arguments} {
        expr {1 / 0}
    }
    set here [pwd]
    cd $scratch
} -body {
    set status [bidgm::main {guard -gds x}]
    list $status [file exists [file join $scratch build bidgm-error.txt]] \
        [string match "*divide by zero*" [read [set handle [open [file join $scratch build bidgm-error.txt]]]][close $handle]]
} -cleanup {
    cd $here
    proc bidgm::guard::main $arguments $saved
} -result {1 1 1}

# LISTS TYPED IN BRACES
# The shell passes each word of a braced list on its own, and bidgm joins them again.
test regroup-typed {the statement of work's lists come back whole} -body {
    bidgm::regroup [list -dev "\{nfet_01v8" "pfet_01v8\}" -L "\{0.5" 1 "2\}" -corners "\{tt\}"]
} -result {-dev {nfet_01v8 pfet_01v8} -L {0.5 1 2} -corners tt}

test regroup-nested {a brace inside a list does not end it} -body {
    bidgm::regroup [list -x "\{a" "\{b" "c\}" "d\}" e]
} -result {-x {a {b c} d} e}

test regroup-unclosed {a list whose brace is not closed before a later list fails} -body {
    catch {bidgm::regroup [list -dev "\{nfet_01v8" -L "\{0.5" "1\}" -corners tt]} message
    set message
} -result {an opening brace has no closing one}

test regroup-extra-close {a closing brace without its opening one fails} -body {
    catch {bidgm::regroup [list -L "\{1" "2\}\}" x]} message
    set message
} -result "a closing brace in '2\}\}' has no opening one"

test regroup-cli {an unclosed brace reaches the user as one line with exit 2} -body {
    lrange [cli lut build -dev "\{nfet_01v8" -L "\{0.5" "1\}" -corners tt] 0 end
} -result {2 {} {bidgm lut: an opening brace has no closing one}}

cleanupTests
