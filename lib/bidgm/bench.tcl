package require csv

namespace eval bidgm::bench {
    variable usage {bench all -corners {tt ss ff} -mc N -seed S ?-config signoff/ota.toml? ?-out build/bench? ?-jobs 4?}
}

# A measurement that failed, as against bad input: bench all exits 1 on it.
proc bidgm::bench::broken {message} {
    return -code error -errorcode {BIDGM MEASURE} $message
}

# CONFIGURATION
proc bidgm::bench::entries {data key} {
    if {[dict exists $data $key]} {
        return [dict get $data $key]
    }
    return {}
}

# The files in the order signoff reads them, included files ahead of the one that includes them.
# Returns {FILE DATA ...}.
proc bidgm::bench::files {path {seen {}}} {
    if {$path in $seen} {
        bidgm::fail "$path includes itself"
    }
    set data [bidgm::limits::read $path]
    set files {}
    foreach include [entries $data include] {
        foreach {file included} [files $include [list {*}$seen $path]] {
            if {[dict exists $files $file]} {
                bidgm::fail "$file is included twice"
            }
            dict set files $file $included
        }
    }
    dict set files $path $data
    return $files
}

# The configuration and the files it includes, each read by bidgm::limits::read. Returns a dict
# of corners {NAME {process P vdd V temp T res R cap C}}, benches (names in order), cells and
# rows (one dict each: name figure source quantity min max samples stretch unit kind
# layout). Rows of the configuration itself are own rows and included rows binding; layout is 1
# for a figure of a cell (fdota.area_um2), which no bench prints.
proc bidgm::bench::configuration {path} {
    set library {}
    set corners {}
    set benches {}
    set cells {}
    set rows {}
    foreach {file data} [files $path] {
        set own [expr {$file eq $path}]
        foreach corner [entries $data corner] {
            foreach key {name process vdd temp} {
                if {![dict exists $corner $key]} {
                    bidgm::fail "$file: a corner has no $key"
                }
            }
            set name [dict get $corner name]
            if {[dict exists $corners $name]} {
                bidgm::fail "$file: corner $name is defined twice"
            }
            set about [dict create process [dict get $corner process] \
                vdd [dict get $corner vdd] temp [dict get $corner temp] res typical cap typical]
            foreach key {res cap} {
                if {[dict exists $corner $key]} {
                    dict set about $key [dict get $corner $key]
                }
            }
            dict set corners $name $about
        }
        foreach bench [entries $data bench] {
            if {![dict exists $bench name]} {
                bidgm::fail "$file: a bench has no name"
            }
            lappend benches [dict get $bench name]
        }
        if {[dict exists $data library cells]} {
            lappend cells {*}[dict get $data library cells]
        }
        foreach key {layout schematic} {
            if {[dict exists $data library $key]} {
                dict set library $key [dict get $data library $key]
            }
        }
        foreach cell [entries $data cell] {
            if {[dict exists $cell name]} {
                lappend cells [dict get $cell name]
            }
        }
        foreach row [entries $data spec] {
            lappend rows [row $file $row $own]
        }
    }

    # FIGURE SOURCES
    foreach row $rows {
        set source [dict get $row source]
        if {$source ni $benches && $source ni $cells} {
            bidgm::fail "row [dict get $row name]: [dict get $row figure] names neither a bench nor a cell of $path"
        }
    }
    set rows [lmap row $rows {
        dict set row layout [expr {[dict get $row source] ni $benches}]
    }]
    return [dict create corners $corners benches $benches cells $cells rows $rows library $library]
}

# The files of the cells that a library path template ({cell}) names and that do not exist.
proc bidgm::bench::absent {config key} {
    if {![dict exists $config library $key]} {
        return {}
    }
    set template [dict get $config library $key]
    set missing {}
    foreach cell [lsort -unique [dict get $config cells]] {
        set path [string map [list "{cell}" $cell] $template]
        if {![file exists $path]} {
            lappend missing $path
        }
    }
    return $missing
}

proc bidgm::bench::row {file entry own} {
    if {![dict exists $entry name] || ![dict exists $entry figure]} {
        bidgm::fail "$file: a row needs a name and a figure"
    }
    set name [dict get $entry name]
    set figure [dict get $entry figure]
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> source quantity]} {
        bidgm::fail "$file: row $name has figure '$figure', not BENCH.NAME"
    }
    set row [dict create name $name figure $figure source $source quantity $quantity \
        min "" max "" samples 0 stretch 0 unit ""]
    foreach key {min max} {
        if {[dict exists $entry $key]} {
            set bound [dict get $entry $key]
            if {![string is double -strict $bound]} {
                bidgm::fail "$file: row $name has a $key that is not a number"
            }
            dict set row $key $bound
        }
    }
    if {[dict exists $entry samples]} {
        set samples [dict get $entry samples]
        if {![string is integer -strict $samples] || $samples < 0} {
            bidgm::fail "$file: row $name has samples '$samples'"
        }
        dict set row samples $samples
    }
    if {[dict exists $entry unit]} {
        dict set row unit [dict get $entry unit]
    }
    if {[dict exists $entry stretch]} {
        dict set row stretch [expr {[dict get $entry stretch] ? 1 : 0}]
    }
    if {[dict get $row stretch]} {
        dict set row kind stretch
    } else {
        dict set row kind [expr {$own ? "own" : "binding"}]
    }
    return $row
}

# The runs of one corner: a nominal run of the benches of rows without samples and, with mc
# above 0, a mismatch run of the benches of rows with samples. Returns {MODE {BENCH ...} ...}.
proc bidgm::bench::plan {config mc} {
    set nominal {}
    set mismatch {}
    foreach row [dict get $config rows] {
        set bench [dict get $row source]
        if {[dict get $row layout]} {
            continue
        }
        if {$mc > 0 && [dict get $row samples] > 0} {
            lappend mismatch $bench
        } else {
            lappend nominal $bench
        }
    }
    set runs {}
    foreach mode {nominal mismatch} {
        set chosen {}
        foreach bench [dict get $config benches] {
            if {$bench in [set $mode]} {
                lappend chosen $bench
            }
        }
        if {[llength $chosen]} {
            dict set runs $mode $chosen
        }
    }
    return $runs
}

# SIGNOFF SIM OUTPUT
# A printed value: one number, or least..greatest with an optional (sigma S). Returns the numbers.
proc bidgm::bench::numbers {text where} {
    if {$text eq "none"} {
        broken "$where: no number was printed"
    }
    if {[regexp {^(\S+?)\.\.([^(]+)(?:\(sigma [^)]+\))?$} $text -> low high]} {
        set values [list $low $high]
    } else {
        set values [list $text]
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            broken "$where: cannot read '$text'"
        }
    }
    return $values
}

# Reads the text of one signoff sim run at corner over benches. Returns a dict: figures
# {BENCH {nominal|mismatch {NAME {NUMBER ...}}}}, status {ROW WORD}, netlists (the words of
# the closing line). Every line must be one of these; any other fails.
proc bidgm::bench::parse {text benches corner where} {
    set figures {}
    set status {}
    set netlists ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {$netlists ne ""} {
            broken "$where: text after the closing line: '$line'"
        }
        if {[regexp {^row ([^, ]+), ([^:]+):} $line -> row word]} {
            dict set status $row $word
            continue
        }
        if {[regexp {^Not a sign-off\. ([^;]+);} $line -> netlists]} {
            continue
        }
        if {![regexp {^(\S+) (\S+?)( mismatch)?: (.*)$} $line -> bench at mismatch body]
                || $bench ni $benches || $at ne $corner} {
            broken "$where: cannot read '$line'"
        }
        set mode [expr {$mismatch eq "" ? "nominal" : "mismatch"}]
        if {[dict exists $figures $bench $mode]} {
            broken "$where: $bench printed two $mode lines at $corner"
        }
        set values {}
        foreach item [split $body ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+(?: \S+\))?)$} $item -> name value]} {
                broken "$where: $bench failed at $corner[expr {$mode eq "mismatch" ? " (mismatch)" : ""}]: [string trim $body]"
            }
            dict set values $name [numbers $value "$where: $bench $name at $corner"]
        }
        dict set figures $bench $mode $values
    }
    if {$netlists eq ""} {
        broken "$where: signoff sim stopped before its closing line"
    }
    return [dict create figures $figures status $status netlists $netlists]
}

# values.csv of a run: {ROW {{WHERE VALUE} ...}} in the order of the file.
proc bidgm::bench::read_values {path} {
    if {![file readable $path]} {
        broken "signoff sim left no $path"
    }
    set lines [split [string trim [bidgm::read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        broken "$path: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [csv::split [string trimright $line \r]]
        lassign $fields row where value
        if {[llength $fields] != 5 || $row eq ""
                || ![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            broken "$path:$count: cannot read '$line'"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# MARGINS
# Least distance of value inside the row's limits, in the row's unit; negative beyond one.
proc bidgm::bench::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The worst of {{WHERE VALUE} ...}: least margin, the first listed on a tie. Returns
# {WHERE VALUE MARGIN}; a row without limits returns the first value and no margin.
proc bidgm::bench::worst {row values} {
    if {[llength $values] == 0} {
        broken "row [dict get $row name]: no value"
    }
    if {[margin $row 0] eq ""} {
        return [list {*}[lindex $values 0] ""]
    }
    set margins {}
    set keys {}
    set index 0
    foreach pair $values {
        incr index
        dict set margins $index [margin $row [lindex $pair 1]]
        lappend keys $index
    }
    lassign [bidgm::worst::reduce $margins lower $keys [dict get $row name]] index least
    return [list {*}[lindex $values $index-1] $least]
}

# The values that one row is judged on at corner. Nominal rows take the printed numbers, rows
# with samples the values that signoff sim wrote to values.csv under the row's statistic.
proc bidgm::bench::row_values {row corner results} {
    set name [dict get $row name]
    set bench [dict get $row source]
    set quantity [dict get $row quantity]
    if {[dict get $row samples] > 0 && [dict exists $results mismatch]} {
        set run [dict get $results mismatch]
        if {![dict exists $run figures $bench mismatch $quantity]} {
            broken "no run printed [dict get $row figure] over the samples at $corner (row $name)"
        }
        if {![dict exists $run values $name]} {
            broken "values.csv of the mismatch run at $corner holds no value of row $name"
        }
        return [lmap pair [dict get $run values $name] {
            lassign $pair where value
            regsub "^${corner}(, | )" $where "" where
            list $where $value
        }]
    }
    if {![dict exists $results nominal]
            || ![dict exists $results nominal figures $bench nominal $quantity]} {
        broken "no run printed [dict get $row figure] at $corner (row $name)"
    }
    set where [expr {[dict get $row samples] > 0 ? "nominal, no samples" : "nominal"}]
    return [lmap value [dict get $results nominal figures $bench nominal $quantity] {
        list $where $value
    }]
}

# TABLE
proc bidgm::bench::limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    } elseif {$max ne ""} {
        return "at most $max"
    }
    return "no limit"
}

proc bidgm::bench::table {lines} {
    set widths {}
    foreach line $lines {
        set column 0
        foreach cell $line {
            if {[llength $widths] <= $column} {
                lappend widths 0
            }
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set text {}
    foreach line $lines {
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend text [string trimright [join $cells "  "]]
    }
    return [join $text \n]
}

# One corner's table from the parsed runs.
proc bidgm::bench::corner_table {config corner results mc seed} {
    set about [dict get $config corners $corner]
    set heading "$corner: process [dict get $about process], [dict get $about vdd] V, [dict get $about temp] C"
    foreach key {res cap} {
        if {[dict get $about $key] ne "typical"} {
            append heading ", $key [dict get $about $key]"
        }
    }
    append heading [expr {$mc > 0 ? ", $mc mismatch samples from seed $seed" : ", nominal only"}]
    set netlists [lsort -unique [lmap run [dict values $results] {dict get $run netlists}]]
    append heading ", [string tolower [join $netlists {, }]]"

    set lines [list {row kind figure limit worst margin unit at}]
    foreach row [dict get $config rows] {
        set unit [dict get $row unit]
        if {[dict get $row layout]} {
            lappend lines [list [dict get $row name] [dict get $row kind] \
                [dict get $row figure] [limit_text $row] - - $unit "layout, measured by signoff run"]
            continue
        }
        lassign [worst $row [row_values $row $corner $results]] where value least
        lappend lines [list [dict get $row name] [dict get $row kind] [dict get $row figure] \
            [limit_text $row] [format %.5g $value] \
            [if {$least eq ""} {list -} {format %+.5g $least}] $unit $where]
    }
    return "$heading\n[table $lines]"
}

# RUNS
# Runs signoff sim once and returns its parsed result; the text is kept in folder.txt. gating
# names the rows that are not stretch rows.
proc bidgm::bench::simulate {config_path benches corner mc seed jobs folder gating {schematic 0}} {
    set command [list signoff sim $config_path {*}$benches --corner $corner --samples $mc]
    if {$schematic} {
        lappend command --schematic
    }
    if {$mc > 0} {
        lappend command --seed $seed
    }
    lappend command --out $folder -j $jobs
    puts stderr "bench all: [join $command]"
    file mkdir [file dirname $folder]
    set text_path $folder.txt
    set error_path $folder.err
    set code [catch {exec -ignorestderr -- {*}$command > $text_path.new 2> $error_path} message details]
    set status [bidgm::exit_status signoff $code $message $details]
    file rename -force $text_path.new $text_path
    set text [bidgm::read_text $text_path]
    set errors [string trim [bidgm::read_text $error_path]]
    set last [lindex [split [string trim "$text\n$errors"] \n] end]
    if {$status == 2 && [regexp {^SIGNOFF ERROR: (.*)$} $last -> reason]} {
        bidgm::fail "signoff sim: $reason"
    }
    if {$status ni {0 1}} {
        broken "signoff sim exited $status at $corner: $last (see $text_path)"
    }

    set result [parse $text $benches $corner $text_path]
    set missed 0
    dict for {row word} [dict get $result status] {
        if {[string match "not measured*" $word]} {
            broken "signoff sim at $corner: row $row was not measured (see $text_path)"
        }
        if {[string match "missed*" $word] && $row in $gating} {
            set missed 1
        }
    }
    # signoff sim also exits 1 on a missed row that gates, which the table shows.
    if {$status == 1 && !$missed} {
        broken "signoff sim exited 1 at $corner: $last (see $text_path)"
    }
    if {$mc > 0} {
        dict set result values [read_values [file join $folder spec values.csv]]
    }
    return $result
}

proc bidgm::bench::count {option text minimum} {
    if {![string is integer -strict $text] || $text < $minimum} {
        bidgm::fail "$option needs a whole number of at least $minimum, not '$text'"
    }
    return [expr {$text + 0}]
}

proc bidgm::bench::main {arguments} {
    variable usage
    set arguments [lassign $arguments subcommand]
    if {$subcommand ne "all"} {
        bidgm::fail "unknown subcommand '$subcommand' (usage: $usage)"
    }
    lassign [bidgm::options $arguments {-corners "" -mc "" -seed "" -config signoff/ota.toml -out build/bench -jobs 4}] \
        options words
    if {[llength $words]} {
        bidgm::fail "unexpected '[lindex $words 0]' (usage: $usage)"
    }
    foreach option {-corners -mc} {
        if {[dict get $options $option] eq ""} {
            bidgm::fail "$option is required (usage: $usage)"
        }
    }
    set mc [count -mc [dict get $options -mc] 0]
    set seed [dict get $options -seed]
    if {$mc > 0} {
        if {$seed eq ""} {
            bidgm::fail "-seed is required with mismatch samples"
        }
        set seed [count -seed $seed 0]
    }
    set jobs [count -jobs [dict get $options -jobs] 1]
    set config_path [dict get $options -config]
    set out [dict get $options -out]

    set config [configuration $config_path]
    set corners [dict get $options -corners]
    if {[catch {llength $corners}] || [llength $corners] == 0} {
        bidgm::fail "-corners needs one corner name or more"
    }
    foreach corner $corners {
        if {![dict exists $config corners $corner]} {
            bidgm::fail "$config_path holds no corner '$corner' (it holds [join [dict keys [dict get $config corners]] {, }])"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        bidgm::fail "-corners names a corner twice"
    }
    if {[auto_execok signoff] eq ""} {
        bidgm::fail "signoff is not on the PATH"
    }
    set runs [plan $config $mc]
    if {[dict size $runs] == 0} {
        bidgm::fail "no row of $config_path names a bench figure"
    }

    # NETLISTS
    # Before the layout is drawn the benches run on the schematic, and the tables say so.
    set missing [absent $config schematic]
    if {[llength $missing]} {
        bidgm::fail "no schematic netlist [lindex $missing 0] (bidgm sch build/ota.par writes it)"
    }
    set schematic [expr {[llength [absent $config layout]] > 0}]
    if {$schematic} {
        puts stderr "bench all: no layout in [file dirname [lindex [absent $config layout] 0]] yet, so the benches run on the schematic"
    }

    set gating {}
    foreach row [dict get $config rows] {
        if {![dict get $row stretch]} {
            lappend gating [dict get $row name]
        }
    }

    try {
        set tables {}
        foreach corner $corners {
            set results {}
            dict for {mode benches} $runs {
                set folder [file join $out $corner $mode]
                dict set results $mode [simulate $config_path $benches $corner \
                    [expr {$mode eq "mismatch" ? $mc : 0}] $seed $jobs $folder $gating $schematic]
            }
            set table [corner_table $config $corner $results $mc $seed]
            puts $table\n
            flush stdout
            lappend tables $table
        }
    } trap {BIDGM MEASURE} {message} {
        puts stderr "bidgm bench: $message"
        return 1
    }
    set path [file join $out table.txt]
    set handle [open $path.new w]
    puts $handle [join $tables \n\n]
    close $handle
    file rename -force $path.new $path
    return 0
}
