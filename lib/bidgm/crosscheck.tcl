namespace eval bidgm::crosscheck {
    # name, figure, reference figure, kind of difference, limit, unit
    variable checks {
        pm_methods      {loop dm_pm_deg}              {ac ac_pm_deg}                abs 3.0  deg
        gain_methods    {ac gain_db}                  {loop dm_t0_db}               abs 1.0  dB
        ugf_methods     {loop dm_ugf_mhz}             {ac ugf_mhz}                  rel 0.10 {}
        input_drive     {ac gain_db}                  {ac gain_1k_db}               abs 1.0  dB
        cm_ugf_hand     {loop cm_ugf_mhz}             {hand cm_ugf_mhz}             rel 0.15 {}
        hot_gain_ss     {hotgain ss gain_db}          {hand hot_gain_ss_db}         abs 1.0  dB
        hot_gain_low_rc {hotgain ss_low_rc gain_db}   {hand hot_gain_ss_low_rc_db}  abs 1.0  dB
    }
    variable hot_corners {ss ss_low_rc}  ;# fixed corners of 'make hotgain'
}

proc bidgm::crosscheck::number {text where} {
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^([^.]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)\.\.(.+)$} $text -> low high]
            && [string is double -strict $low] && [string is double -strict $high]
            && $low == $high} {
        return $low
    }
    bidgm::fail "$where: '$text' is not one number"
}

proc bidgm::crosscheck::read_lines {path} {
    return [split [bidgm::read_text $path] \n]
}

# Reads what 'signoff sim CONFIG BENCH --corner C' printed and returns a dict of its figures.
proc bidgm::crosscheck::read_sim {path bench corner} {
    set lines [read_lines $path]
    set found {}
    foreach line $lines {
        if {![string match "$bench $corner:*" $line]} {
            continue
        }
        if {[dict size $found] > 0} {
            bidgm::fail "$path: more than one line for $bench at $corner"
        }
        set body [string trim [string range $line [string length "$bench $corner:"] end]]
        if {$body eq ""} {
            bidgm::fail "$path: no figures for $bench at $corner"
        }
        foreach item [split $body ,] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]} {
                bidgm::fail "$path: cannot parse '$item'"
            }
            dict set found $name [number $value "$path $name"]
        }
    }
    if {[dict size $found] == 0} {
        bidgm::fail "$path: no line for $bench at $corner"
    }
    return $found
}

# Hand values: one 'name = number' a line, '#' starts a comment.
proc bidgm::crosscheck::read_hand {path} {
    set lines [read_lines $path]
    set values {}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            bidgm::fail "$path:$count: cannot parse '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# Checks listed as bidgm:miss:crosscheck/NAME in the pending list.
proc bidgm::crosscheck::read_misses {path} {
    set lines [read_lines $path]
    set misses {}
    set count 0
    foreach line $lines {
        incr count
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            bidgm::fail "$path:$count: a row needs a key and a reason"
        }
        if {[regexp {^bidgm:miss:crosscheck/(.+)$} $key -> name]} {
            lappend misses $name
        }
    }
    return $misses
}

proc bidgm::crosscheck::figure {sources key} {
    if {![dict exists $sources {*}$key]} {
        bidgm::fail "figure [lindex $key end] is missing from the [lrange $key 0 end-1] results"
    }
    return [dict get $sources {*}$key]
}

# Returns one dict per check: name, first, second, difference, limit, unit, pass.
proc bidgm::crosscheck::compare {sources} {
    variable checks
    set results {}
    foreach {name first second kind limit unit} $checks {
        set a [figure $sources $first]
        set b [figure $sources $second]
        if {$kind eq "abs"} {
            set difference [expr {abs($a - $b)}]
        } else {
            if {$b == 0} {
                bidgm::fail "$name: reference figure [lindex $second end] is zero"
            }
            set difference [expr {abs($a - $b) / abs($b)}]
        }
        lappend results [dict create name $name first $a second $b kind $kind \
            difference $difference limit $limit unit $unit \
            pass [expr {$difference <= $limit}]]
    }
    return $results
}

proc bidgm::crosscheck::describe {result {listed 0}} {
    dict with result {
        if {$kind eq "abs"} {
            set text [format "%s: %.4g against %.4g, %.3g %s apart (at most %.3g)" \
                $name $first $second $difference $unit $limit]
        } else {
            set text [format "%s: %.4g against %.4g, %.1f%% apart (at most %.0f%%)" \
                $name $first $second [expr {100 * $difference}] [expr {100 * $limit}]]
        }
        if {$listed && $pass} {
            return "FAIL $text, but it is listed as a miss"
        }
        if {$listed} {
            return "MISS $text (listed)"
        }
        return "[expr {$pass ? "PASS" : "FAIL"}] $text"
    }
}

proc bidgm::crosscheck::main {arguments} {
    variable hot_corners
    set options {-ac "" -loop "" -hot "" -hand "" -corner tt -pending ""}
    if {[llength $arguments] % 2} {
        bidgm::fail "options come in pairs: -ac FILE -loop FILE -hot FILE -hand FILE ?-corner NAME? ?-pending FILE?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            bidgm::fail "unknown option '$option'"
        }
        dict set options $option $value
    }
    foreach option {-ac -loop -hot -hand} {
        if {[dict get $options $option] eq ""} {
            bidgm::fail "$option FILE is required"
        }
    }
    set corner [dict get $options -corner]
    set sources [dict create \
        ac   [read_sim [dict get $options -ac] ac $corner] \
        loop [read_sim [dict get $options -loop] loop $corner] \
        hand [read_hand [dict get $options -hand]]]
    foreach hot_corner $hot_corners {
        dict set sources hotgain $hot_corner [read_sim [dict get $options -hot] hotgain $hot_corner]
    }
    set misses {}
    if {[dict get $options -pending] ne ""} {
        set misses [read_misses [dict get $options -pending]]
    }
    set results [compare $sources]
    foreach name $misses {
        if {[lsearch -exact [lmap result $results {dict get $result name}] $name] < 0} {
            bidgm::fail "pending lists a miss of an unknown check '$name'"
        }
    }
    set failed 0
    foreach result $results {
        set listed [expr {[dict get $result name] in $misses}]
        puts [describe $result $listed]
        if {[dict get $result pass] == $listed} {
            incr failed
        }
    }
    return [expr {$failed ? 1 : 0}]
}
