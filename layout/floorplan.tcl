snap internal
drc off
set fd::sizes $sizes
set fd::devices $devices

proc nf {dev} {
    return [lindex [fd::size $dev] 2]
}

# FLOORPLAN
# Sinks and tail below, input pair and NMOS cascodes in the middle, PMOS
# sources and cascodes on top.  Rows are mirrored about their centre.
fd::tier sink nfet {sink} {sink_lo sink_hi}
fd::tier middle nfet {in ncas} {in_lo in_hi}
fd::tier top pfet {p} {p_lo p_hi}

set tail_hi [expr {[nf XM0] / 4}]
set tail_lo [expr {([nf XM0] - 2 * $tail_hi) / 2}]
set tail_lo2 [expr {[nf XM0] - 2 * $tail_hi - $tail_lo}]
fd::add sink sink_hi [concat [list [fd::dummy XM0]] \
    [fd::run XM0 $tail_hi XM9 [nf XM9]] \
    [fd::mirror [fd::run XM0 $tail_hi XM10 [nf XM10]]] \
    [list [fd::dummy XM0]]]
fd::add sink sink_lo [concat [list [fd::dummy XM0]] \
    [fd::run XM0 $tail_lo XMN2 [nf XMN2]] \
    [fd::mirror [fd::run XMB [nf XMB]]] \
    [fd::run XMC0 [nf XMC0] XMN4 [nf XMN4]] \
    [fd::mirror [fd::run XM0 $tail_lo2]] \
    [list [fd::dummy XM0]]]

# input pair in two rows, ABBA and BAAB
set half [expr {[nf XM1] / 2}]
set q1 [expr {$half / 2}]
set q2 [expr {$half - $q1}]
fd::add in in_lo [concat [list [fd::dummy XM1]] \
    [fd::run XM1 $q1 XM2 $q1 XM2 $q2 XM1 $q2] [list [fd::dummy XM1]]]
fd::add in in_hi [concat [list [fd::dummy XM1]] \
    [fd::run XM2 $q1 XM1 $q1 XM1 $q2 XM2 $q2] [list [fd::dummy XM1]]]

fd::add ncas in_lo [concat [fd::run XM7 [nf XM7]] [fd::mirror [fd::run XM8 [nf XM8]]]]
fd::add ncas in_hi [concat [fd::run XMBC [nf XMBC]] [fd::run XMN4C [nf XMN4C]] \
    [fd::mirror [fd::run XMC1 [nf XMC1]]] [fd::run XMC2 [nf XMC2]] \
    [fd::run XMN3 [nf XMN3]]]

# PMOS sources: fixed and controlled halves interleaved, bias diodes at the ends
set rest [expr {[nf XM3F] - 4}]
set q [expr {2 * (($rest + 2) / 6)}]
fd::add p p_lo [concat [list [fd::dummy XM3F]] \
    [fd::run XM3F 2 XM4F 2 XM3C [nf XM3C]] \
    [fd::mirror [fd::run XM3F 2 XM4F 2 XM4C [nf XM4C]]] \
    [list [fd::dummy XM3F]]]
fd::add p p_lo [concat [fd::run XM5 [nf XM5]] [fd::mirror [fd::run XM6 [nf XM6]]] \
    [fd::run XMC3C [nf XMC3C]] [fd::mirror [fd::run XMC4C [nf XMC4C]]] \
    [fd::run XMP4C [nf XMP4C]]]
fd::add p p_hi [concat [list [fd::dummy XM3F]] \
    [fd::run XMP4 [nf XMP4]] [fd::mirror [fd::run XMC3 [nf XMC3]]] \
    [fd::run XM3F $q XM4F [expr {$rest - $q}] XM3F [expr {$rest - $q}] XM4F $q] \
    [fd::run XMC4 [nf XMC4]] [list [fd::dummy XM3F]]]
fd::add p p_hi [concat [fd::mirror [fd::run XMP2 [nf XMP2]]] [fd::run XMP3 [nf XMP3]]]

# CORE CELL
cellname create fdota_core
load fdota_core
set ytop [fd::plan 0 4]
fd::draw_tiers

set xblock 0
foreach key [array names fd::group *,ringx1] {
    set xblock [expr {max($xblock, $fd::group($key) + 0.16)}]
}

# MIM CAPACITORS
# Units on a grid of four columns above the transistors: OUTN fills columns
# 0 and 1, OUTP columns 3 and 2, loop units first and sense units on the rows
# above.  The loop units share one metal3 bottom plate (VSS).
lassign $cap_loop lw ll lunits
lassign $cap_sense sw sl sunits
set loopcell [fd::gencell cap_mim_m3_1 w $lw l $ll nx 1 ny 1]
set sensecell [fd::gencell cap_mim_m3_1 w $sw l $sl nx 1 ny 1]
lassign [fd::cellbox $loopcell] lx0 ly0 lx1 ly1
lassign [fd::cellbox $sensecell] sx0 sy0 sx1 sy1
set cpx [expr {max($lx1 - $lx0, $sx1 - $sx0) + 1.2}]
set lpy [expr {$ly1 - $ly0 + 1.2}]
set spy [expr {$sy1 - $sy0 + 1.5}]
set lrows [expr {($lunits + 1) / 2}]
set srows [expr {($sunits + 1) / 2}]
set yb_outn [expr {$ytop + 1.4}]
set yb_outp [expr {$ytop + 2.4}]
set ycap [expr {$ytop + 3.6}]
set ysense [expr {$ycap + $lrows * $lpy - 1.2 + 1.5}]
set capright [expr {4 * $cpx - 1.2}]

# column of unit i of a side, and the centre of each column's top plate
proc capcol {side i} {
    return [expr {$side eq "OUTN" ? $i % 2 : 3 - $i % 2}]
}
array set ctop {}
set senseplates {}
foreach side {OUTN OUTP} {
    for {set i 0} {$i < $lunits} {incr i} {
        set col [capcol $side $i]
        set x [expr {$col * $cpx}]
        set y [expr {$ycap + ($i / 2) * $lpy}]
        fd::place $loopcell [expr {$x - $lx0}] [expr {$y - $ly0}]
        set ctop($col) [expr {$y + 0.2 + $ll / 2.0}]
    }
    for {set i 0} {$i < $sunits} {incr i} {
        set col [capcol $side $i]
        set x [expr {$col * $cpx}]
        set y [expr {$ysense + ($i / 2) * $spy}]
        fd::place $sensecell [expr {$x - $sx0}] [expr {$y - $sy0}]
        set ctop($col) [expr {$y + 0.2 + $sl / 2.0}]
        lappend senseplates [list $x [expr {$y + 0.2 + $sl / 2.0}]]
    }
}
fd::rect m3 0 $ycap $capright [expr {$ycap + $lrows * $lpy - 1.2}]

# top plates: metal4 from row to row, then down to a bus per side
foreach col [array names ctop] {
    set xc [expr {$col * $cpx + 0.2 + max($lw, $sw) / 2.0}]
    set ybus [expr {$col < 2 ? $yb_outn : $yb_outp}]
    fd::rect m4 [expr {$xc - 0.5}] [expr {$ybus - 0.25}] [expr {$xc + 0.5}] $ctop($col)
}

# RESISTOR ARRAY
# Segments side by side: dummy, P1..Pn, Nn..N1, dummy.  Each chain starts at
# its output on the bottom end and meets the other at CMS.
set nseg [expr {2 * $res_segments + 2 * $res_dummies}]
set rescell [fd::gencell res_xhigh_po_0p35 l $res_length nx $nseg guard 0]
set rpitch 0.83
set gapslots {}
set xgap [expr {max($xblock, $capright) + 0.8}]
foreach net {VSS CMS OUTP OUTN} {
    lappend gapslots [expr {$xgap + [llength $gapslots] * 0.8}]
}
set xring0 [expr {[lindex $gapslots end] + 0.8}]
set xseg0 [expr {$xring0 + 0.92}]
set yring0 0.5
set resbox [fd::cellbox $rescell]
set rhalf [expr {([lindex $resbox 3] - [lindex $resbox 1]) / 2.0}]
set yres [expr {$yring0 + 0.745 + $rhalf}]
set xres [expr {$xseg0 + ($nseg - 1) * $rpitch / 2.0}]
fd::place $rescell $xres $yres
set yend_lo [expr {$yres - $rhalf + 0.03}]
set yend_hi [expr {$yres + $rhalf - 0.03}]
set yring1 [expr {2 * $yres - $yring0}]
set xring1 [expr {$xseg0 + ($nseg - 1) * $rpitch + 0.92}]
fd::ring p $xring0 $yring0 $xring1 $yring1

proc segx {i} {
    return [expr {$::xseg0 + $i * $::rpitch}]
}

# jumper between the ends of segments i and i+1 at the top or bottom
proc jumper {i top} {
    set xa [expr {[segx $i] - 0.125}]
    set xb [expr {[segx [expr {$i + 1}]] + 0.125}]
    if {$top} {
        fd::rect m1 $xa [expr {$::yend_hi - 0.6}] $xb $::yend_hi
    } else {
        fd::rect m1 $xa $::yend_lo $xb [expr {$::yend_lo + 0.6}]
    }
}

set pfirst $res_dummies
set nfirst [expr {$nseg - 1 - $res_dummies}]
for {set k 1} {$k < $res_segments} {incr k} {
    set top [expr {$k % 2}]
    jumper [expr {$pfirst + $k - 1}] $top
    jumper [expr {$nfirst - $k}] $top
}
set cms_top [expr {$res_segments % 2}]
jumper [expr {$pfirst + $res_segments - 1}] $cms_top

# dummies tied to the ring at both ends
for {set i 0} {$i < $res_dummies} {incr i} {
    foreach {seg xr} [list $i $xring0 [expr {$nseg - 1 - $i}] $xring1] {
        foreach y [list [expr {$yend_lo + 0.3}] [expr {$yend_hi - 0.3}]] {
            fd::rect m1 [segx $seg] [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
        }
    }
}

# bottom tracks to the gap columns
set tvss [fd::newtrack VSS $yring0]
fd::via1 $xring0 $yring0
fd::touch $tvss $xring0
set touts [fd::newtrack OUTP [expr {$yend_lo + 0.9}]]
fd::via1 [segx $pfirst] [expr {$yend_lo + 0.9}]
fd::touch $touts [segx $pfirst]
set toutn [fd::newtrack OUTN [expr {$yend_lo + 1.9}]]
fd::via1 [segx $nfirst] [expr {$yend_lo + 1.9}]
fd::touch $toutn [segx $nfirst]
if {$cms_top} {
    set ycms [expr {$yend_hi - 1.4}]
} else {
    set ycms [expr {$yend_lo + 1.4}]
}
set tcms [fd::newtrack CMS $ycms]
set xcms [segx [expr {$pfirst + $res_segments - 1}]]
fd::via1 $xcms $ycms
fd::touch $tcms $xcms

# sense capacitor bottom plates to CMS, loop plates to VSS
foreach plate $senseplates {
    lassign $plate x y
    set id [fd::newtrack CMS $y]
    set xv [expr {$x + 0.2 + $sw + 0.55}]
    fd::via2 $xv $y
    fd::touch $id $xv
}
fd::column_request VSS [list [lindex $gapslots 0]]
fd::column_request CMS [list [lindex $gapslots 1]]
fd::column_request OUTP [list [lindex $gapslots 2]]
fd::column_request OUTN [list [lindex $gapslots 3]]
fd::column_reach VSS [expr {$ycap + 1.0}]
fd::column_reach OUTP $yb_outp
fd::column_reach OUTN $yb_outn
fd::rect m3 $capright [expr {$ycap + 0.5}] [lindex $gapslots 0] [expr {$ycap + 1.5}]

# BIAS CAPACITORS
# Stacked over the right end of the sink rows, next to the IBIAS mirrors.  The
# shared metal3 bottom plate is strapped to the VSS column and each top plate
# takes a metal4 strap from the IBIAS column.
lassign $cap_bias bw bl bunits
set biascell [fd::gencell cap_mim_m3_1 w $bw l $bl nx 1 ny 1]
lassign [fd::cellbox $biascell] bx0 by0 bx1 by1
set bpy [expr {$by1 - $by0 + 1.2}]
set xbias [expr {$xgap - 0.8 - ($bx1 - $bx0)}]
set ybias [expr {$fd::group(sink,ringy0) - 0.16}]
set biasplates {}
for {set i 0} {$i < $bunits} {incr i} {
    set y [expr {$ybias + $i * $bpy}]
    fd::place $biascell [expr {$xbias - $bx0}] [expr {$y - $by0}]
    lappend biasplates [expr {$y + 0.2 + $bl / 2.0}]
    fd::column_reach IBIAS [lindex $biasplates end]
}
fd::rect m3 $xbias $ybias [expr {$xbias + $bx1 - $bx0}] [expr {$ybias + $bunits * $bpy - 1.2}]
foreach y $biasplates {
    fd::rect m3 [expr {$xbias + $bx1 - $bx0}] [expr {$y - 0.5}] $xgap [expr {$y + 0.5}]
}

# COLUMNS AND TRACKS
set slots {}
# Metal3 must stay 1.34 um clear of a MiM plate on another net (capm.11).
set xslots [expr {min($xblock - 0.5, $xbias + 0.2 - 1.34 - 0.21)}]
for {set x 0.8} {$x < $xslots} {set x [expr {$x + 0.8}]} {
    lappend slots $x
}
# one metal4 line per port, below the capacitor buses
set ypin {}
foreach net $ports {
    dict set ypin $net [expr {$ytop + 0.5 - 0.8 * [dict size $ypin]}]
    fd::column_reach $net [dict get $ypin $net]
}
fd::assign_columns $slots {{INP INN} {FN FP} {XP XN}}
fd::draw_routes

foreach y $biasplates {
    set x $fd::column(IBIAS,x)
    fd::rect m4 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$xbias + 1.0}] [expr {$y + 0.5}]
    fd::via3 $x $y
}

# metal4 buses of the top plates meet their columns
foreach side {OUTN OUTP} {
    set ybus [expr {$side eq "OUTN" ? $yb_outn : $yb_outp}]
    set xa [expr {$side eq "OUTN" ? 0 : 2 * $cpx}]
    set xc $fd::column($side,x)
    fd::rect m4 $xa [expr {$ybus - 0.25}] [expr {$xc + 0.2}] [expr {$ybus + 0.25}]
    fd::via3 $xc $ybus
}

# PINS
# Every port line runs from its column to the left edge of the cell, where the
# pin is, so that an abstract can reach it from outside.
select top cell
set xedge [expr {[lindex [box values] 0] * 0.005}]
foreach net $ports {
    set x $fd::column($net,x)
    set y [dict get $ypin $net]
    fd::rect m4 $xedge [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    fd::via3 $x $y
    fd::pin $net m4 $xedge [expr {$y - 0.2}] [expr {$xedge + 1.0}] [expr {$y + 0.2}]
}

# RELEASED CELL
# The core with the common-mode loop closed (CMC strapped to CMG in metal4
# across the left ends of their lines) and its own port labels.
cellname create fdota
load fdota
fd::place fdota_core 0 0
set ya [dict get $ypin CMC]
set yb [dict get $ypin CMG]
if {abs($ya - $yb) > 0.81} {
    error "CMC and CMG must be next to each other in the port list"
}
fd::rect m4 $xedge [expr {min($ya, $yb) - 0.2}] [expr {$xedge + 0.4}] [expr {max($ya, $yb) + 0.2}]
foreach net [lrange $ports 0 7] {
    set y [dict get $ypin $net]
    fd::pin $net m4 $xedge [expr {$y - 0.2}] [expr {$xedge + 1.0}] [expr {$y + 0.2}]
}

# WRITE AND CHECK
load $cell
gds write $cell.gds
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "$cell: DRC errors $errors"
if {$errors > 0} {
    foreach e [drc listall why] {
        puts "  $e"
    }
    error "$cell has $errors DRC errors in Magic"
}
