namespace eval bidgm::lut {
    variable version 2          ;# 1 held cgg without the overlap capacitance
    variable columns {l vsb vds vgs id gm gds cgg gmid gmgds ft}
    variable figures {id_w gmid gmgds ft vgs cgg_w}
    variable logarithmic {id_w gmgds ft}
    variable cache
    array set cache {}
    variable runs
    array set runs {}
}

# TECHNOLOGY
proc bidgm::lut::tech {} {
    if {![namespace exists ::tech]} {
        set path [file join [bidgm::root] tech sky130.tcl]
        if {[catch {uplevel #0 [list source $path]} message]} {
            bidgm::fail "cannot read $path: $message"
        }
    }
}

proc bidgm::lut::device {name} {
    tech
    if {![dict exists $::tech::devices $name]} {
        bidgm::fail "unknown device '$name' (known: [join [dict keys $::tech::devices] {, }])"
    }
    return [dict get $::tech::devices $name]
}

proc bidgm::lut::library {} {
    tech
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk $::tech::kit $::tech::library]
    if {![file readable $path]} {
        bidgm::fail "no model library $path (is PDK_ROOT right?)"
    }
    return $path
}

# {start stop step} to the list of grid values
proc bidgm::lut::axis {range} {
    lassign $range start stop step
    set count [expr {round(($stop - $start) / $step) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$start + $index * $step}]]
    }
    return $values
}

proc bidgm::lut::path {directory device corner kind} {
    set suffix [expr {$kind eq "main" ? "" : "_$kind"}]
    return [file join $directory ${device}_${corner}${suffix}.lut]
}

# DECK
# Every device and length sits side by side on shared gate, drain and body nodes. A pfet sees
# the same magnitudes through unity-gain inverting sources.
proc bidgm::lut::deck {corner setting devices lengths switch {narrow 0}} {
    set width $::tech::width
    set vgs [dict get $::tech::grid vgs]
    set vds [dict get $::tech::grid vds]
    set lines [list "* bidgm lut $corner" \
        ".lib [library] [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        "vg g 0 0" "vd d 0 [lindex $vds 0]" "vbn bn 0 0" "vbp bp 0 0" "vbsn bsn 0 0" "vbsp bsp 0 0" \
        "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"]
    set groups {}
    foreach name $devices {
        set info [device $name]
        set p [expr {[dict get $info polarity] eq "p"}]
        set nodes [expr {$p ? "dp gp 0" : "d g 0"}]
        set probes {}
        foreach length $lengths {
            set instance x[lsearch $devices $name]_[lsearch $lengths $length]
            lappend lines "$instance $nodes [expr {$p ? "bp" : "bn"}] [dict get $info model] w=$width l=$length"
            lappend probes [probes $instance $info]
        }
        dict set groups main $name [list lengths $lengths probes $probes width $width \
            vsb [axis [dict get $::tech::grid vsb]] source [expr {$p ? "vbp" : "vbn"}] sign [expr {$p ? 1 : -1}]]
        if {$narrow} {
            set few [dict get $::tech::narrow w]
            set probes {}
            foreach length [dict get $::tech::narrow l] {
                set instance x[lsearch $devices $name]_narrow[lsearch [dict get $::tech::narrow l] $length]
                lappend lines "$instance $nodes [expr {$p ? "bp" : "bn"}] [dict get $info model] w=$few l=$length"
                lappend probes [probes $instance $info]
            }
            dict set groups narrow $name [list lengths [dict get $::tech::narrow l] probes $probes width $few \
                vsb [axis [dict get $::tech::grid vsb]] source [expr {$p ? "vbp" : "vbn"}] sign [expr {$p ? 1 : -1}]]
        }
        if {$switch} {
            set instance x[lsearch $devices $name]_switch
            set length [dict get $::tech::switch l]
            lappend lines "$instance $nodes [expr {$p ? "bsp" : "bsn"}] [dict get $info model] w=$width l=$length"
            dict set groups switch $name [list lengths [list $length] probes [list [probes $instance $info]] \
                width $width vsb [axis [dict get $::tech::switch vsb $name]] source [expr {$p ? "vbsp" : "vbsn"}] \
                sign [expr {$p ? 1 : -1}]]
        }
    }

    lappend lines .control "rusage netloadtime" "set wr_singlescale" "set wr_vecnames"
    set all {}
    dict for {kind members} $groups {
        dict for {name group} $members {
            lappend all {*}[concat {*}[dict get $group probes]]
        }
    }
    lappend lines "save [join $all]"
    set sweep "dc vg [join [dict get $::tech::grid vgs]] vd [join [dict get $::tech::grid vds]]"
    dict for {kind members} $groups {
        set count 0
        dict for {name group} $members {
            set count [expr {max($count, [llength [dict get $group vsb]])}]
        }
        for {set index 0} {$index < $count} {incr index} {
            set written {}
            dict for {name group} $members {
                set value [lindex [dict get $group vsb] $index]
                if {$value eq ""} {
                    continue
                }
                lappend lines "alter [dict get $group source] dc = [expr {[dict get $group sign] * $value}]"
                lappend written {*}[concat {*}[dict get $group probes]]
            }
            lappend lines $sweep "wrdata ${kind}_$index.txt [join $written]"
        }
    }
    lappend lines "rusage time" .endc .end
    return [list [join $lines \n]\n $groups]
}

# The kit's BSIM4 cgg is the intrinsic gate capacitance only. The overlap to source, drain and
# body (cgso, cgdo, cgbo, bias-dependent in the pfet) is probed beside it and added in rows.
proc bidgm::lut::probes {instance info} {
    set inner [dict get $info inner]
    return [lmap quantity {id gm gds cgg cgso cgdo cgbo} {string cat "@m.$instance.$inner\[$quantity\]"}]
}

# RUNS
# Each run is deck.sp in its own folder, single-threaded; up to jobs run at once. folders is
# {NAME FOLDER ...}, and the result {NAME {status ok|failed seconds S} ...}.
proc bidgm::lut::run_all {folders jobs} {
    variable runs
    array unset runs
    set queue [dict keys $folders]
    set active 0
    set results {}
    while {[llength $queue] || $active} {
        while {$active < $jobs && [llength $queue]} {
            set queue [lassign $queue corner]
            set folder [dict get $folders $corner]
            set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > ngspice.log 2>&1} sh $folder]
            set channel [open |[list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder {*}$command] r]
            fconfigure $channel -blocking 0
            set runs($channel) [list corner $corner start [clock milliseconds]]
            fileevent $channel readable [list bidgm::lut::finished $channel]
            incr active
        }
        vwait bidgm::lut::runs(done)
        foreach {corner status seconds} $runs(done) {
            dict set results $corner [list status $status seconds $seconds]
            incr active -1
        }
        set runs(done) {}
    }
    return $results
}

proc bidgm::lut::finished {channel} {
    variable runs
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel}] ? "failed" : "ok"}]
    set corner [dict get $runs($channel) corner]
    set seconds [expr {([clock milliseconds] - [dict get $runs($channel) start]) / 1000.0}]
    unset runs($channel)
    lappend runs(done) $corner $status $seconds
}

# Reads one wrdata file of a pass: a row of vector names, then one row per sweep point. The
# columns of the names in wanted are returned, or all of them.
proc bidgm::lut::read_pass {path count {wanted ""}} {
    set lines [split [string trim [bidgm::read_text $path "ngspice wrote no $path"]] \n]
    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} {
        bidgm::fail "$path has [llength $rows] rows, the sweep has $count"
    }
    set vgs [axis [dict get $::tech::grid vgs]]
    set index 0
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            bidgm::fail "$path: row [expr {$index + 1}] has [llength $row] values for [llength $names] names"
        }
        set expected [lindex $vgs [expr {$index % [llength $vgs]}]]
        if {abs([lindex $row 0] - $expected) > 1e-6} {
            bidgm::fail "$path: row [expr {$index + 1}] is at VGS [lindex $row 0], expected $expected"
        }
        incr index
    }
    if {$wanted eq ""} {
        set wanted [lrange $names 1 end]
    }
    set columns {}
    foreach name $wanted {
        set position [lsearch -exact $names $name]
        if {$position > 0} {
            dict set columns $name [lmap row $rows {lindex $row $position}]
        }
    }
    return $columns
}

# Gathers the passes of one device into rows of the table, length by length. Each pass file is
# read once for all the lengths that it holds.
proc bidgm::lut::rows {folder group kind} {
    set vgs [axis [dict get $::tech::grid vgs]]
    set vds [axis [dict get $::tech::grid vds]]
    set count [expr {[llength $vgs] * [llength $vds]}]
    set blocks {}
    foreach vsb [dict get $group vsb] index [lsearch -all [dict get $group vsb] *] {
        set file [file join $folder ${kind}_$index.txt]
        set columns [read_pass $file $count [concat {*}[dict get $group probes]]]
        foreach length [dict get $group lengths] probes [dict get $group probes] {
            foreach probe $probes {
                if {![dict exists $columns $probe]} {
                    bidgm::fail "$file holds no $probe"
                }
            }
            lassign [lmap probe $probes {dict get $columns $probe}] ids gms gdss cggs sources drains bodies
            set point 0
            foreach id $ids gm $gms gds $gdss intrinsic $cggs source $sources drain $drains body $bodies {
                set id [expr {abs($id)}]
                set gds [expr {abs($gds)}]
                if {$source < 0 || $drain < 0 || $body < 0} {
                    bidgm::fail "$file: a negative overlap capacitance at row [expr {$point + 1}]"
                }
                set cgg [expr {$intrinsic + $source + $drain + $body}]
                if {$id <= 0 || $gm <= 0 || $gds <= 0 || $intrinsic <= 0} {
                    bidgm::fail "$file: a non-positive id, gm, gds or cgg at row [expr {$point + 1}]"
                }
                dict lappend blocks $length [format "%g %g %g %g %.6e %.6e %.6e %.6e %.6g %.6g %.6g" \
                    $length $vsb [lindex $vds [expr {$point / [llength $vgs]}]] \
                    [lindex $vgs [expr {$point % [llength $vgs]}]] $id $gm $gds $cgg \
                    [expr {$gm / $id}] [expr {$gm / $gds}] [expr {$gm / (2 * acos(-1) * $cgg)}]]
                incr point
            }
        }
    }
    set rows {}
    foreach length [dict get $group lengths] {
        lappend rows {*}[dict get $blocks $length]
    }
    return $rows
}

proc bidgm::lut::header {name corner setting group} {
    variable version
    return [list bidgm-lut $version device $name model [dict get [device $name] model] corner $corner \
        process [dict get $setting process] temp [dict get $setting temp] vdd [dict get $setting vdd] \
        w [dict get $group width] l [dict get $group lengths] vgs [axis [dict get $::tech::grid vgs]] \
        vds [axis [dict get $::tech::grid vds]] vsb [dict get $group vsb]]
}

# Writes a table beside its own name and returns that file. build renames every table of a run
# only once all of them are written, so a failed run leaves the tables as they were.
proc bidgm::lut::stage {path header rows} {
    variable columns
    set text {}
    foreach {key value} $header {
        append text "$key $value\n"
    }
    append text "columns $columns\n" "data [llength $rows]\n" [join $rows \n] "\nend\n"
    set temporary $path.[pid].tmp
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    return $temporary
}

# MERGING
# Why a table already built cannot take the lengths of a new header, or "" when it can.
proc bidgm::lut::clash {table header} {
    variable version
    set old [dict get $table header]
    if {[dict get $old bidgm-lut] ne $version} {
        return "is a table of version [dict get $old bidgm-lut], this bidgm writes version $version"
    }
    foreach key {device corner model process} {
        if {[dict get $old $key] ne [dict get $header $key]} {
            return "holds $key [dict get $old $key], this build [dict get $header $key]"
        }
    }
    foreach {key name unit} {temp "a temperature of" C vdd "a supply of" V w W um vgs VGS V vds VDS V vsb VSB V} {
        if {![same [dict get $old $key] [dict get $header $key]]} {
            return "has $name [span [dict get $old $key] $unit], this build [span [dict get $header $key] $unit]"
        }
    }
    return ""
}

proc bidgm::lut::same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a ne $b && !([string is double -strict $a] && [string is double -strict $b] && abs($a - $b) < 1e-9)} {
            return 0
        }
    }
    return 1
}

proc bidgm::lut::span {values unit} {
    if {[llength $values] == 1} {
        return "$values $unit"
    }
    return "[lindex $values 0] to [lindex $values end] $unit in [llength $values] points"
}

# The table of file, parsed and free of clashes, or a one-line error.
proc bidgm::lut::mergeable {file header} {
    if {[catch {parse $file} table]} {
        bidgm::fail "$table, so it cannot take the new lengths (-replace builds it anew)"
    }
    set reason [clash $table $header]
    if {$reason ne ""} {
        bidgm::fail "$file $reason, so it cannot take the new lengths (-replace builds it anew)"
    }
    return $table
}

# The header and rows of a table already built with the new rows in place of the lengths they
# repeat, in order of length. Each kept row is checked as a lookup would check it.
proc bidgm::lut::merge {file header rows} {
    set table [mergeable $file $header]
    set old [dict get $table header]
    set block [expr {[llength [dict get $old vsb]] * [llength [dict get $old vds]] * [llength [dict get $old vgs]]}]
    set blocks {}
    foreach length [dict get $header l] index [lsearch -all [dict get $header l] *] {
        dict set blocks [format %g $length] [lrange $rows [expr {$index * $block}] [expr {($index + 1) * $block - 1}]]
    }
    set body [dict get $table body]
    foreach length [dict get $old l] index [lsearch -all [dict get $old l] *] {
        if {[dict exists $blocks [format %g $length]]} {
            continue
        }
        set row [expr {$index * $block}]
        foreach vsb [dict get $old vsb] {
            foreach vds [dict get $old vds] {
                foreach vgs [dict get $old vgs] {
                    check_row $file [expr {[dict get $table first] + $row + 1}] [lindex $body $row] $length $vsb $vds $vgs
                    incr row
                }
            }
        }
        dict set blocks [format %g $length] [lrange $body [expr {$index * $block}] [expr {$row - 1}]]
    }
    set merged {}
    set lengths [lsort -real [dict keys $blocks]]
    foreach length $lengths {
        lappend merged {*}[dict get $blocks $length]
    }
    dict set header l $lengths
    return [list $header $merged]
}

# BUILD
# The decks and tables of a build: {directory DIR jobs N replace 0|1 decks {CORNER {text DECK
# tables {FILE {kind KIND group GROUP header HEADER} ...}} ...}}. The narrow tables are always
# planned, because size fdota reads them.
proc bidgm::lut::plan {arguments} {
    lassign [bidgm::options $arguments {-dev {} -L {} -corners {} -jobs {} -switch flag \
        -narrow flag -replace flag -dir {} -limits {}}] options positional
    if {[llength $positional]} {
        bidgm::fail "unexpected word '[lindex $positional 0]'"
    }
    dict with options {}
    set devices [words ${-dev} -dev]
    set lengths [words ${-L} -L]
    set corners [words ${-corners} -corners]
    foreach name $devices {
        device $name
    }
    foreach list [list $devices $corners] option {-dev -corners} {
        set seen {}
        foreach word $list {
            if {$word in $seen} {
                bidgm::fail "$option names $word twice"
            }
            lappend seen $word
        }
    }
    set lengths [check_lengths $devices $lengths]
    set limits [expr {${-limits} eq "" ? [file join [bidgm::root] signoff ota.limits.toml] : ${-limits}}]
    set known [bidgm::limits::corners $limits]
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            bidgm::fail "unknown corner '$corner' (the limits file has [join [dict keys $known] {, }])"
        }
    }
    set jobs ${-jobs}
    if {$jobs eq ""} {
        set jobs [cores]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        bidgm::fail "-jobs: '$jobs' is not a positive count"
    }
    set directory [expr {${-dir} eq "" ? [file join [bidgm::root] build lut] : ${-dir}}]

    set decks {}
    foreach corner $corners {
        set setting [dict get $known $corner]
        lassign [deck $corner $setting $devices $lengths ${-switch} 1] text groups
        set tables {}
        dict for {kind members} $groups {
            dict for {name group} $members {
                dict set tables [path $directory $name $corner $kind] \
                    [list kind $kind group $group header [header $name $corner $setting $group]]
            }
        }
        dict set decks $corner [list text $text tables $tables]
    }
    return [dict create directory $directory jobs $jobs replace ${-replace} decks $decks]
}

proc bidgm::lut::build {arguments} {
    variable cache
    set plan [plan $arguments]
    dict with plan {}
    set corners [dict keys $decks]

    # A table already built must be able to take the new lengths before any ngspice run starts.
    if {!$replace} {
        dict for {corner deck} $decks {
            dict for {file table} [dict get $deck tables] {
                if {[file exists $file]} {
                    mergeable $file [dict get $table header]
                }
            }
        }
    }

    # RUNS
    set folders {}
    foreach corner $corners {
        set folder [file join $directory run $corner]
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [dict get $decks $corner text]
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset num_threads=1"
        close $handle
        dict set folders $corner $folder
    }
    set results [run_all $folders $jobs]

    # STAGING
    set failures {}
    set staged {}
    set merged 0
    set loading 0.0
    set total 0.0
    foreach corner $corners {
        set folder [dict get $folders $corner]
        set result [dict get $results $corner]
        set total [expr {$total + [dict get $result seconds]}]
        if {[dict get $result status] ne "ok"} {
            lappend failures "$corner: ngspice failed, see [file join $folder ngspice.log]"
            continue
        }
        if {[catch {load_seconds [file join $folder ngspice.log]} seconds]} {
            lappend failures "$corner: $seconds"
            continue
        }
        set loading [expr {$loading + $seconds}]
        dict for {file table} [dict get $decks $corner tables] {
            set header [dict get $table header]
            if {[catch {rows $folder [dict get $table group] [dict get $table kind]} rows]} {
                lappend failures "$corner: $rows"
                continue
            }
            if {!$replace && [file exists $file]} {
                if {[catch {merge $file $header $rows} result]} {
                    lappend failures "$corner: $result"
                    continue
                }
                lassign $result header rows
                incr merged
            }
            if {[catch {stage $file $header $rows} temporary]} {
                lappend failures "$corner: cannot write $file.[pid].tmp: $temporary"
                continue
            }
            lappend staged $temporary $file
        }
    }
    if {[llength $failures]} {
        foreach {temporary file} $staged {
            file delete $temporary
        }
        bidgm::fail "[llength $failures] failure(s), no table written, the first: [lindex $failures 0]"
    }
    foreach {temporary file} $staged {
        file rename -force $temporary $file
        unset -nocomplain cache($file)
    }
    puts [format "lut: %d tables (%d merged with the lengths already built) from %d ngspice runs in %s, %.1f s of run time, %.1f s of it loading models (%.0f%%)" \
        [expr {[llength $staged] / 2}] $merged [llength $corners] $directory $total $loading \
        [expr {$total > 0 ? 100 * $loading / $total : 0}]]
    return 0
}

# A list option's value. bidgm::regroup ends a braced list at the first word that ends in a
# brace, so a list left open before another braced list arrives here with a brace or an option
# inside it.
proc bidgm::lut::words {value option} {
    if {[catch {llength $value} count]} {
        if {[string match "*unmatched open brace*" $count]} {
            bidgm::fail "$option: an opening brace has no closing one[stray_option $value]"
        }
        bidgm::fail "$option: '$value' is not a list"
    }
    if {[stray_option $value] ne ""} {
        bidgm::fail "$option: an opening brace has no closing one[stray_option $value]"
    }
    if {$count == 0} {
        bidgm::fail "$option needs a list of values"
    }
    return $value
}

proc bidgm::lut::stray_option {value} {
    if {[regexp {(?:^|\s)(-[A-Za-z][-\w]*)} $value -> option]} {
        return " before $option"
    }
    return ""
}

# Lengths in um as %g in ascending order, each within every device's drawn range.
proc bidgm::lut::check_lengths {devices lengths} {
    foreach length $lengths {
        if {![string is double -strict $length] || !($length > 0 && $length < Inf)} {
            bidgm::fail "-L: '$length' is not a length in um"
        }
    }
    set lengths [lsort -real [lmap length $lengths {format %g $length}]]
    if {[llength [lsort -unique -real $lengths]] != [llength $lengths]} {
        bidgm::fail "-L names a length twice"
    }
    foreach name $devices {
        set least [dict get [device $name] lmin]
        set most [dict get [device $name] lmax]
        foreach length $lengths {
            if {$length < $least - 1e-9} {
                bidgm::fail "-L $length um is below the minimum length of $name, $least um"
            }
            if {$length > $most + 1e-9} {
                bidgm::fail "-L $length um is above the maximum length of $name, $most um"
            }
        }
    }
    return $lengths
}

proc bidgm::lut::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

proc bidgm::lut::load_seconds {log} {
    set text [bidgm::read_text $log]
    if {![regexp {Netlist loading time\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
        bidgm::fail "$log does not give the model loading time"
    }
    return $seconds
}

# LOADING
# The header and the rows of a table file, with its layout checked. The rows themselves are
# checked by check_row.
proc bidgm::lut::parse {file} {
    variable columns
    set lines [split [bidgm::read_text $file "no table $file (bidgm lut build makes it)"] \n]
    set header {}
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^data (\d+)$} $line -> count]} {
            break
        }
        if {![regexp {^([a-z-]+) (.+)$} $line -> key value]} {
            bidgm::fail "$file:$index: cannot read the header line '[string range $line 0 40]'"
        }
        dict set header $key $value
    }
    if {![info exists count]} {
        bidgm::fail "$file: no data line, the table is truncated or garbled"
    }
    foreach key {bidgm-lut device corner process temp vdd w l vgs vds vsb columns} {
        if {![dict exists $header $key]} {
            bidgm::fail "$file: the header has no $key"
        }
    }
    if {[dict get $header columns] ne $columns} {
        bidgm::fail "$file: unknown columns '[dict get $header columns]'"
    }
    foreach key {w l vgs vds vsb} {
        foreach value [dict get $header $key] {
            if {![string is double -strict $value]} {
                bidgm::fail "$file: $key '$value' is not a number"
            }
        }
    }
    set expected 1
    foreach key {l vsb vds vgs} {
        set expected [expr {$expected * [llength [dict get $header $key]]}]
    }
    if {$count != $expected} {
        bidgm::fail "$file: data $count rows, the axes need $expected"
    }
    set body [lrange $lines $index [expr {$index + $count - 1}]]
    set tail [string trim [join [lrange $lines [expr {$index + $count}] end] \n]]
    if {[llength $body] != $count || $tail ne "end"} {
        bidgm::fail "$file: truncated, [llength $body] of $count rows and no end line"
    }
    return [dict create header $header first $index body $body]
}

# A row at its grid point, with eleven numbers and every figure positive. number is its line.
proc bidgm::lut::check_row {file number line length vsb vds vgs} {
    if {[llength $line] != 11} {
        bidgm::fail "$file:$number: garbled row"
    }
    lassign $line l s d g id gm gds cgg gmid gmgds ft
    foreach value $line {
        if {![string is double -strict $value]} {
            bidgm::fail "$file:$number: '$value' is not a number"
        }
    }
    if {$l != $length || abs($s - $vsb) > 1e-9 || abs($d - $vds) > 1e-9 || abs($g - $vgs) > 1e-9} {
        bidgm::fail "$file:$number: the row is not at its grid point"
    }
    if {$id <= 0 || $gmid <= 0 || $gmgds <= 0 || $ft <= 0 || $cgg <= 0} {
        bidgm::fail "$file:$number: a figure is not positive"
    }
}

proc bidgm::lut::load {directory name corner kind} {
    variable cache
    variable version
    set file [path $directory $name $corner $kind]
    if {[info exists cache($file)]} {
        return $cache($file)
    }
    set parsed [parse $file]
    set header [dict get $parsed header]
    if {[dict get $header bidgm-lut] ne $version} {
        bidgm::fail "$file is a table of version [dict get $header bidgm-lut], this bidgm reads version $version (build it again with bidgm lut build)"
    }
    if {[dict get $header device] ne $name || [dict get $header corner] ne $corner} {
        bidgm::fail "$file holds [dict get $header device] at [dict get $header corner]"
    }
    set lengths [dict get $header l]
    set vgs [dict get $header vgs]
    set vds [dict get $header vds]
    set vsb [dict get $header vsb]
    set body [dict get $parsed body]
    set first [dict get $parsed first]
    set width [dict get $header w]
    set table [dict create file $file header $header vgs $vgs vds $vds vsb $vsb lengths $lengths]
    set row 0
    foreach length $lengths {
        set lists {id_w {} gmid {} gmgds {} ft {} cgg_w {}}
        foreach v_sb $vsb {
            foreach v_ds $vds {
                foreach v_gs $vgs {
                    set line [lindex $body $row]
                    incr row
                    check_row $file [expr {$first + $row}] $line $length $v_sb $v_ds $v_gs
                    lassign $line l s d g id gm gds cgg gmid gmgds ft
                    dict lappend lists id_w [expr {log($id / $width)}]
                    dict lappend lists gmid $gmid
                    dict lappend lists gmgds [expr {log($gmgds)}]
                    dict lappend lists ft [expr {log($ft)}]
                    dict lappend lists cgg_w [expr {$cgg / $width}]
                }
            }
        }
        dict set table data $length $lists
    }
    set cache($file) $table
    return $table
}

# Finds the table of a device and corner that holds length, main or switch.
proc bidgm::lut::table {directory name corner length {width ""}} {
    device $name
    if {$width eq ""} {
        set width $::tech::width
    }
    if {![string is double -strict $width] || $width <= 0} {
        bidgm::fail "-W '$width' is not a width in um"
    }
    set swept {}
    foreach kind {main switch narrow} {
        if {$kind ne "main" && ![file exists [path $directory $name $corner $kind]]} {
            continue
        }
        set table [load $directory $name $corner $kind]
        set drawn [dict get $table header w]
        foreach candidate [dict get $table lengths] {
            if {abs($candidate - $length) < 1e-9 && abs($drawn - $width) < 1e-9} {
                return [list $table $candidate]
            }
            lappend swept "$drawn/$candidate"
        }
    }
    bidgm::fail "W $width um, L $length um was not swept for $name at $corner (swept W/L: [join $swept {, }])"
}

# LOOKUPS
# Index and weight of a value on an axis; outside the axis is an error.
proc bidgm::lut::locate {axis value name} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {![string is double -strict $value]} {
        bidgm::fail "$name '$value' is not a number"
    }
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        bidgm::fail "$name $value V is outside the table ($first to $last V)"
    }
    set count [llength $axis]
    if {$count == 1} {
        return {0 0.0}
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value < [lindex $axis [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    set weight [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]
    return [list $index $weight]
}

# Bilinear in VDS and VSB at one VGS grid index. Current, gm/gds and fT are held as logarithms:
# they grow exponentially in weak inversion, where a straight line between grid points
# overstates them.
proc bidgm::lut::at_grid_vgs {table values gate drain body} {
    set nvgs [llength [dict get $table vgs]]
    set nvds [llength [dict get $table vds]]
    lassign $drain id td
    lassign $body ib tb
    set jd [expr {$td > 0 ? $id + 1 : $id}]
    set jb [expr {$tb > 0 ? $ib + 1 : $ib}]
    set sum 0.0
    foreach b [list $ib $jb] wb [list [expr {1 - $tb}] $tb] {
        foreach d [list $id $jd] wd [list [expr {1 - $td}] $td] {
            set value [lindex $values [expr {($b * $nvds + $d) * $nvgs + $gate}]]
            set sum [expr {$sum + $wb * $wd * $value}]
        }
    }
    return $sum
}

proc bidgm::lut::forward {table length figure vgs vds vsb} {
    set values [dict get $table data $length $figure]
    lassign [locate [dict get $table vgs] $vgs VGS] ig tg
    set drain [locate [dict get $table vds] $vds VDS]
    set body [locate [dict get $table vsb] $vsb VSB]
    set low [at_grid_vgs $table $values $ig $drain $body]
    set high $low
    if {$tg > 0} {
        set high [at_grid_vgs $table $values [expr {$ig + 1}] $drain $body]
    }
    set value [expr {$low + $tg * ($high - $low)}]
    variable logarithmic
    return [expr {$figure in $logarithmic ? exp($value) : $value}]
}

# VGS where gm/ID equals target, on the strong-inversion side of the gm/ID peak.
proc bidgm::lut::inverse {table length target vds vsb} {
    if {![string is double -strict $target] || $target <= 0} {
        bidgm::fail "gm/ID '$target' is not a positive number"
    }
    set values [dict get $table data $length gmid]
    set drain [locate [dict get $table vds] $vds VDS]
    set body [locate [dict get $table vsb] $vsb VSB]
    set axis [dict get $table vgs]
    set curve {}
    for {set index 0} {$index < [llength $axis]} {incr index} {
        lappend curve [at_grid_vgs $table $values $index $drain $body]
    }
    set peak 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index] > [lindex $curve $peak]} {
            set peak $index
        }
    }
    set top [lindex $curve $peak]
    if {$peak == [llength $curve] - 1} {
        bidgm::fail [format "the gm/ID peak is at the last VGS %s V, the table has no strong-inversion side" \
            [lindex $axis $peak]]
    }
    if {$target > [lindex $curve $peak]} {
        bidgm::fail [format "gm/ID %g S/A is above the peak of %.4g S/A at VGS %s V" $target $top [lindex $axis $peak]]
    }
    set roots {}
    for {set index $peak} {$index < [llength $curve] - 1} {incr index} {
        set a [lindex $curve $index]
        set b [lindex $curve [expr {$index + 1}]]
        if {($a >= $target && $b < $target) || ($a < $target && $b >= $target) || ($a == $target && $b == $target)} {
            set weight [expr {$a == $b ? 0.0 : ($a - $target) / ($a - $b)}]
            set low [lindex $axis $index]
            set high [lindex $axis [expr {$index + 1}]]
            lappend roots [expr {$low + $weight * ($high - $low)}]
        }
    }
    # The kit's pfet has a second gm/ID hump when cold; a target on it has no single answer.
    if {[llength $roots] > 1} {
        bidgm::fail [format "gm/ID %g S/A is met %d times above the peak (VGS %s V), the curve is not monotonic there" \
            $target [llength $roots] [join [lmap root $roots {format %.3f $root}] {, }]]
    }
    if {[llength $roots] == 1} {
        return [lindex $roots 0]
    }
    bidgm::fail [format "gm/ID %g S/A is below the least of %.4g S/A at VGS %s V" $target \
        [lindex $curve end] [lindex $axis end]]
}

# VGS where the current density id/W equals target (A/um); id/W rises with VGS.
proc bidgm::lut::density {table length target vds vsb} {
    if {![string is double -strict $target] || $target <= 0} {
        bidgm::fail "id/W '$target' is not a positive number"
    }
    set level [expr {log($target)}]
    set values [dict get $table data $length id_w]
    set drain [locate [dict get $table vds] $vds VDS]
    set body [locate [dict get $table vsb] $vsb VSB]
    set axis [dict get $table vgs]
    set previous [at_grid_vgs $table $values 0 $drain $body]
    if {$level < $previous} {
        bidgm::fail [format "id/W %g A/um is below the table's least %.4g A/um" $target [expr {exp($previous)}]]
    }
    for {set index 1} {$index < [llength $axis]} {incr index} {
        set next [at_grid_vgs $table $values $index $drain $body]
        if {$next >= $level} {
            set weight [expr {$next == $previous ? 0.0 : ($level - $previous) / ($next - $previous)}]
            set low [lindex $axis [expr {$index - 1}]]
            return [expr {$low + $weight * ([lindex $axis $index] - $low)}]
        }
        set previous $next
    }
    bidgm::fail [format "id/W %g A/um is above the table's greatest %.4g A/um" $target [expr {exp($previous)}]]
}

# lookup DEVICE CORNER -L 1 (-vgs V | -gmid G | -idw A) -vds V -vsb V FIGURE
proc bidgm::lut::lookup {name corner args} {
    variable figures
    lassign [bidgm::options $args {-L {} -W {} -vgs {} -gmid {} -idw {} -vds {} -vsb 0 -dir {}}] options positional
    dict with options {}
    if {[llength $positional] != 1} {
        bidgm::fail "lookup needs one figure ([join $figures {, }])"
    }
    set figure [lindex $positional 0]
    if {$figure ni $figures} {
        bidgm::fail "unknown figure '$figure' ([join $figures {, }])"
    }
    if {${-L} eq "" || ${-vds} eq ""} {
        bidgm::fail "lookup needs -L and -vds"
    }
    if {(${-vgs} ne "") + (${-gmid} ne "") + (${-idw} ne "") != 1} {
        bidgm::fail "lookup needs exactly one of -vgs, -gmid and -idw"
    }
    if {![string is double -strict ${-L}]} {
        bidgm::fail "-L '${-L}' is not a length in um"
    }
    set directory [expr {${-dir} eq "" ? [file join [bidgm::root] build lut] : ${-dir}}]
    lassign [table $directory $name $corner ${-L} ${-W}] table length
    set vgs ${-vgs}
    if {${-gmid} ne ""} {
        set vgs [inverse $table $length ${-gmid} ${-vds} ${-vsb}]
    }
    if {${-idw} ne ""} {
        set vgs [density $table $length ${-idw} ${-vds} ${-vsb}]
    }
    if {$figure eq "vgs"} {
        locate [dict get $table vgs] $vgs VGS
        return $vgs
    }
    return [forward $table $length $figure $vgs ${-vds} ${-vsb}]
}

# PLOT
# gm/ID against VGS, and gm/gds and fT against gm/ID on the strong-inversion side, one curve per L.
proc bidgm::lut::plot {arguments} {
    lassign [bidgm::options $arguments {-out {} -dir {} -vds 0.9 -vsb 0}] options positional
    dict with options {}
    if {[llength $positional] != 2} {
        bidgm::fail "plot needs DEVICE CORNER -out FILE.png"
    }
    lassign $positional name corner
    if {![string match *.png ${-out}]} {
        bidgm::fail "-out needs a .png file"
    }
    if {[auto_execok gnuplot] eq ""} {
        bidgm::fail "gnuplot is not installed"
    }
    device $name
    set directory [expr {${-dir} eq "" ? [file join [bidgm::root] build lut] : ${-dir}}]
    set table [load $directory $name $corner main]
    set output [file normalize ${-out}]
    set data $output.[pid].dat
    set handle [open $data w]
    set curves {}
    foreach length [dict get $table lengths] {
        set peak 0
        set points {}
        foreach vgs [dict get $table vgs] {
            set gmid [forward $table $length gmid $vgs ${-vds} ${-vsb}]
            lappend points [list $vgs $gmid [forward $table $length gmgds $vgs ${-vds} ${-vsb}] \
                [expr {[forward $table $length ft $vgs ${-vds} ${-vsb}] / 1e9}]]
        }
        set top [lindex [lsort -real -decreasing -index 1 $points] 0 1]
        set strong 0
        foreach point $points {
            if {[lindex $point 1] == $top} {
                set strong 1
            }
            puts $handle "[join $point] $strong"
        }
        puts $handle "\n"
        lappend curves $length
    }
    close $handle
    set script [list "set terminal pngcairo size 1500,500 noenhanced" "set output '$output.[pid].tmp'" \
        "set multiplot layout 1,3 title '$name at $corner, VDS ${-vds} V, VSB ${-vsb} V, W $::tech::width um'" \
        "set grid" "set key top right" "set format y '%g'"]
    set plots {
        {"VGS (V)" "gm/ID (S/A)" 0 "1:2" ""}
        {"gm/ID (S/A)" "gm/gds" 1 "2:(\$5 > 0 ? \$3 : 1/0)" "set logscale y"}
        {"gm/ID (S/A)" "fT (GHz)" 1 "2:(\$5 > 0 ? \$4 : 1/0)" "set logscale y; set yrange \[0.001:*\]"}
    }
    foreach item $plots {
        lassign $item xlabel ylabel log using extra
        lappend script "unset logscale" "set autoscale y" $extra "set xlabel '$xlabel'" "set ylabel '$ylabel'"
        set parts {}
        foreach length $curves index [lsearch -all $curves *] {
            lappend parts "'$data' index $index using $using with lines lw 2 title 'L $length um'"
        }
        lappend script "plot [join $parts {, }]"
    }
    lappend script "unset multiplot"
    set status [catch {exec gnuplot << [join $script \n] 2>@1} message]
    file delete $data
    if {$status || ![file exists $output.[pid].tmp]} {
        file delete -force $output.[pid].tmp
        bidgm::fail "gnuplot failed: [lindex [split $message \n] 0]"
    }
    file rename -force $output.[pid].tmp $output
    puts "lut: $output"
    return 0
}

# COMMAND
proc bidgm::lut::main {arguments} {
    set arguments [lassign $arguments subcommand]
    switch -- $subcommand {
        build {
            return [build $arguments]
        }
        plot {
            return [plot $arguments]
        }
        lookup {
            if {[llength $arguments] < 2} {
                bidgm::fail "lookup needs DEVICE CORNER -L L ?-W W? (-vgs V | -gmid G | -idw A) -vds V ?-vsb V? FIGURE"
            }
            puts [format %.6g [lookup {*}$arguments]]
            return 0
        }
        default {
            bidgm::fail "unknown subcommand '$subcommand' (build, lookup, plot)"
        }
    }
}
