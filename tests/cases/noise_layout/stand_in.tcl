# Writes the signoff folders sim and sim_broken of the noise_layout tests through
# benches/dcop.tcl: tclsh stand_in.tcl (in this folder)
source [file join [file dirname [file normalize [info script]]] .. rerun signoff_folder.tcl]
set here [file dirname [file normalize [info script]]]

# The stand-in nfet holds a BSIM4 MOSFET with ngspice's default parameters in place of the
# level-1 one of the other tests. noise_layout.tcl reads the names that BSIM4 gives its noise
# sources, as the kit's nfet does (onoise_total.m.PATH.id), and a level-1 MOSFET names them
# otherwise (onoise_total_m.PATH_id).
set standin_bsim4 {* stand-in of the kit's nfet_01v8 with a BSIM4 MOSFET of default parameters inside
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_bsim4 w=1u l=10u
.model standin_bsim4 nmos level=54
.ends
}

# Two wiring resistors divide the source, and a stage on its own nodes gives the judge one
# transistor, 23 mV under its 0.9 V supply. Its noise and that of its load do not reach the
# output.
set cells "$standin_bsim4* stand-in of an extracted cell with three wiring resistors, and a stage with its drain on DRAIN
.subckt fdota IN OUT VSS GATE
Rw0 OUT IN 3k
Rw1 VSS__label1xt3 OUT 1k
Rw2 VSS__label1xt3 VSS 1
RD IN DRAIN 10k
XM1 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8
.ends
"

# The output noise comes first, then the input-referred density as in the noise bench.
set deck {* noise stand-in: two wiring resistors divide the source
.include cells.spice
VCM in 0 dc 0.9 ac 1
VG gate 0 0.5
XDUT in out 0 gate fdota
.control
set num_threads=1
op
noise v(out) VCM dec 10 1 1meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"
noise v(out) VCM dec 1 1k 100k
setplot previous
let vin_1k = inoise_spectrum[0]*1e9
echo "vn_in_1k_nv = $&vin_1k"
.endc
.end
}

# A source resistor outside the cell is a noise source that no group takes.
set broken [string map {"XDUT in out 0 gate fdota\n" "XDUT in out 0 gate fdota\nRSRC in 0 1meg\n"} $deck]

set header "* tt\n.temp 27\n.param vdd=1.8\n"

foreach {folder text} [list sim $deck sim_broken $broken] {
    signoff_folder [file join $here $folder] noise ss tests/cases/noise_layout/$folder.sp $text $cells $header \
        tests/cases/noise_layout/judge 1.8
}
