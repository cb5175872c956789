# Writes the signoff folders sim and sim_broken of the hotgain tests through benches/dcop.tcl:
# tclsh stand_in.tcl (in this folder)
source [file join [file dirname [file normalize [info script]]] .. rerun signoff_folder.tcl]
set here [file dirname [file normalize [info script]]]

# A 113 kohm segment over 113 kohm divides by two, and a common-source stage gives the judge
# one transistor, 58 mV under its 1 V supply at 125 C.
set cells "* stand-in segment, linear in l
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b l=1
R1 r0 r1 {1k*l}
.ends
$standin_nfet* divider in place of the ac bench, and a stage with its drain on DRAIN
.subckt divider in out gate vss
X1 in out vss sky130_fd_pr__res_xhigh_po_0p35 l=113
R2 out vss 113k
RD in drain 10k
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8
.ends
"

set deck {* divider in place of the ac bench, with a plain resistor in place of the kit's segment
.include cells.spice
V1 in 0 1
VG gate 0 0.5
XDUT in out gate 0 divider
.control
op
let gdb = db(v(out))
echo "gain_db = $&gdb"
.endc
.end
}
set broken [string map {{echo "gain_db} {echo "gain}} $deck]

# The kit's sheet resistance parameter stands in the header, as the kit's files do.
set header "* ss\n.param sw_sky130_fd_pr__res_xhigh_po_rs = 2300\n.temp 125\n.param vdd=1.62\n"

foreach {folder text} [list sim $deck sim_broken $broken] {
    signoff_folder [file join $here $folder] ac ss tests/cases/hotgain/$folder.sp $text $cells $header \
        tests/cases/hotgain/judge 1.62
}
