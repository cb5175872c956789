namespace eval bidgm::worst {}

# Worst corner of one figure: the least value against a lower bound, the greatest against an
# upper bound. values is {CORNER VALUE ...}; every corner listed must be there. A tie goes to
# the corner listed first. Returns {CORNER VALUE}.
proc bidgm::worst::reduce {values bound corners {name figure}} {
    if {$bound ni {lower upper}} {
        bidgm::fail "$name: the bound must be lower or upper, not '$bound'"
    }
    if {[llength $corners] == 0} {
        bidgm::fail "$name: no corner to reduce"
    }
    if {[catch {dict size $values}]} {
        bidgm::fail "$name: the values are not pairs of corner and number"
    }
    set worst {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            bidgm::fail "$name: no value at corner $corner"
        }
        set value [dict get $values $corner]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            bidgm::fail "$name at $corner: '$value' is not a number"
        }
        if {$worst eq ""
                || ($bound eq "lower" && $value < [lindex $worst 1])
                || ($bound eq "upper" && $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    foreach corner [dict keys $values] {
        if {$corner ni $corners} {
            bidgm::fail "$name: value at $corner, which is not a corner of the limits"
        }
    }
    return $worst
}
