* fdota operating point in unity-gain feedback at VCM

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

* REPLICA OF THE CONTROLLED PMOS SOURCE
* Same device as XM3C, gate on the strapped CMC line and drain held at the folding node,
* so its current is the controlled current without probing a device inside the cell.
* It has its own supply to keep it out of idd_ua.
VREPS vrep 0 {vdd}
XREP rep xdut.cmc vrep vrep sky130_fd_pr__pfet_01v8 L=1 W=5 m=3
EREP repd 0 xdut.xcore.fp 0 1
VREP rep repd 0

* signoff runs this deck through benches/dcop.tcl, which tries Newton from these nodesets
* (the schematic's operating point at tt) first, then gmin stepping, then source stepping.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9
.nodeset v(xdut.xcore.cms)=0.901 v(xdut.xcore.tail)=0.228 v(xdut.xcore.fp)=1.558 v(xdut.xcore.fn)=1.558
.nodeset v(xdut.xcore.xp)=0.210 v(xdut.xcore.xn)=0.210 v(xdut.xcore.vbp)=0.687 v(xdut.xcore.vbpc)=0.474
.nodeset v(xdut.xcore.vbnc)=0.933 v(ibias)=0.631 v(xdut.cmc)=0.688 v(xdut.xcore.cmd)=0.687 v(xdut.xcore.cmt)=0.232


* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op
let idd = -i(VDD)*1e6
let cms = (v(xdut.xcore.cms) - v(vcm))*1e3
let vocm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let ictrl = i(VREP)*1e6
echo "idd_ua = $&idd"
echo "cms_err_mv = $&cms"
echo "vocm_err_mv = $&vocm"
echo "ictrl_ua = $&ictrl"
.endc
.end
