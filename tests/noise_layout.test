package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_layout.tcl]

set cases [file join $root tests cases noise_layout]
set scratch [file join $root build tests noise_layout]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [noise_layout::read_text [file join $cases $name]]
}

proc run {args} {
    global root
    set code [catch {exec tclsh [file join $root benches noise_layout.tcl] {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status eq "" ? -1 : $status}] $output]
}

# As the noise bench: the output noise first, then the input-referred density.
set deck "* deck\n.control\nop\nnoise v(outp,outn) VCM dec 20 1 1G\nsetplot noise2\nnoise v(outp,outn) VFBP dec 1 1k 100k\nsetplot previous\n.endc\n.end\n"

# A copy of the stand-in signoff folder with one of its files changed by a string map.
proc copy_sim {name file map} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy [file join $cases sim] $copy
    set path [file join $copy spec noise ss $file]
    noise_layout::write_text $path [string map $map [noise_layout::read_text $path]]
    return $copy
}

# DECK
test summarise-1 {the first noise line asks for the summary and its plot is written before .endc} -body {
    lrange [split [noise_layout::summarise $deck] \n] 3 10
} -result {{noise v(outp,outn) VCM dec 20 1 1G 1} {setplot noise2} {noise v(outp,outn) VFBP dec 1 1k 100k} {setplot previous} {setplot noise2} {set filetype=ascii} {write noise_layout.raw} .endc}

test summarise-one-noise {a deck with one noise line takes the summary on it} -body {
    lindex [split [noise_layout::summarise "* deck\n.control\nnoise v(a) V dec 1 1 2\n.endc\n"] \n] 2
} -result {noise v(a) V dec 1 1 2 1}

foreach {name text message} {
    summary       "* deck\n.control\nnoise v(outp) VCM dec 20 1 1G 1\n.endc\n"                        {'noise v(outp) VCM dec 20 1 1G 1' is not a noise line without a summary}
    first-summary "* deck\n.control\nnoise v(a) V dec 1 1 2 1\nnoise v(b) V dec 1 1 2\n.endc\n"        {'noise v(a) V dec 1 1 2 1' is not a noise line without a summary}
    first-short   "* deck\n.control\nnoise v(a) V dec 1 1\nnoise v(b) V dec 1 1 2\n.endc\n"            {'noise v(a) V dec 1 1' is not a noise line without a summary}
    no-noise      "* deck\n.control\nop\n.endc\n"                                                      {the deck has no noise line}
    no-endc       "* deck\n.control\nnoise v(a) V dec 1 1 2\n"                                         {the deck needs exactly one .endc line}
} {
    test summarise-$name "a deck with $name is refused" -body {
        noise_layout::summarise [subst $text]
    } -returnCodes error -result $message
}

# CELLS
test devices-1 {transistors by type and gate net, resistors by net, other devices by model} -body {
    lsort -stride 2 [noise_layout::devices [case cells.spice]]
} -result {rw0 {wire OUTP} x0 {nfet INP} x1 {pfet xcore_vbp} x2 res_xhigh_po_0p35 x3 cap_mim_m3_1}

foreach {name file message} {
    short     cells_short.spice     {x0 has no drain, gate, source and bulk before its model}
    resistor  cells_resistor.spice  {'Rw0 OUTP' is not a resistor line}
    empty     cells_empty.spice     {the cells hold no devices}
} {
    test devices-$name "$file is refused" -body {
        noise_layout::devices [case $file]
    } -returnCodes error -result $message
}

# RAW FILE
test raw-1 {every vector of the point is read by name} -body {
    set vectors [noise_layout::raw [case raw.txt]]
    list [dict size $vectors] [dict get $vectors onoise_total_r.xdut.rw0] [dict get $vectors vn]
} -result {12 2.000000000000000e-05 5.386000000000000e+01}

foreach {name file message} {
    garbled    raw_garbled.txt    {'2.0e-05x' of onoise_total.m.xdut.x0.msky130_fd_pr__nfet_01v8.1overf is not a number}
    count      raw_count.txt      {the raw file holds 12 names and 12 values, not 13}
    points     raw_points.txt     {the raw file does not hold exactly one point}
    no-values  raw_no_values.txt  {the raw file has no variables and values}
} {
    test raw-$name "$file is refused" -body {
        noise_layout::raw [case $file]
    } -returnCodes error -result $message
}

# GROUPS
test add-up-1 {device totals add up by group, with the flicker of each transistor group} -body {
    set groups [noise_layout::devices [case cells.spice]]
    lassign [noise_layout::add_up [noise_layout::raw [case raw.txt]] $groups] total power flicker
    list [format %.1f $total] [lmap {key value} [lsort -stride 2 $power] {format "%s %.1f" $key $value}] \
        [lmap {key value} [lsort -stride 2 $flicker] {format "%s %.1f" $key $value}]
} -result {2901.0 {{nfet INP 1600.0} {pfet xcore_vbp 900.0} {res_xhigh_po_0p35 1.0} {wire OUTP 400.0}} {{nfet INP 400.0} {pfet xcore_vbp 100.0}}}

test add-up-unclassified {a source of no known kind is refused} -body {
    noise_layout::add_up [noise_layout::raw [case raw_unclassified.txt]] [noise_layout::devices [case cells.spice]]
} -returnCodes error -result {unclassified noise source onoise_total.d.xdut.d1}

test add-up-unknown {a device that is not in the cells is refused} -body {
    noise_layout::add_up [dict create onoise_total 1e-5 onoise_total_r.xdut.rw9 1e-5] [dict create rw0 {wire OUTP}]
} -returnCodes error -result {rw9 of onoise_total_r.xdut.rw9 is not in the cells}

test add-up-no-total {a raw file without onoise_total is refused} -body {
    noise_layout::add_up [dict create onoise_total_r.xdut.rw0 1e-5] [dict create rw0 {wire OUTP}]
} -returnCodes error -result {the raw file has no onoise_total}

# The groups must add up to the total within 0.1%.
proc coverage {share} {
    set total 1e-5
    set part [expr {$total * sqrt($share)}]
    noise_layout::add_up [dict create onoise_total $total onoise_total_r.xdut.rw0 $part] [dict create rw0 {wire OUTP}]
}

test add-up-inside {groups 0.09% short of the total pass} -body {
    format %.2f [lindex [coverage 0.9991] 0]
} -result 100.00

test add-up-past {groups 0.11% short of the total are refused} -body {
    coverage 0.9989
} -returnCodes error -result {the groups add up to 99.89 uV^2 of 100.00 uV^2}

test add-up-over {groups 0.11% over the total are refused} -body {
    coverage 1.0011
} -returnCodes error -result {the groups add up to 100.11 uV^2 of 100.00 uV^2}

# REPORT
test report-order-1 {groups are listed from the largest, the larger wire first} -body {
    noise_layout::report ss 30.0 [dict create {wire A} 10.0 {wire B} 20.0] {}
} -result {noise_layout ss: total_uv2=30.00, transistor_uv2=0.00, wire_uv2=30.00, other_uv2=0.0000
wire B: 20.000 uV^2
wire A: 10.000 uV^2}

test report-order-2 {groups are listed from the largest, in the other order} -body {
    noise_layout::report ss 30.0 [dict create {wire A} 20.0 {wire B} 10.0] {}
} -result {noise_layout ss: total_uv2=30.00, transistor_uv2=0.00, wire_uv2=30.00, other_uv2=0.0000
wire A: 20.000 uV^2
wire B: 10.000 uV^2}

test report-kinds {transistors, wires and other devices are summed apart} -body {
    lindex [split [noise_layout::report ss 7.0 [dict create {nfet INP} 4.0 {wire OUTP} 2.0 res_xhigh_po_0p35 1.0] \
        [dict create {nfet INP} 1.5]] \n] 0
} -result {noise_layout ss: total_uv2=7.00, transistor_uv2=4.00, wire_uv2=2.00, other_uv2=1.0000}

# WHOLE RUN
# 3 kohm from the source and 1 kohm to ground, integrated from 1 Hz to 1 MHz at 27 C.
test run-1 {the wiring resistors of a divider add up to the output noise} -body {
    lassign [run [file join $cases sim] ss [file join $scratch divider]] status output
    set four_kt_band [expr {4 * 1.380649e-23 * 300.15 * 999999 * 1e12}]
    set source [expr {$four_kt_band * 3000 * (1001 / 4001.0) ** 2}]
    set ground [expr {$four_kt_band * 1001 * (3000 / 4001.0) ** 2}]
    regexp {wire OUT: ([0-9.]+)} $output -> out
    regexp {wire VSS: ([0-9.]+)} $output -> vss
    regexp {total_uv2=([0-9.]+)} $output -> total
    list $status [expr {abs($out / $source - 1) < 0.01}] [expr {abs($vss / $ground - 1) < 0.01}] \
        [expr {abs($total / ($source + $ground) - 1) < 0.01}] [file exists [file join $scratch divider noise_layout.raw]]
} -result {0 1 1 1 1}

test run-2 {a source outside the cell exits 2 and keeps the last run folder} -body {
    set run [file join $scratch kept]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run [file join $cases sim_broken] ss $run] status output
    list $status [string match {noise_layout: unclassified noise source onoise_total_rsrc*} $output] \
        [file exists [file join $run marker]] [file exists $run.new]
} -result {2 1 1 1}

# JUDGED OPERATING POINT
test run-triode {a rerun whose stage is in triode exits 2 and keeps the last run folder} -body {
    set sim [copy_sim triode run.sp {"VG gate 0 0.5" "VG gate 0 1.3"}]
    set run [file join $scratch kept_triode]
    file mkdir $run
    close [open [file join $run marker] w]
    lassign [run $sim ss $run] status output
    list $status [string match "noise_layout: the operating point of the rerun in *kept_triode.new does not hold:\
        xdut.xm1 (drain gate vss vss) is out of saturation: *" $output] [file exists [file join $run marker]]
} -result {2 1 1}

test run-no-record {a signoff folder without dcop.txt exits 2} -body {
    set sim [copy_sim no_record run.sp {}]
    file delete [file join $sim spec noise ss dcop.txt]
    lassign [run $sim ss [file join $scratch absent]] status output
    list $status [string match "noise_layout: cannot read */no_record/spec/noise/ss/dcop.txt" $output]
} -result {2 1}

test run-3 {a missing signoff folder exits 2} -body {
    lindex [run [file join $cases no_such_sim] ss [file join $scratch absent]] 0
} -result 2

test run-4 {a missing corner exits 2} -body {
    lindex [run [file join $cases sim] tt [file join $scratch absent]] 0
} -result 2

test run-5 {a wrong number of arguments exits 2} -body {
    lindex [run [file join $cases sim] ss] 0
} -result 2

test make-corner {make noise-layout with an unknown corner fails and writes no figures} -body {
    set code [catch {exec make -s -C $root noise-layout CORNER=nokit 2>@1}]
    list $code [glob -nocomplain [file join $root build noise_layout nokit.txt*]]
} -result {1 {}}

cleanupTests
