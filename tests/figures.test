package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests figures]

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A spec folder with a Bode curve of one pole at 5 kHz and the given offset samples at tt.
proc run_folder {name offsets {bode ""}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    if {$bode eq ""} {
        for {set i 0} {$i <= 40} {incr i} {
            set f [expr {10 ** (-1 + $i * 0.25)}]
            append bode [format " %.6e %.6e %.6e %.6e\n" $f [expr {76 - 10 * log10(1 + ($f / 5e3) ** 2)}] \
                $f [expr {-180 / acos(-1) * atan($f / 5e3)}]]
        }
    }
    spill [file join $folder ac tt bode.txt] $bode
    set k 0
    foreach value $offsets {
        incr k
        spill [file join $folder offset tt_sample_$k command.log] \
            [expr {$value eq "none" ? "vocm_err_mv = 1\n" : "vos_mv = $value\nvocm_err_mv = 1\n"}]
    }
    return $folder
}

proc figures {folder} {
    global root scratch
    set out [file join $scratch out]
    file delete -force $out
    file mkdir $out
    set code [catch {exec tclsh [file join $root doc figures.tcl] $folder $out 2>@1} message]
    list $code [lindex [split $message \n] 0] [lsort [glob -nocomplain -tails -directory $out *]]
}

test figures-good {both pictures are drawn, with the samples' mean and sigma} -body {
    lassign [figures [run_folder good {-1.0 0.5 1.5}]] code message files
    list $code [regexp {\(41 points\).*\(3 samples\)} $message] $files
} -result {0 1 {fdota_bode.png fdota_offset.png}}

test figures-bode-garbled {an unread line of the Bode data stops the script} -body {
    figures [run_folder garbled {-1.0 0.5} " 1.0 seventy 1.0 -1.0\n"]
} -match glob -result {1 {figures.tcl: *bode.txt: cannot read the line ' 1.0 seventy 1.0 -1.0'} {}}

test figures-bode-missing {a run without Bode data stops the script} -body {
    set folder [run_folder missing {-1.0 0.5}]
    file delete [file join $folder ac tt bode.txt]
    figures $folder
} -match glob -result {1 {figures.tcl: cannot read *bode.txt} {}}

test figures-one-sample {a single offset sample gives no sigma and stops the script} -body {
    figures [run_folder one {0.5}]
} -match glob -result {1 {figures.tcl: * holds 1 samples at tt} fdota_bode.png}

test figures-no-vos {a sample without its offset stops the script} -body {
    figures [run_folder novos {-1.0 none 1.5}]
} -match glob -result {1 {figures.tcl: *tt_sample_2*command.log holds no vos_mv} fdota_bode.png}

cleanupTests
