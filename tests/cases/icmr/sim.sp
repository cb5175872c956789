* icmr stand-in of the op bench
* written by tests/cases/icmr/stand_in.tcl
.include cells.spice
VDD vdd 0 {vdd}
VCM vcm 0 0.9
XDUT vdd 0 inp inn outp outn vcm fdota
VFBP inn outp 0
VFBN inp outn 0
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.tail)=0.46
.control
op
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vocm_err_mv = $&vocm"
.endc
.end
