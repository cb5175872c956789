# Writes the ASCII raw files of the noise_layout tests: tclsh raw.tcl (in this folder)

set vectors [subst {
    v(inoise_total)                                              1.0e-3
    v(onoise_total)                                              [expr {sqrt(2901e-12)}]
    v(onoise_total.m.xdut.x0.msky130_fd_pr__nfet_01v8)           4e-5
    v(onoise_total.m.xdut.x0.msky130_fd_pr__nfet_01v8.1overf)    2e-5
    v(onoise_total.m.xdut.x0.msky130_fd_pr__nfet_01v8.id)        3e-5
    v(onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8)           3e-5
    v(onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8.1overf)    1e-5
    v(onoise_total_r.xdut.rw0)                                   2e-5
    v(onoise_total_r.xdut.rw0_thermal)                           2e-5
    v(onoise_total_r.xdut.rw0_1overf)                            0.0
    v(onoise_total_r.xdut.x2.x0.rend1)                           1e-6
    vn                                                           53.86
}]

proc raw {vectors {points 1} {count ""}} {
    if {$count eq ""} {
        set count [expr {[llength $vectors] / 2}]
    }
    set text "Title: * stand-in, written by tests/cases/noise_layout/raw.tcl\n"
    append text "Date: Wed Dec 23 04:17:03  2026\nCommand: ngspice-45\nPlotname: Integrated Noise\nFlags: real\n"
    append text "No. Variables: $count\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach {name value} $vectors {
        append text "\t$index\t$name\t[expr {$name eq "vn" ? "notype" : "voltage"}]\n"
        incr index
    }
    append text "Values:\n"
    append text " 0"
    foreach {name value} $vectors {
        append text [format "\t%.15e\n" $value]
    }
    return $text
}

proc write {name text} {
    set handle [open $name w]
    puts $handle $text
    close $handle
}

# 1600 + 900 + 400 + 1 uV^2 of device totals under an onoise_total of 2901 uV^2
write raw.txt [raw $vectors]
write raw_garbled.txt [regsub {\t2.000000000000000e-05\n} [raw $vectors] "\t2.0e-05x\n"]
write raw_count.txt [raw $vectors 1 13]
write raw_points.txt [raw $vectors 2]
write raw_no_values.txt [lindex [split [string map {Values: \x01} [raw $vectors]] \x01] 0]
write raw_unclassified.txt [raw [concat $vectors {v(onoise_total.d.xdut.d1) 1e-6}]]
