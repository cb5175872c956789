package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set corners {tt ss ff}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# UNEQUAL VALUES, BOTH ORDERS
test lower-first {the least value against a lower bound, met first} -body {
    bidgm::worst::reduce {tt 71.3 ss 68.2 ff 72.2} lower $corners
} -result {ss 68.2}

test lower-last {the least value against a lower bound, met last} -body {
    bidgm::worst::reduce {tt 72.2 ss 71.3 ff 68.2} lower $corners
} -result {ff 68.2}

test upper-first {the greatest value against an upper bound, met first} -body {
    bidgm::worst::reduce {tt 165.1 ss 163.7 ff 164.4} upper $corners
} -result {tt 165.1}

test upper-last {the greatest value against an upper bound, met last} -body {
    bidgm::worst::reduce {tt 163.7 ss 164.4 ff 165.1} upper $corners
} -result {ff 165.1}

test negative {negative values against an upper bound} -body {
    bidgm::worst::reduce {tt -3.5 ss -0.2 ff -1.1} upper $corners
} -result {ss -0.2}

test close {values apart by one part in a million} -body {
    bidgm::worst::reduce {tt 20.000001 ss 20.000000 ff 20.000002} lower $corners
} -result {ss 20.000000}

# TIE
test tie {a tie goes to the corner listed first} -body {
    bidgm::worst::reduce {ff 68.2 tt 71.3 ss 68.2} lower $corners
} -result {ss 68.2}

# MISSING AND GARBLED
test missing {a corner without a value is an error} -body {
    fails {bidgm::worst::reduce {tt 71.3 ff 72.2} lower $corners gain} "gain: no value at corner ss"
} -result failed

test extra {a value at a corner that the limits do not hold is an error} -body {
    fails {bidgm::worst::reduce {tt 71.3 ss 68.2 ff 72.2 nocorner 50} lower $corners} "*not a corner*"
} -result failed

test garbled {a word for a figure is an error} -body {
    fails {bidgm::worst::reduce {tt 71.3 ss 68.2dB ff 72.2} lower $corners gain} "gain at ss: '68.2dB' is not a number"
} -result failed

test not-a-number {nan is not a figure} -body {
    fails {bidgm::worst::reduce {tt 71.3 ss nan ff 72.2} lower $corners} "*is not a number"
} -result failed

test empty {an empty figure is an error} -body {
    fails {bidgm::worst::reduce {tt 71.3 ss {} ff 72.2} lower $corners} "*is not a number"
} -result failed

test odd {values that are not pairs are an error} -body {
    fails {bidgm::worst::reduce {tt 71.3 ss} lower $corners} "*not pairs*"
} -result failed

test bound {an unknown bound is an error} -body {
    fails {bidgm::worst::reduce {tt 1 ss 2 ff 3} least $corners} "*lower or upper*"
} -result failed

cleanupTests
