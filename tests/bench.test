package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set cases [file join $root tests cases bench]
set scratch [file join $root build tests bench]
file delete -force $scratch
file mkdir $scratch
# bench all and signoff run from the project's root, as signoff does.
set start [pwd]
cd $root
set small tests/cases/bench/small.toml

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A folder for the stub: the clean case's files, then {FILE TEXT ...} written over them. An empty
# text removes the file.
proc stub {name args} {
    global cases scratch
    set folder [file join $scratch stub $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $cases clean] *] {
        file copy $path $folder
    }
    foreach {file text} $args {
        if {$text eq ""} {
            file delete [file join $folder $file]
        } else {
            spill [file join $folder $file] $text
        }
    }
    return $folder
}

# A file of the clean case with string map changes.
proc changed {file changes} {
    global cases
    return [string map $changes [slurp [file join $cases clean $file]]]
}

# Exit status, standard output and the last line of standard error of bin/bidgm, run from the
# root with the stub first on the PATH (or with path as the whole PATH).
proc cli {folder args} {
    global root cases env
    set saved $env(PATH)
    set env(PATH) $cases:$env(PATH)
    if {[lindex $args 0] eq "-path"} {
        set env(PATH) [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set env(BENCH_STUB) $folder
    set code [catch {exec [info nameofexecutable] bin/bidgm {*}$args 2> [file join $folder stderr]} output options]
    set env(PATH) $saved
    unset env(BENCH_STUB)
    regsub {\n?child process exited abnormally$} $output {} output
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    set errors [split [string trim [slurp [file join $folder stderr]]] \n]
    return [list $status $output [lindex $errors end]]
}

proc run_all {folder args} {
    global small scratch
    set path {}
    if {[lindex $args 0] eq "-path"} {
        set path [lrange $args 0 1]
        set args [lrange $args 2 end]
    }
    return [cli $folder {*}$path bench all -config $small -out [file join $scratch out [file tail $folder]] {*}$args]
}

# status and last line of standard error
proc failure {folder args} {
    lassign [run_all $folder {*}$args] status output error
    return [list $status $error]
}

proc calls {folder} {
    set path [file join $folder calls]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trim [slurp $path]] \n]
}

# The columns of one row's line in the table of one corner.
proc columns {output corner name} {
    set inside 0
    foreach line [split $output \n] {
        if {[string match "$corner: *" $line]} {
            set inside 1
        } elseif {$line eq ""} {
            set inside 0
        } elseif {$inside && [lindex [split $line] 0] eq $name} {
            return [split [regsub -all { {2,}} [string trim $line] \t] \t]
        }
    }
    return "no line of $name at $corner"
}

proc row {args} {
    return [dict merge {name row min "" max "" samples 0 stretch 0 unit ""} $args]
}

# CONFIGURATION
test config-rows {rows in signoff's order, included rows binding, own rows after them} -body {
    set config [bidgm::bench::configuration $small]
    lmap row [dict get $config rows] {list [dict get $row name] [dict get $row kind] [dict get $row layout]}
} -result {{dc_gain binding 0} {offset binding 0} {supply_current binding 0} {cmrr_10k stretch 0} {area stretch 1} {cms_error own 0} {offset_output_cm own 0}}

test config-corners {corners of the included file and of the configuration} -body {
    dict keys [dict get [bidgm::bench::configuration $small] corners]
} -result {tt ss ff ss_cold}

test plan-samples {benches of rows with samples run with them, the others without} -body {
    bidgm::bench::plan [bidgm::bench::configuration $small] 3
} -result {nominal {op ac} mismatch {offset rej}}

test plan-nominal {with mc 0 every bench that a row uses runs once, cmload and the area row aside} -body {
    bidgm::bench::plan [bidgm::bench::configuration $small] 0
} -result {nominal {op ac offset rej}}

test plan-ota {the benches of signoff/ota.toml} -body {
    set config [bidgm::bench::configuration signoff/ota.toml]
    list [bidgm::bench::plan $config 40] [bidgm::bench::plan $config 0]
} -result {{nominal {op ac loop noise swing startup} mismatch {offset rej}} {nominal {op ac loop offset rej noise swing startup}}}

test config-unknown-source {a figure of neither a bench nor a cell fails} -body {
    set path [spill [file join $scratch wrong_source.toml] \
        "include = \"tests/cases/bench/small.limits.toml\"\n\[\[bench\]\]\nname = \"op\"\ndeck = \"x.sp\"\n"]
    lassign [cli [stub wrong_source] bench all -corners tt -mc 0 -config $path] status output error
    list $status $error
} -result {2 {bidgm bench: row dc_gain: ac.gain_db names neither a bench nor a cell of */wrong_source.toml}} -match glob

# WORST VALUE AND MARGIN
test margin-lower {margin above a lower bound} -body {
    bidgm::bench::margin [row min 60] 76.5
} -result 16.5

test margin-upper {margin below an upper bound} -body {
    bidgm::bench::margin [row max 200] 183.5
} -result 16.5

test margin-both {the nearer of two bounds} -body {
    list [bidgm::bench::margin [row min -10 max 10] 7.5] [bidgm::bench::margin [row min -10 max 10] -7.5]
} -result {2.5 2.5}

test margin-past {a value just past a bound has a negative margin} -body {
    list [bidgm::bench::margin [row min 60] 59.75] [bidgm::bench::margin [row max 200] 200.25]
} -result {-0.25 -0.25}

foreach {name limits values result} {
    lower-first  {min 60}          {{s1 62} {s2 65}}     {s1 62 2}
    lower-second {min 60}          {{s1 65} {s2 62}}     {s2 62 2}
    lower-tie    {min 60}          {{s1 62} {s2 62}}     {s1 62 2}
    upper-first  {max 200}         {{s1 199} {s2 190}}   {s1 199 1}
    upper-second {max 200}         {{s1 190} {s2 199}}   {s2 199 1}
    both-first   {min -50 max 50}  {{s1 -40} {s2 30}}    {s1 -40 10}
    both-second  {min -50 max 50}  {{s1 30} {s2 -40}}    {s2 -40 10}
    both-tie     {min -50 max 50}  {{s1 45} {s2 -45}}    {s1 45 5}
    both-past    {min -50 max 50}  {{s1 49} {s2 50.5}}   {s2 50.5 -0.5}
    one          {min 60}          {{nominal 61}}        {nominal 61 1}
    no-limit     {}                {{nominal 61}}        {nominal 61 {}}
} {
    test worst-$name "worst value, $name" -body {
        bidgm::bench::worst [row {*}$limits] $values
    } -result $result
}

# CLEAN RUN
test clean-status {two corners with samples exit 0} -body {
    lindex [run_all [stub clean] -corners {tt ss} -mc 3 -seed 7 -jobs 2] 0
} -result 0

test clean-calls {one nominal and one mismatch run per corner} -body {
    set folder [stub clean_calls]
    run_all $folder -corners {tt ss} -mc 3 -seed 7 -jobs 2
    string map [list $scratch SCRATCH] [calls $folder]
} -result [list \
    "sim $small op ac --corner tt --samples 0 --out SCRATCH/out/clean_calls/tt/nominal -j 2" \
    "sim $small offset rej --corner tt --samples 3 --seed 7 --out SCRATCH/out/clean_calls/tt/mismatch -j 2" \
    "sim $small op ac --corner ss --samples 0 --out SCRATCH/out/clean_calls/ss/nominal -j 2" \
    "sim $small offset rej --corner ss --samples 3 --seed 7 --out SCRATCH/out/clean_calls/ss/mismatch -j 2"]

# NETLISTS
# A configuration like small.toml whose layout or schematic names files that are not there.
proc config_with {name key path} {
    global small scratch
    set text [regsub -line "^$key = .*\$" [slurp $small] "$key = \"$path\""]
    return [spill [file join $scratch $name.toml] $text]
}

test netlists-no-layout {without a layout every run is on the schematic, and stderr says so} -body {
    set folder [stub no_layout]
    set config [config_with no_layout layout build/tests/bench/nowhere/{cell}.gds]
    lassign [cli $folder bench all -config $config -out [file join $scratch out no_layout] -corners tt -mc 3 -seed 7] status
    list $status [lmap call [calls $folder] {string match "* --schematic*" $call}] \
        [string match "*no layout in build/tests/bench/nowhere yet, so the benches run on the schematic*" \
            [slurp [file join $folder stderr]]]
} -result {0 {1 1} 1}

test netlists-no-schematic {a missing schematic netlist is one line with exit 2, before any run} -body {
    set folder [stub no_schematic]
    set config [config_with no_schematic schematic build/tests/bench/nowhere/{cell}.spice]
    lassign [cli $folder bench all -config $config -out [file join $scratch out no_schematic] -corners tt -mc 0] status output error
    list $status $error [calls $folder]
} -result {2 {bidgm bench: no schematic netlist build/tests/bench/nowhere/fdota.spice (bidgm sch build/ota.par writes it)} {}}

test clean-table {the table at tt} -body {
    lassign [run_all [stub clean_table] -corners tt -mc 3 -seed 7 -jobs 2] status output
    set output
} -result {tt: process tt, 1.8 V, 27 C, 3 mismatch samples from seed 7, extracted netlists
row               kind     figure              limit          worst    margin   unit  at
dc_gain           binding  ac.gain_db          at least 60    76.204   +16.204  dB    nominal
offset            binding  offset.vos_mv       -9 to 9        -1.6548  +7.3452  mV    3sigma of 3 samples
supply_current    binding  op.idd_ua           at most 200    183.1    +16.9    uA    nominal
cmrr_10k          stretch  rej.cmrr_db         at least 60    77.121   +17.121  dB    sample 70001
area              stretch  fdota.area_um2      at most 20000  -        -        um2   layout, measured by signoff run
cms_error         own      op.cms_err_mv       -10 to 10      0.75237  +9.2476  mV    nominal
offset_output_cm  own      offset.vocm_err_mv  -50 to 50      18.635   +31.365  mV    sample 70003
}

test clean-missed {a missed binding row, on which signoff sim exits 1, shows a negative margin} -body {
    lassign [run_all [stub clean_missed] -corners {tt ss} -mc 3 -seed 7 -jobs 2] status output
    list $status [columns $output ss dc_gain]
} -result {0 {dc_gain binding ac.gain_db {at least 60} 58.5 -1.5 dB nominal}}

test clean-corner-heading {a corner with its passives} -body {
    lassign [run_all [stub clean_heading] -corners ss -mc 3 -seed 7] status output
    lindex [split $output \n] 0
} -result {ss: process ss, 1.62 V, 125 C, res high, cap high, 3 mismatch samples from seed 7, extracted netlists}

test clean-table-file {the tables are kept in table.txt} -body {
    set folder [stub clean_file]
    lassign [run_all $folder -corners {tt ss} -mc 3 -seed 7] status output
    expr {[slurp [file join $scratch out clean_file table.txt]] eq $output}
} -result 1

test clean-worst-order {the worst sample is found in either order} -body {
    set csv [changed tt.mismatch.csv {70001,77.1214 70001,80.5 70003,80.5 70003,77.1214}]
    lassign [run_all [stub clean_order tt.mismatch.csv $csv] -corners tt -mc 3 -seed 7] status output
    columns $output tt cmrr_10k
} -result {cmrr_10k stretch rej.cmrr_db {at least 60} 77.121 +17.121 dB {sample 70003}}

test clean-worst-tie {on a tie the first sample listed is the worst} -body {
    set csv [changed tt.mismatch.csv {70001,-3.04293 70001,-31.365 70003,18.635 70003,31.365}]
    lassign [run_all [stub clean_tie tt.mismatch.csv $csv] -corners tt -mc 3 -seed 7] status output
    columns $output tt offset_output_cm
} -result {offset_output_cm own offset.vocm_err_mv {-50 to 50} -31.365 +18.635 mV {sample 70001}}

test clean-3sigma-order {the worse of mean minus and plus three sigma, in either order} -body {
    set csv [changed tt.mismatch.csv {-1.654809023361127 -1.4637854900277936 1.4637854900277936 1.654809023361127}]
    lassign [run_all [stub clean_3sigma tt.mismatch.csv $csv] -corners tt -mc 3 -seed 7] status output
    columns $output tt offset
} -result {offset binding offset.vos_mv {-9 to 9} 1.6548 +7.3452 mV {3sigma of 3 samples}}

test clean-past {values just past each limit give negative margins} -body {
    set text [changed tt.nominal.txt {gain_db=76.204 gain_db=59.999 idd_ua=183.1 idd_ua=200.01 cms_err_mv=0.75237 cms_err_mv=-10.001}]
    lassign [run_all [stub clean_past tt.nominal.txt $text] -corners tt -mc 3 -seed 7] status output
    lmap name {dc_gain supply_current cms_error} {lindex [columns $output tt $name] 5}
} -result {-0.001 -0.01 -0.001}

test clean-repeated {a figure printed twice in one run is judged by its worse value} -body {
    set text [changed tt.nominal.txt {idd_ua=183.1 idd_ua=150..199.5}]
    lassign [run_all [stub clean_repeated tt.nominal.txt $text] -corners tt -mc 3 -seed 7] status output
    lrange [columns $output tt supply_current] 4 5
} -result {199.5 +0.5}

test nominal-only {with mc 0 the rows with samples take the nominal value} -body {
    set text "offset tt: vos_mv=-0.013723, vocm_err_mv=0.80126\nrej tt: cmrr_db=86.2, psrr_db=106\n[changed tt.nominal.txt {}]"
    set folder [stub nominal_only tt.nominal.txt $text]
    lassign [run_all $folder -corners tt -mc 0] status output
    list $status [columns $output tt offset] [llength [calls $folder]] [lindex [split $output \n] 0]
} -result {0 {offset binding offset.vos_mv {-9 to 9} -0.013723 +8.9863 mV {nominal, no samples}} 1 {tt: process tt, 1.8 V, 27 C, nominal only, extracted netlists}}

# BAD INPUT
test corner-unknown {a corner that the configuration does not hold fails before any run} -body {
    set folder [stub corner_unknown]
    list {*}[failure $folder -corners {tt xx} -mc 3 -seed 7] [calls $folder]
} -result {2 {bidgm bench: tests/cases/bench/small.toml holds no corner 'xx' (it holds tt, ss, ff, ss_cold)} {}}

test corner-twice {a corner named twice fails} -body {
    failure [stub corner_twice] -corners {tt tt} -mc 0
} -result {2 {bidgm bench: -corners names a corner twice}}

foreach {name arguments error} {
    no-corners {-mc 3 -seed 7}                {-corners is required*}
    no-mc      {-corners tt -seed 7}          {-mc is required*}
    no-seed    {-corners tt -mc 3}            {-seed is required with mismatch samples}
    mc-minus   {-corners tt -mc -1 -seed 7}   {-mc needs a whole number of at least 0, not '-1'}
    mc-word    {-corners tt -mc some -seed 7} {-mc needs a whole number of at least 0, not 'some'}
    jobs-zero  {-corners tt -mc 0 -jobs 0}    {-jobs needs a whole number of at least 1, not '0'}
    option     {-corners tt -mc 0 -fast 1}    {unknown option '-fast'}
    word       {-corners tt -mc 0 extra}      {unexpected 'extra'*}
} {
    test option-$name "bad options: $name" -body {
        failure [stub option_$name] {*}$arguments
    } -result [list 2 "bidgm bench: $error"] -match glob
}

test subcommand {a subcommand other than all fails} -body {
    lassign [cli [stub subcommand] bench some -corners tt -mc 0] status output error
    list $status $error
} -result {2 {bidgm bench: unknown subcommand 'some'*}} -match glob

test config-missing {a configuration that cannot be read fails} -body {
    lassign [cli [stub config_missing] bench all -corners tt -mc 0 -config no/such.toml] status output error
    list $status $error
} -result {2 {bidgm bench: cannot read the limits file no/such.toml}}

test no-signoff {signoff missing from the PATH fails} -body {
    set folder [stub no_signoff]
    set bin [file join $scratch python_only]
    file mkdir $bin
    file delete [file join $bin python3]
    # python3 may be a shim that needs the PATH, so the link goes to the interpreter itself.
    file link -symbolic [file join $bin python3] [exec python3 -c {import sys; print(sys.executable)}]
    lassign [run_all $folder -path $bin -corners tt -mc 0] status output error
    list $status $error
} -result {2 {bidgm bench: signoff is not on the PATH}}

# FAILED MEASUREMENTS
test bench-fails {a bench that fails stops the run with exit 1} -body {
    set text [changed tt.nominal.txt {{ac tt: gain_db=76.204, gain_1k_db=76.037, ugf_hz=3.2309e+07, ph_ugf=-101.31, ugf_mhz=32.309, ac_pm_deg=78.688} {ac tt: ngspice error: timestep too small; see build/tests/bench/out/tt/nominal/spec/ac/tt/run.log}}]
    failure [stub bench_fails tt.nominal.txt $text tt.nominal.rc 1\n] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: */tt/nominal.txt: ac failed at tt: ngspice error: timestep too small; see build/tests/bench/out/tt/nominal/spec/ac/tt/run.log}} -match glob

test bench-fails-samples {a failed sample run stops the run} -body {
    set text [changed tt.mismatch.txt {{cmrr_db=77.121..88.357(sigma 5.62), psrr_db=105.77..106.08(sigma 0.161)} {1 of 3 runs failed: ngspice error; see run.log}}]
    failure [stub bench_fails_samples tt.mismatch.txt $text tt.mismatch.rc 1\n] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: */tt/mismatch.txt: rej failed at tt (mismatch): 1 of 3 runs failed: ngspice error; see run.log}} -match glob

test bench-none {a figure printed as none fails} -body {
    set text [changed tt.nominal.txt {idd_ua=183.1 idd_ua=none}]
    failure [stub bench_none tt.nominal.txt $text tt.nominal.rc 1\n] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: */tt/nominal.txt: op idd_ua at tt: no number was printed}} -match glob

test exit-unexplained {exit 1 without a missed row or a failed bench fails} -body {
    failure [stub exit_unexplained tt.nominal.rc 1\n tt.nominal.err "Traceback: KeyError\n"] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: signoff sim exited 1 at tt: Traceback: KeyError (see */tt/nominal.txt)}} -match glob

test exit-stretch {exit 1 with only a stretch row missed fails} -body {
    set text [changed tt.mismatch.txt {{row cmrr_10k, met:} {row cmrr_10k, missed:}}]
    failure [stub exit_stretch tt.mismatch.txt $text tt.mismatch.rc 1\n] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: signoff sim exited 1 at tt: Not a sign-off.* (see */tt/mismatch.txt)}} -match glob

test exit-crash {signoff sim killed by a signal fails} -body {
    failure [stub exit_crash tt.nominal.rc 139\n] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: signoff sim exited 139 at tt:*}} -match glob

test signoff-error {an error of signoff's own is passed on with exit 2} -body {
    failure [stub signoff_error tt.nominal.txt "SIGNOFF ERROR: there is no bench op\n" tt.nominal.rc 2\n] -corners tt -mc 3 -seed 7
} -result {2 {bidgm bench: signoff sim: there is no bench op}}

test not-measured {a row that signoff could not measure fails} -body {
    set text [changed tt.nominal.txt {{row cms_error, met: 0.752369 mV (at least -10, at most 10) at tt} {row cms_error, not measured: no value}}]
    failure [stub not_measured tt.nominal.txt $text] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: signoff sim at tt: row cms_error was not measured*}} -match glob

# MISSING FIGURES
test missing-figure {a row's figure that no run printed fails} -body {
    set text [changed tt.nominal.txt {{gain_db=76.204, } {}}]
    failure [stub missing_figure tt.nominal.txt $text] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: no run printed ac.gain_db at tt (row dc_gain)}}

test missing-bench {a bench line that is not there fails} -body {
    set text [join [lsearch -all -inline -not [split [changed tt.nominal.txt {}] \n] {op tt:*}] \n]
    failure [stub missing_bench tt.nominal.txt $text] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: no run printed op.idd_ua at tt (row supply_current)}}

test missing-mismatch {a figure without its mismatch line fails} -body {
    set text [changed tt.mismatch.txt {{, vocm_err_mv=-3.0429..18.635(sigma 11.3)} {}}]
    failure [stub missing_mismatch tt.mismatch.txt $text] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: no run printed offset.vocm_err_mv over the samples at tt (row offset_output_cm)}}

test missing-values-row {values.csv without a row with samples fails} -body {
    set csv [join [lsearch -all -inline -not [split [changed tt.mismatch.csv {}] \n] {cmrr_10k,*}] \n]
    failure [stub missing_values_row tt.mismatch.csv $csv] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: values.csv of the mismatch run at tt holds no value of row cmrr_10k}}

test missing-values {no values.csv fails} -body {
    failure [stub missing_values tt.mismatch.csv {}] -corners tt -mc 3 -seed 7
} -result {1 {bidgm bench: signoff sim left no */tt/mismatch/spec/values.csv}} -match glob

# GARBLED OUTPUT
# Read in this interpreter; garbled-cli runs two of them through the command.
proc garbled {file text} {
    global scratch
    if {[file extension $file] eq ".csv"} {
        set path [spill [file join $scratch garbled values.csv] $text]
        set code [catch {bidgm::bench::read_values $path} message details]
    } else {
        set benches [expr {[string match *.nominal.* $file] ? {op ac} : {offset rej}}]
        set code [catch {bidgm::bench::parse $text $benches tt $file} message details]
    }
    if {$code == 0} {
        return "no error"
    }
    return [list [dict get $details -errorcode] $message]
}

foreach {name file changes error} {
    number    tt.nominal.txt  {gain_db=76.204 gain_db=7x6}
              {tt.nominal.txt: ac gain_db at tt: cannot read '7x6'}
    nan       tt.nominal.txt  {idd_ua=183.1 idd_ua=nan}
              {tt.nominal.txt: op idd_ua at tt: cannot read 'nan'}
    range     tt.mismatch.txt {vos_mv=-0.64661..0.38589 vos_mv=-0.64661..}
              {tt.mismatch.txt: offset vos_mv at tt: cannot read '-0.64661..(sigma 0.52)'}
    line      tt.nominal.txt  {{row dc_gain} {Traceback (most recent call last):\nrow dc_gain}}
              {tt.nominal.txt: cannot read 'Traceback (most recent call last):'}
    corner    tt.nominal.txt  {{op tt:} {op ss:}}
              {tt.nominal.txt: cannot read 'op ss: *'}
    bench     tt.nominal.txt  {{op tt:} {loop tt:}}
              {tt.nominal.txt: cannot read 'loop tt: *'}
    twice     tt.nominal.txt  {{row dc_gain} {ac tt: gain_db=70\nrow dc_gain}}
              {tt.nominal.txt: ac printed two nominal lines at tt}
    truncated tt.nominal.txt  {{Not a sign-off. Extracted netlists; runs in build/tests/bench/out/tt/nominal/spec} {}}
              {tt.nominal.txt: signoff sim stopped before its closing line}
    empty     tt.nominal.txt  {}
              {tt.nominal.txt: signoff sim stopped before its closing line}
    after     tt.nominal.txt  {{/nominal/spec} {/nominal/spec\nrow extra, met: 1}}
              {tt.nominal.txt: text after the closing line: 'row extra, met: 1'}
    csv-head  tt.mismatch.csv {row,where,value row,place,value}
              {*/values.csv: the header is not row,where,value,unit,netlist}
    csv-value tt.mismatch.csv {70002,88.3566 70002,88.35x}
              {*/values.csv:5: cannot read 'cmrr_10k,tt sample 70002,88.35x,dB,layout'}
    csv-nan   tt.mismatch.csv {70002,88.3566 70002,NaN}
              {*/values.csv:5: cannot read 'cmrr_10k,tt sample 70002,NaN,dB,layout'}
    csv-short tt.mismatch.csv {70003,80.5,dB,layout 70003,80.5}
              {*/values.csv:6: cannot read 'cmrr_10k,tt sample 70003,80.5'}
} {
    test garbled-$name "garbled output fails: $name" -body {
        set text [expr {$name eq "empty" ? "\n" : [changed $file [subst -nocommands -novariables $changes]]}]
        garbled $file $text
    } -result [list {BIDGM MEASURE} $error] -match glob
}

test garbled-cli {garbled output stops bench all with exit 1} -body {
    set text [changed tt.nominal.txt {gain_db=76.204 gain_db=7x6}]
    set first [failure [stub garbled_cli tt.nominal.txt $text] -corners tt -mc 3 -seed 7]
    set csv [changed tt.mismatch.csv {70002,88.3566 70002,88.35x}]
    list $first [failure [stub garbled_cli_csv tt.mismatch.csv $csv] -corners tt -mc 3 -seed 7]
} -result {{1 {bidgm bench: */tt/nominal.txt: ac gain_db at tt: cannot read '7x6'}} {1 {bidgm bench: */tt/mismatch/spec/values.csv:5: cannot read 'cmrr_10k,tt sample 70002,88.35x,dB,layout'}}} -match glob

test garbled-keeps-table {a failed run leaves an earlier table.txt as it was} -body {
    set folder [stub keeps_table]
    set out [file join $scratch out keeps_table]
    spill [file join $out table.txt] "earlier tables\n"
    set text [changed tt.nominal.txt {gain_db=76.204 gain_db=7x6}]
    stub keeps_table tt.nominal.txt $text
    run_all $folder -corners tt -mc 3 -seed 7
    slurp [file join $out table.txt]
} -result "earlier tables\n"

# SIGNOFF RUN
test signoff-open {signoff's lines as they come, then the pending list, and signoff's status} -body {
    set pending [spill [file join $scratch pending] "small:spec:dc_gain   58.5 dB at ss\n"]
    set folder [stub signoff_open run.txt "spec: ...\ndrc: ...\nSIGNOFF OPEN\n"]
    lassign [cli $folder signoff small -config $small -pending $pending] status output
    list $status [string map [list $pending PENDING] $output] [calls $folder]
} -result [list 0 "spec: ...\ndrc: ...\nSIGNOFF OPEN\n--- PENDING\nsmall:spec:dc_gain   58.5 dB at ss" [list "run $small"]]

test signoff-fail {a failed sign-off exits with signoff's status} -body {
    set folder [stub signoff_fail run.txt "spec: ...\nSIGNOFF FAIL\n" run.rc 1\n]
    lassign [cli $folder signoff small -config $small -pending [file join $scratch none]] status output
    list $status $output
} -result {1 {spec: ...
SIGNOFF FAIL
--- */none
(there is no pending list)}} -match glob

test signoff-error-verdict {SIGNOFF ERROR is a verdict, with exit 2} -body {
    set folder [stub signoff_error_verdict run.txt "SIGNOFF ERROR: an unknown key\n" run.rc 2\n]
    lassign [cli $folder signoff small -config $small -pending [file join $scratch none]] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {SIGNOFF ERROR: an unknown key}}

test signoff-log {the whole text of signoff run is kept} -body {
    set folder [stub signoff_log run.txt "spec: ...\nSIGNOFF PASS\n"]
    cli $folder signoff small -config $small -pending [file join $scratch none]
    slurp [file join $root build signoff small.txt]
} -result "spec: ...\nSIGNOFF PASS\n"

test signoff-no-verdict {a run that ends without a verdict fails, even with exit 0} -body {
    set folder [stub signoff_no_verdict run.txt "spec: ...\nKilled\n"]
    cli $folder signoff small -config $small
} -result {2 {spec: ...
Killed} {bidgm signoff: signoff run ended without its verdict (exit 0): Killed (see build/signoff/small.txt)}}

test signoff-crash {a crash without a verdict keeps signoff's status} -body {
    set folder [stub signoff_crash run.txt "spec: ...\n" run.rc 139\n]
    lindex [cli $folder signoff small -config $small] 0
} -result 139

test signoff-config {a configuration that cannot be read fails} -body {
    lrange [cli [stub signoff_config] signoff ota -config no/such.toml] 0 2
} -result {2 {} {bidgm signoff: cannot read no/such.toml}}

test signoff-block {one block name is needed} -body {
    lindex [cli [stub signoff_block] signoff] 2
} -result {bidgm signoff: name one block*} -match glob

file delete -force [file join $root build signoff small.txt]

# REAL RUN
# One deck bench at tt without samples through the real signoff, on the layout that make
# layout and make schematics built (make check builds them first); it takes about 30 s.
test real-ac {bench all on the ac bench of the extracted layout at tt} -body {
    set folder [file join $scratch real]
    file mkdir $folder
    lassign [cli $folder -path $env(PATH) bench all -corners tt -mc 0 -jobs 1 \
        -config tests/cases/bench/ac_only.toml -out [file join $scratch out real]] status output
    set line [columns $output tt gain]
    list $status [lindex [split $output \n] 0] [lrange $line 0 3] \
        [regexp {^[0-9.]+$} [lindex $line 4]] [regexp {^\+[0-9.]+$} [lindex $line 5]] [lrange $line 6 end]
} -result {0 {tt: process tt, 1.8 V, 27 C, nominal only, extracted netlists} {gain stretch ac.gain_db {at least 60}} 1 1 {dB nominal}}

cd $start
# EXIT STATUS OF A CHILD
test exit-status-ok {a program that ran cleanly has status 0} -body {
    set code [catch {exec true} message details]
    bidgm::exit_status true $code $message $details
} -result 0

test exit-status-child {a program that exits 3 has status 3} -body {
    set code [catch {exec sh -c {exit 3}} message details]
    bidgm::exit_status sh $code $message $details
} -result 3

test exit-status-missing {a program that cannot start is a one-line failure} -body {
    set code [catch {exec /nonexistent/nokit-tool} message details]
    list [catch {bidgm::exit_status nokit-tool $code $message $details} failure] [string match "cannot run nokit-tool: *" $failure]
} -result {1 1}

cleanupTests
