* fdota_core: folded-cascode fully differential OTA, CMFB loop broken at CMC/CMG
* Fingers are separate instances because the kit draws one mismatch sample per
* instance whatever its m, which would overstate the offset of a wide device.

.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG

* INPUT PAIR AND TAIL
XM1_1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_2 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_3 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_4 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_5 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_6 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_7 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM1_8 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_1 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_3 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_4 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_5 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_6 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_7 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM2_8 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_12 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_13 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_14 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_15 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_16 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_17 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_18 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_19 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM0_20 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5

* PMOS SOURCES, FIXED AND CONTROLLED
XM3F_1 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_2 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_3 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_4 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_5 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_6 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_7 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_8 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_9 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3F_10 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_1 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_2 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_3 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_4 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_5 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_6 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_7 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_8 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_9 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4F_10 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3C_1 FP CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3C_2 FP CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM3C_3 FP CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4C_1 FN CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4C_2 FN CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XM4C_3 FN CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5

* CASCODES AND SINKS
XM5_1 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM5_2 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM5_3 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM6_1 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM6_2 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM6_3 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XM7_1 OUTP VBNC XP VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM7_2 OUTP VBNC XP VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM7_3 OUTP VBNC XP VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM8_1 OUTN VBNC XN VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM8_2 OUTN VBNC XN VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM8_3 OUTN VBNC XN VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XM9_1 XP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM9_2 XP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM9_3 XP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM10_1 XN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM10_2 XN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XM10_3 XN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5

* BIAS
XMB BR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMBC IBIAS VBNC BR VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMN2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMP2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1
XMP3 VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=1
XMN3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1
XMN4_1 NB4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMN4_2 NB4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMN4C_1 VBP VBNC NB4 VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMN4C_2 VBP VBNC NB4 VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMP4C_1 VBP VBPC PC4 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XMP4C_2 VBP VBPC PC4 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
XMP4_1 PC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
XMP4_2 PC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=5
* The tail's drain couples the input common mode into IBIAS, which moves the tail and
* sink currents. The capacitor holds the line above a few MHz.
XCB1 IBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCB2 IBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* CMFB AMPLIFIER
XMC1 CMD CMS CMT VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMC2 CMC VCM CMT VSS sky130_fd_pr__nfet_01v8 L=1 W=4
XMC0_1 CMT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
XMC0_2 CMT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5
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
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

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
