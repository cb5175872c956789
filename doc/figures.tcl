# Draws the datasheet's figures from a sign-off run: tclsh doc/figures.tcl ?RUN? ?OUT?
# RUN is the spec folder of `signoff run signoff/ota.toml` (build/signoff/ota/spec), OUT the
# folder of the pictures (doc). The layout picture is `make layout-picture`, the table plots
# are `bin/bidgm lut plot`.

proc fail {message} {
    puts stderr "figures.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc gnuplot {script output} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        file delete $output.new
        fail "gnuplot: [lindex [split $message \n] 0]"
    }
    if {![file exists $output.new] || [file size $output.new] == 0} {
        fail "gnuplot wrote no $output"
    }
    file rename -force $output.new $output
}

lassign [concat $argv [list build/signoff/ota/spec doc]] run out
if {[llength $argv] > 2} {
    fail "usage: tclsh doc/figures.tcl ?RUN? ?OUT?"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}

# BODE PLOT
# The ac bench writes frequency, gain (dB) and phase (deg) at each point.
set bode [file join $run ac tt bode.txt]
set points 0
foreach line [split [slurp $bode] \n] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]} {
        fail "$bode: cannot read the line '$line'"
    }
    incr points
}
if {$points < 10} {
    fail "$bode holds $points points"
}
set output [file join $out fdota_bode.png]
gnuplot [join [list \
    "set terminal pngcairo size 900,600 noenhanced" \
    "set output '$output.new'" \
    "set multiplot layout 2,1 title 'fdota open-loop differential gain, extracted layout, tt, 2 pF across the outputs'" \
    "set logscale x" "set grid" "set format x '%.0e'" \
    "set ylabel 'gain (dB)'" \
    "plot '$bode' using 1:2 with lines lw 2 notitle" \
    "set ylabel 'phase (deg)'" "set xlabel 'frequency (Hz)'" \
    "plot '$bode' using 3:4 with lines lw 2 notitle" \
    "unset multiplot"] \n] $output

# OFFSET HISTOGRAM
# One value per mismatch sample of the offset bench at tt.
set values {}
foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $run offset] tt_sample_*]] {
    set log [file join $folder command.log]
    if {![regexp -line {^vos_mv = (\S+)$} [slurp $log] -> value] || ![string is double -strict $value]} {
        fail "$log holds no vos_mv"
    }
    lappend values $value
}
if {[llength $values] < 2} {
    fail "[file join $run offset] holds [llength $values] samples at tt"
}
set data [file join $out fdota_offset.txt]
set handle [open $data.new w]
puts $handle [join $values \n]
close $handle
set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
set square 0
foreach value $values {
    set square [expr {$square + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($square / ([llength $values] - 1))}]
set output [file join $out fdota_offset.png]
gnuplot [join [list \
    "set terminal pngcairo size 800,500 noenhanced" \
    "set output '$output.new'" \
    [format "set title 'fdota input offset, %d samples at tt, extracted layout: mean %.3f mV, sigma %.3f mV'" \
        [llength $values] $mean $sigma] \
    "set xlabel 'offset (mV)'" "set ylabel 'samples'" "set grid" \
    "set style fill solid 0.5" "set boxwidth 0.4" "set xrange \[-4.5:4.5\]" \
    "plot '$data.new' using (0.5*floor(\$1/0.5)+0.25):(1) smooth frequency with boxes notitle"] \n] $output
file delete $data.new
puts "figures: [file join $out fdota_bode.png] ($points points), [file join $out fdota_offset.png] ([llength $values] samples)"
