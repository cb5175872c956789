# Writes the stand-in swing runs of the swing_ends tests through benches/dcop.tcl:
# tclsh stand_in.tcl (in this folder)
source [file join [file dirname [file normalize [info script]]] .. rerun signoff_folder.tcl]
set here [file dirname [file normalize [info script]]]

# vd rises to 1.0 V at 1 us, then falls to -1.5 V at 9 us. The gain is 5000 for vd between
# -0.4 and +0.4 V and 100 outside, so the ramp passes the edges at 2.92 and 5.48 us.
set times {0 1 2.92 5.48 9}
set vds {0 1.0 0.4 -0.4 -1.5}

proc input_difference {vd} {
    if {$vd > 0.4} {
        return [expr {0.4 / 5000 + ($vd - 0.4) / 100}]
    }
    if {$vd < -0.4} {
        return [expr {-0.4 / 5000 + ($vd + 0.4) / 100}]
    }
    return [expr {$vd / 5000}]
}

proc pwl {formula} {
    global times vds
    set points {}
    foreach time $times vd $vds {
        set vid [expr {$time >= 1 ? [input_difference $vd] : 0}]
        lappend points [format "%gu %.9g" $time [expr $formula]]
    }
    return "pwl([join $points])"
}

set deck "* swing stand-in with a gain of 5000 between -0.4 and +0.4 V of vd and 100 outside
.include cells.spice
XDUT outp outn vdd gate 0 stand_in
VDD vdd 0 {vdd}
VG gate 0 0.5
VOP outp_src 0 [pwl {0.9 + $vd / 2.0}]
VON outn_src 0 [pwl {0.9 - $vd / 2.0}]
VIP inp 0 [pwl {0.9 + $vid / 2.0}]
VIN inn 0 [pwl {0.9 - $vid / 2.0}]
RP outp_src outp 1
RN outn_src outn 1
.control
op
tran 20n 9u
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.05u to=9u
meas tran vd_min min vd from=1.05u to=9u
let pp = vd_max - vd_min
echo \"vout_pp_v = \$&pp\"
.endc
.end
"
set broken [string map [list "meas tran vd_min min vd from=1.05u to=9u\nlet pp = vd_max - vd_min\necho \"vout_pp_v = \$&pp\"\n" ""] $deck]

# The stage on its own nodes gives the judge one transistor, 58 mV under the supply at 125 C.
set cells "$standin_nfet* stand-in load of the outputs, and a stage with its drain on DRAIN
.subckt stand_in outp outn vdd gate vss
RL outp outn 1meg
RD vdd drain 10k
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8
.ends
"
set header "* ss\n.temp 125\n.param vdd=1.62\n"

foreach {folder text} [list sim $deck sim_broken $broken] {
    signoff_folder [file join $here $folder] swing ss tests/cases/swing_ends/$folder.sp $text $cells $header \
        tests/cases/swing_ends/judge 1.62
}
