source [file join [file dirname [file normalize [info script]]] rerun.tcl]

# NOISE OF THE EXTRACTED CELL
# The extracted netlist renumbers the transistors, so they are grouped by type and gate net,
# and the wiring resistors by the net they belong to. Net names lose the part from "__" on.
namespace eval noise_layout {
    namespace import ::rerun::*
    variable coverage 1e-3
}

# Asks the deck's first noise analysis, the output noise, for the summary of every source and
# writes its integrated plot (noise2) as ASCII before the end of the control block. Later noise
# analyses, such as the input-referred density, are left as they are.
proc noise_layout::summarise {deck} {
    set lines [split $deck \n]
    set index [lsearch -regexp $lines {^noise\s}]
    if {$index < 0} {
        fail "the deck has no noise line"
    }
    set line [lindex $lines $index]
    if {[llength [regexp -all -inline {\S+} $line]] != 7} {
        fail "'$line' is not a noise line without a summary"
    }
    set deck [join [lreplace $lines $index $index "$line 1"] \n]
    set write "setplot noise2\nset filetype=ascii\nwrite noise_layout.raw"
    if {[regsub -all -line {^\.endc\s*$} $deck "$write\n&" deck] != 1} {
        fail "the deck needs exactly one .endc line"
    }
    return $deck
}

proc noise_layout::net {node} {
    return [regsub {__.*$} $node ""]
}

# Returns a dict from each lower-case instance name to its group: "nfet GATE" or "pfet GATE"
# for a transistor, "wire NET" for a resistor element and the model for other subcircuits.
proc noise_layout::devices {cells} {
    set groups [dict create]
    foreach line [split $cells \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        if {[string match r* $name]} {
            if {[llength $fields] < 4} {
                fail "'$line' is not a resistor line"
            }
            dict set groups $name "wire [net [lindex $fields 1]]"
        } elseif {[string match x* $name]} {
            set model [lsearch -inline -regexp [lrange $fields 1 end] {^sky130_fd_pr__}]
            if {[regexp {^sky130_fd_pr__([np]fet)_01v8$} $model -> type]} {
                if {[lindex $fields 5] ne $model} {
                    fail "$name has no drain, gate, source and bulk before its model"
                }
                dict set groups $name "$type [net [lindex $fields 2]]"
            } elseif {$model ne ""} {
                dict set groups $name [regsub {^sky130_fd_pr__} $model ""]
            }
        }
    }
    if {![dict size $groups]} {
        fail "the cells hold no devices"
    }
    return $groups
}

# Reads an ASCII raw file of one point into a dict from vector name to value.
proc noise_layout::raw {text} {
    set lines [split $text \n]
    set header [lsearch -exact $lines Variables:]
    set body [lsearch -exact $lines Values:]
    if {$header < 0 || $body < $header} {
        fail "the raw file has no variables and values"
    }
    if {[lsearch -regexp [lrange $lines 0 $header] {^No\. Points:\s*1\s*$}] < 0} {
        fail "the raw file does not hold exactly one point"
    }
    set counts [lsearch -inline -regexp [lrange $lines 0 $header] {^No\. Variables:}]
    if {![regexp {^No\. Variables:\s*(\d+)\s*$} $counts -> count]} {
        fail "the raw file does not count its vectors"
    }
    set vectors {}
    foreach line [lrange $lines [expr {$header + 1}] [expr {$body - 1}]] {
        if {![regexp {^\s*\d+\s+(\S+)\s+\S+\s*$} $line -> name]} {
            fail "unparsed variable line '$line'"
        }
        regexp {^v\((.*)\)$} $name -> name
        lappend vectors $name
    }
    set numbers [regexp -all -inline {\S+} [join [lrange $lines [expr {$body + 1}] end] " "]]
    if {[llength $vectors] != $count || [llength $numbers] != $count + 1 || [lindex $numbers 0] ne "0"} {
        fail "the raw file holds [llength $vectors] names and [expr {[llength $numbers] - 1}] values, not $count"
    }
    set result [dict create]
    foreach name $vectors value [lrange $numbers 1 end] {
        if {![string is double -strict $value]} {
            fail "'$value' of $name is not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc noise_layout::add_to {sums key value} {
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
    return $sums
}

# Adds up the integrated noise power (uV^2) of every device by group, and its flicker part.
proc noise_layout::add_up {vectors groups} {
    variable coverage
    if {![dict exists $vectors onoise_total]} {
        fail "the raw file has no onoise_total"
    }
    set total [expr {[dict get $vectors onoise_total] ** 2 * 1e12}]
    set power [dict create]
    set flicker [dict create]
    dict for {name value} $vectors {
        set uv2 [expr {$value ** 2 * 1e12}]
        if {$name eq "onoise_total" || ![string match onoise_total* $name]} {
            continue
        }
        if {[regexp {^onoise_total\.m\.xdut\.([^.]+)\.m[^.]+(?:\.(\w+))?$} $name -> instance part]} {
            set kind [expr {$part eq "" ? "power" : ($part eq "1overf" ? "flicker" : "")}]
        } elseif {[regexp {^onoise_total_r\.xdut\.([^.]+)} $name -> instance]} {
            if {[regexp {_(thermal|1overf)$} $name]} {
                continue
            }
            set kind power
        } else {
            fail "unclassified noise source $name"
        }
        if {![dict exists $groups $instance]} {
            fail "$instance of $name is not in the cells"
        }
        set group [dict get $groups $instance]
        if {$kind eq "power"} {
            set power [add_to $power $group $uv2]
        } elseif {$kind eq "flicker"} {
            set flicker [add_to $flicker $group $uv2]
        }
    }
    set grouped 0.0
    dict for {group uv2} $power {
        set grouped [expr {$grouped + $uv2}]
    }
    if {abs($grouped - $total) > $coverage * $total} {
        fail [format "the groups add up to %.2f uV^2 of %.2f uV^2" $grouped $total]
    }
    return [list $total $power $flicker]
}

proc noise_layout::report {corner total power flicker} {
    set sums [dict create transistor 0.0 wire 0.0 other 0.0]
    dict for {group uv2} $power {
        set kind [expr {[regexp {^[np]fet } $group] ? "transistor" : ([string match "wire *" $group] ? "wire" : "other")}]
        dict set sums $kind [expr {[dict get $sums $kind] + $uv2}]
    }
    set lines [list [format "noise_layout %s: total_uv2=%.2f, transistor_uv2=%.2f, wire_uv2=%.2f, other_uv2=%.4f" \
        $corner $total [dict get $sums transistor] [dict get $sums wire] [dict get $sums other]]]
    foreach {group uv2} [lsort -real -decreasing -stride 2 -index 1 $power] {
        if {[dict exists $flicker $group]} {
            lappend lines [format "%s: %.3f uV^2, flicker %.3f" $group $uv2 [dict get $flicker $group]]
        } else {
            lappend lines [format "%s: %.3f uV^2" $group $uv2]
        }
    }
    return [join $lines \n]
}

proc noise_layout::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh benches/noise_layout.tcl SIGNOFF_FOLDER CORNER RUN_FOLDER"
    }
    lassign $arguments sim corner run
    lassign [inputs $sim noise $corner] deck cells init judgement
    set deck [summarise $deck]
    set groups [devices $cells]
    set fresh $run.new
    file delete -force $fresh
    simulate $fresh $deck $cells $init $judgement
    lassign [add_up [raw [read_text [file join $fresh noise_layout.raw]]] $groups] total power flicker
    set text [report $corner $total $power $flicker]
    file delete -force $run
    file rename $fresh $run
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rerun::command noise_layout noise_layout::main $argv
}
