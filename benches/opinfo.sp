* fdota_core device operating points for the sizing note (not a sign-off bench)

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias cmc cmc fdota_core
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn 2p

.control
set num_threads=1
op
* benches/dcop.tcl judges this op and wants one figure to find in the log
let cms_err = (v(xdut.cms) - v(vcm))*1e3
echo "cms_err_mv = $&cms_err"
echo "device id_ua gm_us gds_us gm_id vgs vds vdsat cgg_ff gmbs_us cgs_ff cgd_ff cdd_ff cbd_ff cbs_ff"
let id = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xm1_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm0_1.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xm0_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[id])*1e6
let gm = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[vgs])
let vds = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[vdsat])
let cgg = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm3f_1.msky130_fd_pr__pfet_01v8[capbs]*1e15
echo "xm3f_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[id])*1e6
let gm = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[vgs])
let vds = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[vdsat])
let cgg = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm3c_1.msky130_fd_pr__pfet_01v8[capbs]*1e15
echo "xm3c_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[id])*1e6
let gm = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[vgs])
let vds = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[vdsat])
let cgg = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[capbs]*1e15
echo "xm5_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xm7_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xm9_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xmb $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xmc1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[id])*1e6
let gm = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vgs])
let vds = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
let cgg = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[cdd])*1e15
let cbd = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[capbd]*1e15
let cbs = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[capbs]*1e15
echo "xmc2 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[id])*1e6
let gm = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[vgs])
let vds = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[vdsat])
let cgg = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xmc4.msky130_fd_pr__pfet_01v8[cdd])*1e15
let cbd = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[capbd]*1e15
let cbs = @m.xdut.xmc4.msky130_fd_pr__pfet_01v8[capbs]*1e15
echo "xmc4 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
let id = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[id])*1e6
let gm = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[gds]*1e6
let gmid = gm/id
let vgs = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[vgs])
let vds = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat])
let cgg = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[cgg]*1e15
let gmbs = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[gmbs]*1e6
let cgs = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[cgs])*1e15
let cgd = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[cgd])*1e15
let cdd = abs(@m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[cdd])*1e15
let cbd = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[capbd]*1e15
let cbs = @m.xdut.xmp4_1.msky130_fd_pr__pfet_01v8[capbs]*1e15
echo "xmp4_1 $&id $&gm $&gds $&gmid $&vgs $&vds $&vdsat $&cgg $&gmbs $&cgs $&cgd $&cdd $&cbd $&cbs"
echo "nodes outp $&v(outp) tail $&v(xdut.tail) fp $&v(xdut.fp) xp $&v(xdut.xp) vbp $&v(xdut.vbp) vbpc $&v(xdut.vbpc) vbnc $&v(xdut.vbnc) ibias $&v(ibias) cmc $&v(cmc)"
.endc
.end
