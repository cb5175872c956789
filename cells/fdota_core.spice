* fdota_core: folded-cascode fully differential OTA, CMFB loop broken at CMC/CMG

.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG

* INPUT PAIR AND TAIL
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 m=8
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 m=8
XM0 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 m=20

* PMOS SOURCES, FIXED AND CONTROLLED
XM3F FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5 m=10
XM4F FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5 m=10
XM3C FP CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5 m=3
XM4C FN CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5 m=3

* CASCODES AND SINKS
XM5 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=3
XM6 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=3
XM7 OUTP VBNC XP VSS sky130_fd_pr__nfet_01v8 L=1 W=4 m=3
XM8 OUTN VBNC XN VSS sky130_fd_pr__nfet_01v8 L=1 W=4 m=3
XM9 XP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 m=3
XM10 XN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 m=3

* BIAS
XMB BR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMBC IBIAS VBNC BR VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMN2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMP2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1
XMP3 VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1
XMN3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1
XMN4 NB4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMN4C VBP VBNC NB4 VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMP4C VBP VBPC PC4 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XMP4 PC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5

* CMFB AMPLIFIER
XMC1 CMD CMS CMT VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMC2 CMC VCM CMT VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMC0 CMT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 m=2
XMC3 YD CMD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XMC3C CMD VBPC YD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XMC4 YC CMC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XMC4C CMC VBPC YC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4

* SENSE RESISTORS AND CAPACITORS
XRSP1 OUTP RSP1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP2 RSP1 RSP2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP3 RSP2 RSP3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP4 RSP3 RSP4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP5 RSP4 RSP5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP6 RSP5 RSP6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP7 RSP6 RSP7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP8 RSP7 RSP8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP9 RSP8 RSP9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP10 RSP9 RSP10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP11 RSP10 RSP11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSP12 RSP11 CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN1 OUTN RSN1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN2 RSN1 RSN2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN3 RSN2 RSN3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN4 RSN3 RSN4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN5 RSN4 RSN5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN6 RSN5 RSN6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN7 RSN6 RSN7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN8 RSN7 RSN8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN9 RSN8 RSN9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN10 RSN9 RSN10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN11 RSN10 RSN11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XRSN12 RSN11 CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=113
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* CM LOOP CAPACITORS
XCCP1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCP2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCP3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCP4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCN1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCN2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCN3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XCCN4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2

.ends fdota_core
