# SIZES
# Finger width and length in um, and the number of fingers (one schematic
# instance each).  Resistor segments and MiM units follow the same schematic.
set sizes {
    XM1   {10  0.5 8}   XM2   {10  0.5 8}   XM0   {5 2 20}
    XM3F  {5   1   10}  XM4F  {5   1   10}  XM3C  {5 1 3}   XM4C  {5 1 3}
    XM5   {4   0.5 3}   XM6   {4   0.5 3}   XM7   {4 1 3}   XM8   {4 1 3}
    XM9   {5   2   3}   XM10  {5   2   3}
    XMB   {5   2   1}   XMBC  {4   1   1}   XMN2  {5 2 1}   XMP2  {1 1.5 1}
    XMP3  {1   1.5 1}   XMN3  {1   4   1}   XMN4  {5 2 2}   XMN4C {4 1 2}
    XMP4C {4   0.5 2}   XMP4  {5   1   2}
    XMC1  {4   1   1}   XMC2  {4   1   1}   XMC0  {5 2 2}
    XMC3  {5   1   1}   XMC3C {4   0.5 1}   XMC4  {5 1 1}   XMC4C {4 0.5 1}
}
set res_segments 12          ;# per side, in series
set res_length   113
set res_dummies  1           ;# at each end of the array
set cap_loop     {9.2 9.2 4} ;# w l units per side
set cap_sense    {10 10 1}
set cap_bias     {16 16 2}   ;# IBIAS to VSS

# DEVICES
# type drain gate source, as in the schematic
set devices {
    XM1   {nfet FN   INP   TAIL}  XM2   {nfet FP   INN   TAIL}
    XM0   {nfet TAIL IBIAS VSS}
    XM3F  {pfet FP   VBP   VDD}   XM4F  {pfet FN   VBP   VDD}
    XM3C  {pfet FP   CMG   VDD}   XM4C  {pfet FN   CMG   VDD}
    XM5   {pfet OUTP VBPC  FP}    XM6   {pfet OUTN VBPC  FN}
    XM7   {nfet OUTP VBNC  XP}    XM8   {nfet OUTN VBNC  XN}
    XM9   {nfet XP   IBIAS VSS}   XM10  {nfet XN   IBIAS VSS}
    XMB   {nfet BR   IBIAS VSS}   XMBC  {nfet IBIAS VBNC BR}
    XMN2  {nfet VBPC IBIAS VSS}   XMP2  {pfet VBPC VBPC  VDD}
    XMP3  {pfet VBNC VBPC  VDD}   XMN3  {nfet VBNC VBNC  VSS}
    XMN4  {nfet NB4  IBIAS VSS}   XMN4C {nfet VBP  VBNC  NB4}
    XMP4C {pfet VBP  VBPC  PC4}   XMP4  {pfet PC4  VBP   VDD}
    XMC1  {nfet CMD  CMS   CMT}   XMC2  {nfet CMC  VCM   CMT}
    XMC0  {nfet CMT  IBIAS VSS}
    XMC3  {pfet YD   CMD   VDD}   XMC3C {pfet CMD  VBPC  YD}
    XMC4  {pfet YC   CMC   VDD}   XMC4C {pfet CMC  VBPC  YC}
}
set ports {VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG}

# BUILD
# One GDS per run: Magic drops the URPM layer of the resistors from every GDS
# written after the first one in a session.
set here [file dirname [info script]]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : ""}]
if {$cell ni {fdota_core fdota}} {
    puts stderr "fdota.tcl: set LAYOUT_CELL to fdota_core or fdota (got '$cell')"
    exit 1
}
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here floorplan.tcl]
} msg]} {
    puts stderr "fdota.tcl: $msg"
    exit 1
}
quit -noprompt
