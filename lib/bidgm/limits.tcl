package require json

namespace eval bidgm::limits {}

# The locked TOML is read by python3's tomllib and handed over as JSON.
proc bidgm::limits::read {path} {
    if {![file readable $path]} {
        bidgm::fail "cannot read the limits file $path"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle)))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        bidgm::fail "cannot parse $path: [lindex [split [string trim $text] \n] end]"
    }
    if {[catch {json::json2dict $text} limits]} {
        bidgm::fail "cannot read the JSON of $path"
    }
    return $limits
}

# Returns {NAME {process P vdd V temp T res R cap C params {...}} ...} for every corner of the
# limits file. res and cap are typical, high or low, typical where the corner leaves them out.
proc bidgm::limits::corners {path} {
    set limits [read $path]
    if {![dict exists $limits corner]} {
        bidgm::fail "$path holds no corner"
    }
    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                bidgm::fail "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                bidgm::fail "$path: corner [dict get $corner name] has a $key that is not a number"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typical
            } elseif {[dict get $corner $key] ni {typical high low}} {
                bidgm::fail "$path: corner [dict get $corner name] has $key '[dict get $corner $key]', not typical, high or low"
            }
        }
        dict set corners [dict get $corner name] [dict create \
            process [dict get $corner process] \
            vdd [dict get $corner vdd] \
            temp [dict get $corner temp] \
            res [dict get $corner res] \
            cap [dict get $corner cap] \
            params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]]
    }
    return $corners
}
