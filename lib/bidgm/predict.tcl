source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches dcop.tcl]

namespace eval bidgm::predict {
    variable limit 0.15         ;# .par predictions against the sized netlist
    variable read_limit 0.02    ;# forward table reads against one device
    variable bias_limit 0.005   ;# the device's own VGS, VDS and VBS against its sources, in V
    variable gate_hertz 1e6     ;# frequency of the AC source on each gate
    variable block_figures {gain_db ugf_mhz idd_ua vds_sink_v vsd_source_v}
    variable read_figures {gmid gmgds ft}

    # One point per device on grid lines, with VGS unlike VDS, so that a read with the two axes
    # swapped lands elsewhere in the table and still inside it. The pfet point is in magnitudes
    # (VSG, VSD, VBS), as the tables are.
    variable points {
        nfet_01v8 {l 1 vgs 0.8 vds 0.4 vsb 0}
        pfet_01v8 {l 1 vgs 0.9 vds 0.5 vsb 0}
    }
}

proc bidgm::predict::number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

proc bidgm::predict::is_dict {value} {
    expr {![catch {dict size $value}]}
}

# PAR FILE
proc bidgm::predict::read_par {path} {
    variable block_figures
    set par [bidgm::read_text $path]
    if {![is_dict $par] || ![dict exists $par bidgm-par]} {
        bidgm::fail "$path is not a bidgm-par file"
    }
    if {[dict get $par bidgm-par] ne "1"} {
        bidgm::fail "$path: unknown version bidgm-par [dict get $par bidgm-par]"
    }
    foreach key {corners devices predictions} {
        if {![dict exists $par $key]} {
            bidgm::fail "$path has no $key"
        }
    }
    set corners [dict get $par corners]
    if {[catch {llength $corners} count] || $count == 0} {
        bidgm::fail "$path lists no corners"
    }
    if {[llength [lsort -unique $corners]] != $count} {
        bidgm::fail "$path lists a corner twice"
    }
    set devices [dict get $par devices]
    if {![is_dict $devices]} {
        bidgm::fail "$path: devices is not a list of names and fields"
    }
    dict for {name fields} $devices {
        if {![is_dict $fields]} {
            bidgm::fail "$path: the fields of device $name are garbled"
        }
    }
    set predictions [dict get $par predictions]
    if {![is_dict $predictions]} {
        bidgm::fail "$path: predictions is not a list of corners and figures"
    }
    foreach corner [dict keys $predictions] {
        if {$corner ni $corners} {
            bidgm::fail "$path: predictions at $corner, which is not in corners"
        }
    }
    foreach corner $corners {
        if {![dict exists $predictions $corner]} {
            bidgm::fail "$path: no predictions at $corner"
        }
        set figures [dict get $predictions $corner]
        if {![is_dict $figures] || ![dict exists $figures gm] || ![is_dict [dict get $figures gm]]} {
            bidgm::fail "$path: the predictions at $corner have no gm list of devices and values"
        }
        foreach figure $block_figures {
            if {![dict exists $figures $figure]} {
                bidgm::fail "$path: no $figure predicted at $corner"
            }
            if {![number [dict get $figures $figure]]} {
                bidgm::fail "$path: $figure at $corner, '[dict get $figures $figure]', is not a number"
            }
        }
        dict for {name value} [dict get $figures gm] {
            if {![number $value]} {
                bidgm::fail "$path: gm of $name at $corner, '$value', is not a number"
            }
            if {![dict exists $devices $name]} {
                bidgm::fail "$path: gm of $name is predicted at $corner, but devices has no $name"
            }
            foreach key {type fingers} {
                if {![dict exists $devices $name $key]} {
                    bidgm::fail "$path: device $name has no $key"
                }
            }
            set fingers [dict get $devices $name fingers]
            if {![string is integer -strict $fingers] || $fingers < 1} {
                bidgm::fail "$path: device $name has $fingers fingers"
            }
        }
    }
    return $par
}

# Names of every comparison of a .par, CORNER/FIGURE.
proc bidgm::predict::names {par} {
    variable points
    variable read_figures
    variable block_figures
    set names {}
    foreach corner [dict get $par corners] {
        foreach device [dict keys $points] {
            foreach figure $read_figures {
                lappend names $corner/lut_${device}_$figure
            }
        }
        if {![dict exists $par predictions $corner]} {
            continue
        }
        foreach name [dict keys [dict get $par predictions $corner gm]] {
            lappend names $corner/gm_$name
        }
        foreach figure $block_figures {
            lappend names $corner/$figure
        }
    }
    return $names
}

# Rows bidgm:predict:CORNER/FIGURE of the pending list.
proc bidgm::predict::read_misses {path} {
    set misses {}
    set count 0
    foreach line [bidgm::crosscheck::read_lines $path] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            bidgm::fail "$path:$count: a row needs a key and a reason"
        }
        if {![string match bidgm:predict:* $key]} {
            continue
        }
        if {![regexp {^bidgm:predict:([^/]+/[^/]+)$} $key -> name]} {
            bidgm::fail "$path:$count: '$key' is not bidgm:predict:CORNER/FIGURE"
        }
        lappend misses $name
    }
    return $misses
}

# COMPARISON
# Difference relative to ngspice. A miss that is listed passes as MISS, and a listed row that
# no longer misses fails so that it is taken out of the list.
proc bidgm::predict::judge {predicted simulated limit listed} {
    if {$simulated == 0} {
        set difference [expr {$predicted == 0 ? 0.0 : ($predicted > 0 ? Inf : -Inf)}]
    } else {
        set difference [expr {($predicted - $simulated) / double(abs($simulated))}]
    }
    set miss [expr {abs($difference) > $limit}]
    if {$listed} {
        set verdict [expr {$miss ? "MISS (listed)" : "FAIL (listed, no longer a miss)"}]
    } else {
        set verdict [expr {$miss ? "FAIL" : "PASS"}]
    }
    return [dict create difference $difference verdict $verdict \
        failed [expr {$miss != $listed}]]
}

proc bidgm::predict::heading {} {
    format "%-7s %-22s %12s %12s %10s  %s" corner figure predicted simulated difference verdict
}

proc bidgm::predict::row {corner figure predicted simulated result} {
    set difference [dict get $result difference]
    # rounded first, to print +0.00% rather than -0.00%
    if {abs($difference) < Inf} {
        set difference [expr {round(1e4 * $difference) / 100.0}]
    }
    format "%-7s %-22s %12.5g %12.5g %+9.2f%%  %s" $corner $figure $predicted $simulated \
        $difference [dict get $result verdict]
}

# Judges and prints rows {CORNER FIGURE PREDICTED SIMULATED ...}; returns the count of failures.
proc bidgm::predict::report {rows limit misses} {
    set failed 0
    foreach {corner figure predicted simulated} $rows {
        # A gain is judged as a ratio: 15% of 70 dB would let a factor of 3 pass.
        if {[string match *_db $figure]} {
            set result [judge [expr {10 ** ($predicted / 20.0)}] [expr {10 ** ($simulated / 20.0)}] \
                $limit [expr {"$corner/$figure" in $misses}]]
        } else {
            set result [judge $predicted $simulated $limit [expr {"$corner/$figure" in $misses}]]
        }
        puts [row $corner $figure $predicted $simulated $result]
        incr failed [dict get $result failed]
    }
    return $failed
}

# RUNS
proc bidgm::predict::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Writes deck.sp and .spiceinit in a fresh folder per run and runs them all, one thread each.
# The decks print their figures into values.txt, because ngspice's notes on stderr can land in
# the middle of a line of its log.
proc bidgm::predict::run {decks} {
    set folders {}
    dict for {name deck} $decks {
        lassign $deck folder text
        file delete -force $folder
        file mkdir $folder
        write [file join $folder deck.sp] $text
        write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
        dict set folders $name $folder
    }
    set results [bidgm::lut::run_all $folders [expr {min([bidgm::lut::cores], [dict size $folders])}]]
    set printed {}
    dict for {name folder} $folders {
        set log [file join $folder ngspice.log]
        set values [file join $folder values.txt]
        if {[dict get $results $name status] ne "ok"} {
            bidgm::fail "ngspice failed at $name, see $log"
        }
        dict set printed $name [bidgm::read_text $values "ngspice wrote no $values, see $log"]
    }
    return $printed
}

# Value of the line 'NAME = VALUE' that ngspice printed, the name in any case.
proc bidgm::predict::value {printed name where} {
    set key [string tolower $name]
    foreach line [split $printed \n] {
        set line [string trim $line]
        if {[string first $key [string tolower $line]] != 0} {
            continue
        }
        if {[regexp {^=\s*(\S+)$} [string trimleft [string range $line [string length $key] end]] -> value]
                && [number $value]} {
            return $value
        }
    }
    bidgm::fail "$where: ngspice printed no $name"
}

# FORWARD READS
# One device per point, each terminal on a source: {NAME {?device TYPE? ?w W? l L vgs V vds V
# vsb V} ...}, the type being NAME unless given. The gate source also carries 1 V of AC, and
# the gate capacitance is taken from its current, because the op's cgg leaves out the overlap.
proc bidgm::predict::point_deck {corner setting {chosen ""}} {
    variable points
    variable gate_hertz
    if {$chosen eq ""} {
        set chosen $points
    }
    set lines [list "* bidgm predict: one device per point at $corner" \
        ".lib [bidgm::lut::library] [dict get $setting process]" ".temp [dict get $setting temp]"]
    set control [list .control op]
    set after {}
    dict for {name point} $chosen {
        set info [bidgm::lut::device [point_device $name $point]]
        set sign [expr {[dict get $info polarity] eq "p" ? -1 : 1}]
        set width [expr {[dict exists $point w] ? [dict get $point w] : $::tech::width}]
        dict with point {
            lappend lines "x$name d_$name g_$name 0 b_$name [dict get $info model] w=$width l=$l" \
                "vg_$name g_$name 0 dc [expr {$sign * $vgs}] ac 1" "vd_$name d_$name 0 [expr {$sign * $vds}]" \
                "vb_$name b_$name 0 [expr {-$sign * $vsb}]"
        }
        set probe "@m.x$name.[dict get $info inner]"
        foreach quantity {id gm gds cgg vgs vds vbs} {
            lappend control "print $probe\[$quantity\] >> values.txt"
        }
        foreach quantity {vgs vds vbs} {
            lappend after "let ac_${quantity}_$name = $probe\[$quantity\]" \
                "echo \"ac_${quantity}_$name = \$&ac_${quantity}_$name\" >> values.txt"
        }
        lappend after "let gate_$name = imag(i(vg_$name))" "echo \"gate_$name = \$&gate_$name\" >> values.txt"
    }
    lappend lines {*}$control "ac lin 1 $gate_hertz $gate_hertz" {*}$after .endc .end
    return [join $lines \n]\n
}

proc bidgm::predict::point_device {name point} {
    expr {[dict exists $point device] ? [dict get $point device] : $name}
}

# Judges the device's own bias at the op and at the ac run against its point, and returns id,
# gm, gds and the op's cgg from the op and the gate capacitance from the ac run. BSIM4 gives a
# pfet's VGS, VDS and VBS with the nfet's signs, as the points hold them.
proc bidgm::predict::measure {printed name point where} {
    variable bias_limit
    set info [bidgm::lut::device [point_device $name $point]]
    set probe "@m.x$name.[dict get $info inner]"
    set expected [dict create vgs [dict get $point vgs] vds [dict get $point vds] vbs [expr {-[dict get $point vsb]}]]
    dict for {quantity target} $expected {
        foreach {run key} [list op $probe\[$quantity\] ac ac_${quantity}_$name] {
            set value [value $printed $key $where]
            if {abs($value - $target) > $bias_limit} {
                bidgm::fail [format "%s: %s of %s is %.4g V at the %s, the sources set %.4g V" \
                    $where $quantity $name $value $run $target]
            }
        }
    }
    set result {}
    foreach quantity {id gm gds cgg} {
        dict set result $quantity [expr {abs([value $printed $probe\[$quantity\] $where])}]
    }
    dict set result cgg_op [dict get $result cgg]
    dict set result cgg [gate_capacitance $printed $name $where]
    return $result
}

# The gate draws -i(vg), because ngspice counts a source's current into its plus node, so
# C = -Im(i(vg)) / (2 pi f) for 1 V of AC.
proc bidgm::predict::gate_capacitance {printed name where} {
    variable gate_hertz
    set current [value $printed gate_$name $where]
    set capacitance [expr {-$current / (2 * acos(-1) * $gate_hertz)}]
    if {$capacitance <= 0} {
        bidgm::fail "$where: the gate current of $name, $current A, is no capacitance"
    }
    return $capacitance
}

# Table reads and ngspice at each point and corner, as rows for report.
proc bidgm::predict::forward {corners settings tables directory} {
    variable points
    variable read_figures
    set reads {}
    foreach corner $corners {
        foreach {device point} $points {
            dict with point {
                foreach figure $read_figures {
                    dict set reads $corner $device $figure [bidgm::lut::lookup $device $corner \
                        -L $l -vgs $vgs -vds $vds -vsb $vsb -dir $tables $figure]
                }
            }
        }
    }

    set decks {}
    foreach corner $corners {
        dict set decks $corner [list [file join $directory $corner forward] \
            [point_deck $corner [dict get $settings $corner]]]
    }
    set printed [run $decks]

    set rows {}
    foreach corner $corners {
        foreach {device point} $points {
            set measured [measure [dict get $printed $corner] $device $point "$corner/forward"]
            dict with measured {
                set simulated [dict create gmid [expr {$gm / $id}] gmgds [expr {$gm / $gds}] \
                    ft [expr {$gm / (2 * acos(-1) * $cgg)}]]
            }
            foreach figure $read_figures {
                lappend rows $corner lut_${device}_$figure [dict get $reads $corner $device $figure] \
                    [dict get $simulated $figure]
            }
        }
    }
    return $rows
}

# SIZED NETLIST
# Instances of the fdota_core subcircuit: {NAME MODEL ...}.
proc bidgm::predict::instances {path} {
    set text [regsub -all {\n\+} [bidgm::read_text $path] " "]
    set inside 0
    set found 0
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] fdota_core]} {
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set model [lindex [lsearch -all -inline -not $words *=*] end]
            dict set instances [lindex $words 0] $model
        }
    }
    if {!$found} {
        bidgm::fail "$path holds no subcircuit fdota_core"
    }
    return $instances
}

# gm probes of every finger of each predicted device: {GROUP {PROBE ...} ...}. A finger is
# GROUP_k, or GROUP alone for a single finger.
proc bidgm::predict::probes {par instances core} {
    bidgm::lut::tech
    set devices [dict get $par devices]
    set groups {}
    foreach corner [dict get $par corners] {
        foreach name [dict keys [dict get $par predictions $corner gm]] {
            dict set groups $name {}
        }
    }
    foreach name [dict keys $groups] {
        set type [dict get $devices $name type]
        if {![dict exists $::tech::devices $type]} {
            bidgm::fail "gm of $name is predicted, but $type is not a transistor of tech/sky130.tcl"
        }
        set info [bidgm::lut::device $type]
        set probes {}
        dict for {instance model} $instances {
            if {![string equal -nocase [regsub {_[0-9]+$} $instance ""] $name]} {
                continue
            }
            if {![string equal -nocase $model [dict get $info model]]} {
                bidgm::fail "$core: $instance is a $model, the .par has $name as $type"
            }
            lappend probes "@m.xdut.xcore.[string tolower $instance].[dict get $info inner]\[gm\]"
        }
        set fingers [dict get $devices $name fingers]
        if {[llength $probes] != $fingers} {
            bidgm::fail "$core has [llength $probes] fingers of $name, the .par has $fingers"
        }
        dict set groups $name $probes
    }
    return $groups
}

# The kit's combined library as its own .lib sections put it together, with the corner's
# resistor and capacitor corner, which the kit pairs only with tt.
proc bidgm::predict::models {setting} {
    set kit [file dirname [bidgm::lut::library]]
    set process [dict get $setting process]
    set res [dict get $setting res]
    set cap [dict get $setting cap]
    set nominal {typical nom high high low low}
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $nominal $res].spice \
        continuous/parameters_cap_[dict get $nominal $cap].spice]
    foreach kind {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$kind.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach file $files {
        set path [file join $kit $file]
        if {![file readable $path]} {
            bidgm::fail "the kit has no $path for process $process, res $res, cap $cap"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# The circuit of benches/ac.sp, without its title and control section.
proc bidgm::predict::bench {} {
    set path [file join [bidgm::root] benches ac.sp]
    set lines [bidgm::crosscheck::read_lines $path]
    set end [lsearch -regexp $lines {^\s*\.control}]
    if {$end < 0} {
        bidgm::fail "$path has no .control section"
    }
    return [lrange $lines 1 $end-1]
}

# The open-loop bench's inductors close unity-gain feedback at DC, the op bench's circuit, so
# the supply current and the gm of every finger are read at its operating point before the sweep.
# benches/dcop.tcl writes in the lines that report the op and the ac run's own op, sent to
# dcop.log so that ngspice's notes on the error stream cannot break them. Returns the deck and
# the devices that the judge reads.
proc bidgm::predict::block_deck {corner setting netlists groups} {
    set params [dict get $setting params]
    if {![dict exists $params cload]} {
        bidgm::fail "corner $corner of the limits has no cload"
    }
    set header [list {*}[models $setting] ".param vdd=[dict get $setting vdd] cload=[dict get $params cload]" \
        ".temp [dict get $setting temp]"]
    foreach netlist [lrange $netlists 1 end] {
        lappend header ".include $netlist"
    }
    set control [list .control op "let idd = -i(VDD)*1e6" {echo "idd_ua = $&idd" >> values.txt} \
        "let sink = v(xdut.xcore.xp)" {echo "vds_sink_v = $&sink" >> values.txt} \
        "let source = v(vdd) - v(xdut.xcore.fp)" {echo "vsd_source_v = $&source" >> values.txt}]
    dict for {name probes} $groups {
        foreach probe $probes {
            lappend control "print $probe >> values.txt"
        }
    }
    lappend control "ac dec 50 0.1 1G" "let gdb = db((v(outp) - v(outn))/(v(inp) - v(inn)))" \
        "meas ac gain_db find gdb at=1" "meas ac ugf_hz when gdb=0 fall=1" "let ugf_mhz = ugf_hz/1e6" \
        "print gain_db >> values.txt" {echo "ugf_mhz = $&ugf_mhz" >> values.txt} .endc
    set body [join [list {*}[bench] {*}$control] \n]
    set cells {}
    foreach netlist $netlists {
        append cells [bidgm::read_text $netlist] \n
    }
    lassign [dcop::netlist $cells] subcircuits
    lassign [dcop::netlist $body] - top
    set devices [dcop::devices $subcircuits $top]
    set text [dcop::deck "* bidgm predict: sized fdota at $corner" $body [join $header \n] \
        [lindex $netlists 0] "" $devices {}]
    set text [regsub -all -line {^(echo "dcop_(dev|end|node) .*")$} $text {\1 >> dcop.log}]
    return [list $text $devices [dcop::analyses $body]]
}

# The judgement of benches/fdota.judge on one block run, or a failure that names the corner.
proc bidgm::predict::judge_op {corner folder devices analyses} {
    set rules [dcop::rules [bidgm::read_text [file join [bidgm::root] benches fdota.judge]]]
    set vdd ""
    regexp -line {^\.param vdd=(\S+)} [bidgm::read_text [file join $folder deck.sp]] -> vdd
    set log [bidgm::read_text [file join $folder dcop.log] "ngspice wrote no [file join $folder dcop.log]"]
    set errors [bidgm::read_text [file join $folder ngspice.log]]
    if {[catch {dcop::verdict $folder deck 0 $log $errors $devices $rules $vdd {} $analyses} result]} {
        bidgm::fail "$corner/ota: $result"
    }
    lassign $result kind reason
    if {$kind ne ""} {
        bidgm::fail "$corner/ota: the operating point of the sized netlist does not hold: $reason"
    }
}

proc bidgm::predict::block {par settings netlists directory} {
    variable block_figures
    lassign $netlists core
    set groups [probes $par [instances $core] $core]
    set decks {}
    set judged {}
    foreach corner [dict get $par corners] {
        lassign [block_deck $corner [dict get $settings $corner] $netlists $groups] text devices analyses
        dict set decks $corner [list [file join $directory $corner ota] $text]
        dict set judged $corner [list $devices $analyses]
    }
    set printed [run $decks]

    set rows {}
    foreach corner [dict get $par corners] {
        judge_op $corner [file join $directory $corner ota] {*}[dict get $judged $corner]
        set values [dict get $printed $corner]
        set predicted [dict get $par predictions $corner]
        dict for {name value} [dict get $predicted gm] {
            set sum 0.0
            foreach probe [dict get $groups $name] {
                set sum [expr {$sum + abs([value $values $probe "$corner/ota"])}]
            }
            lappend rows $corner gm_$name $value $sum
        }
        foreach figure $block_figures {
            lappend rows $corner $figure [dict get $predicted $figure] [value $values $figure "$corner/ota"]
        }
    }
    return $rows
}

# COMMAND
proc bidgm::predict::main {arguments} {
    variable points
    variable limit
    variable read_limit
    lassign [bidgm::options $arguments {-par {} -pending {} -lut {} -dir {} -only {}}] options positional
    if {[llength $positional]} {
        bidgm::fail "unexpected word '[lindex $positional 0]'"
    }
    dict with options {}
    if {${-only} ni {"" forward block}} {
        bidgm::fail "-only takes forward or block, not '${-only}'"
    }
    set limits [file join [bidgm::root] signoff ota.limits.toml]
    set known [bidgm::limits::corners $limits]
    if {${-only} eq "forward"} {
        if {${-par} ne ""} {
            bidgm::fail "-only forward reads the corners of the limits and takes no -par"
        }
        set par [dict create corners [dict keys $known] devices {} predictions {}]
    } else {
        if {${-par} eq ""} {
            bidgm::fail "-par FILE is required"
        }
        set par [read_par ${-par}]
    }
    foreach corner [dict get $par corners] {
        if {![dict exists $known $corner]} {
            bidgm::fail "${-par}: unknown corner '$corner' (the limits file has [join [dict keys $known] {, }])"
        }
    }
    set misses {}
    if {${-pending} ne ""} {
        set misses [read_misses ${-pending}]
    }
    set names [names $par]
    if {${-only} ne "forward"} {
        foreach name $misses {
            if {$name ni $names} {
                bidgm::fail "${-pending} lists bidgm:predict:$name, which is not compared"
            }
        }
    }
    set tables [expr {${-lut} eq "" ? [file join [bidgm::root] build lut] : ${-lut}}]
    set directory [expr {${-dir} eq "" ? [file join [bidgm::root] build predict] : ${-dir}}]
    bidgm::lut::library

    # FORWARD READS FIRST
    # They come before the sized netlist so that a broken table read is named here, whatever
    # happens to the block run.
    set failed 0
    if {${-only} ne "block"} {
        puts [format "predict: forward table reads against one device in ngspice, at most %.0f%% apart" \
            [expr {100 * $read_limit}]]
        foreach {device point} $points {
            dict with point {
                puts "  $device: L $l um, VGS $vgs V, VDS $vds V, VSB $vsb V (magnitudes)"
            }
        }
        puts [heading]
        set failed [report [forward [dict get $par corners] $known $tables $directory] $read_limit $misses]
        flush stdout
    }
    if {${-only} eq "forward"} {
        puts "predict: forward reads at [llength [dict get $par corners]] corners, $failed failed"
        return [expr {$failed ? 1 : 0}]
    }

    # SIZED NETLIST
    set folder [file dirname ${-par}]
    set netlists [lmap cell {fdota_core fdota} {file normalize [file join $folder $cell.spice]}]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            bidgm::fail "no netlist $netlist"
        }
    }
    puts [format "predict: %s against ngspice on the sized netlist, at most %.0f%% apart" \
        ${-par} [expr {100 * $limit}]]
    puts [heading]
    incr failed [report [block $par $known $netlists $directory] $limit $misses]
    puts "predict: [llength $names] comparisons, $failed failed"
    return [expr {$failed ? 1 : 0}]
}
