snap internal
drc off
set fd::sizes $sizes
set fd::devices $devices

proc nf {dev} {
    return [lindex [fd::size $dev] 2]
}

# FLOORPLAN
# Sinks and tail below, input pair and NMOS cascodes in the middle, PMOS
# sources and cascodes on top.  Matched pairs are common-centroid in units of
# two fingers, and every row ends in a dummy at each side.
foreach {a b} {XM1 XM2 XM3F XM4F XM3C XM4C XM5 XM6 XM7 XM8 XM9 XM10 XMC1 XMC2 XMC3 XMC4 XMC3C XMC4C} {
    if {[nf $a] != [nf $b]} {
        error "$a and $b must have equal finger counts ([nf $a] and [nf $b])"
    }
}
if {[nf XM1] % 2} {
    error "the input pair needs an even finger count for its two rows (XM1 has [nf XM1])"
}

fd::tier sink nfet {sink} {sink_lo sink_hi}
fd::tier middle nfet {in ncas} {in_lo in_hi}
fd::tier top pfet {p} {p_lo p_hi}

# tail split over both rows and both ends of each row
set tail_hi [expr {[nf XM0] / 2}]
set tail_lo [expr {[nf XM0] - $tail_hi}]
fd::add sink sink_hi [fd::edge [concat \
    [fd::run XM0 [expr {$tail_hi / 2}]] \
    [fd::centroid XM9 XM10 [nf XM9]] \
    [fd::mirror [fd::run XM0 [expr {$tail_hi - $tail_hi / 2}]]]]]
fd::add sink sink_lo [fd::edge [concat \
    [fd::run XM0 [expr {$tail_lo / 2}]] \
    [fd::run XMN2 [nf XMN2] XMB [nf XMB]] \
    [fd::run XMC0 [nf XMC0] XMN4 [nf XMN4]] \
    [fd::mirror [fd::run XM0 [expr {$tail_lo - $tail_lo / 2}]]]]]

# input pair in two rows, ABBA over BAAB
set half [expr {[nf XM1] / 2}]
fd::add in in_lo [fd::edge [fd::centroid XM1 XM2 $half]]
fd::add in in_hi [fd::edge [fd::centroid XM2 XM1 $half]]

fd::add ncas in_lo [fd::edge [concat [fd::centroid XM7 XM8 [nf XM7]] \
    [fd::run XMN4C [nf XMN4C] XMBC [nf XMBC]]]]
fd::add ncas in_hi [fd::edge [fd::centroid XMC1 XMC2 [nf XMC1]]]
fd::add ncas in_hi [fd::edge [fd::run XMN3 [nf XMN3]]]

# PMOS sources: fixed parts over both rows, controlled parts and the CMFB
# loads beside them
set fixed_lo [expr {([nf XM3F] + 1) / 2}]
set fixed_hi [expr {[nf XM3F] - $fixed_lo}]
fd::add p p_lo [fd::edge [concat [fd::centroid XM3F XM4F $fixed_lo] \
    [fd::centroid XM3C XM4C [nf XM3C]]]]
fd::add p p_lo [fd::edge [concat [fd::centroid XM5 XM6 [nf XM5]] \
    [fd::centroid XMC3C XMC4C [nf XMC3C]] [fd::run XMP4C [nf XMP4C]]]]
fd::add p p_hi [fd::edge [concat [fd::run XMC3 [nf XMC3]] \
    [fd::centroid XM4F XM3F $fixed_hi] [fd::run XMC4 [nf XMC4] XMP4 [nf XMP4]]]]
fd::add p p_hi [fd::edge [fd::run XMP2 [nf XMP2] XMP3 [nf XMP3]]]
fd::check_placed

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
# Loop units in two rows, ABBA over BAAB, on one metal3 bottom plate (VSS).
# Top plates of the lower row's OUTN units and the upper row's OUTP units
# drop straight to a bus below or above the array; the others jog through
# the space between the rows to a gap between columns.  The sense units sit
# at opposite ends of the two rows.
lassign $cap_loop lw ll lunits
lassign $cap_sense sw sl sunits
if {$sunits != 1} {
    error "each output needs one sense capacitor (got $sunits)"
}
set loopcell [fd::gencell cap_mim_m3_1 w $lw l $ll nx 1 ny 1]
set sensecell [fd::gencell cap_mim_m3_1 w $sw l $sl nx 1 ny 1]
lassign [fd::cellbox $loopcell] lx0 ly0 lx1 ly1
lassign [fd::cellbox $sensecell] sx0 sy0 sx1 sy1
set unitw [expr {$lx1 - $lx0}]
set senseh [expr {$sy1 - $sy0}]
set rowh [expr {max($ly1 - $ly0, $senseh)}]
set capgap 1.6                      ;# between loop columns, holds one strap
set endgap 2.0                      ;# loop array to sense unit
set cpx [expr {$unitw + $capgap}]
set yb_outn [expr {$ytop + 1.7}]
set ycap [expr {$ytop + 2.6}]
set ycap1 [expr {$ycap + $rowh + 2.4}]
set yjog_p [expr {$ycap + $rowh + 0.7}]
set yjog_n [expr {$ycap + $rowh + 1.7}]
set yb_outp [expr {$ycap1 + $rowh + 0.9}]
set xloop [expr {$sx1 - $sx0 + $endgap}]
set loopright [expr {$xloop + $lunits * $cpx - $capgap}]
set capright [expr {$loopright + $endgap + $sx1 - $sx0}]

proc capnet {row col} {
    set first [expr {$col % 4 == 0 || $col % 4 == 3}]
    return [expr {$first == ($row == 0) ? "OUTN" : "OUTP"}]
}
proc gapx {k} {
    return [expr {$::xloop + $k * $::cpx + $::unitw + $::capgap / 2.0}]
}

# units and their straps; a strap is {net x y0 y1}
set straps {}
set jogs {}
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row == 0 ? $ycap : $ycap1}]
    for {set col 0} {$col < $lunits} {incr col} {
        set x [expr {$xloop + $col * $cpx}]
        fd::place $loopcell [expr {$x - $lx0}] [expr {$y - $ly0}]
        set net [capnet $row $col]
        set xc [expr {$x + 0.2 + $lw / 2.0}]
        set yc [expr {$y + 0.2 + $ll / 2.0}]
        if {$row == 0 && $net eq "OUTN"} {
            lappend straps [list OUTN $xc $yb_outn $yc]
        } elseif {$row == 1 && $net eq "OUTP"} {
            lappend straps [list OUTP $xc $yc $yb_outp]
        } else {
            set left [expr {$col < $lunits / 2.0}]
            if {$net eq "OUTP"} {
                set k [expr {$left ? $col - 1 : $col}]
                set yjog $yjog_p
                lappend straps [list OUTP $xc $yc $yjog] [list OUTP [gapx $k] $yjog $yb_outp]
            } else {
                set k [expr {$left ? $col : $col - 1}]
                set yjog $yjog_n
                lappend straps [list OUTN $xc $yjog $yc] [list OUTN [gapx $k] $yb_outn $yjog]
            }
            lappend jogs [list $net $xc [gapx $k] $yjog]
        }
    }
}
fd::rect m3 $xloop $ycap $loopright [expr {$ycap1 + $ly1 - $ly0}]

# sense units: OUTN at the left of the lower row, OUTP at the right of the upper
set senseplates {}
foreach {net x y} [list OUTN 0 $ycap OUTP [expr {$loopright + $endgap}] $ycap1] {
    fd::place $sensecell [expr {$x - $sx0}] [expr {$y - $sy0}]
    set xc [expr {$x + 0.2 + $sw / 2.0}]
    set yc [expr {$y + 0.2 + $sl / 2.0}]
    if {$net eq "OUTN"} {
        lappend straps [list OUTN $xc $yb_outn $yc]
    } else {
        lappend straps [list OUTP $xc $yc $yb_outp]
    }
    lappend senseplates [list $x $yc]
}

# a gap strap must not cross a jog of the other net
foreach strap $straps {
    lassign $strap net x y0 y1
    foreach jog $jogs {
        lassign $jog jnet xa xb yj
        if {$jnet ne $net && $yj > $y0 && $yj < $y1 &&
            $x > min($xa, $xb) - 0.6 && $x < max($xa, $xb) + 0.6} {
            error "MiM array of $lunits units per side: a $net strap crosses an $jnet jog"
        }
    }
}
foreach strap $straps {
    lassign $strap net x y0 y1
    fd::rect m4 [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
}
foreach jog $jogs {
    lassign $jog net xa xb y
    fd::rect m4 [expr {min($xa, $xb) - 0.3}] [expr {$y - 0.3}] [expr {max($xa, $xb) + 0.3}] [expr {$y + 0.3}]
}
set busx0 {}
foreach strap $straps {
    lassign $strap net x
    if {![dict exists $busx0 $net] || $x < [dict get $busx0 $net]} {
        dict set busx0 $net $x
    }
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
fd::rect m3 $loopright [expr {$ycap + 0.5}] [lindex $gapslots 0] [expr {$ycap + 1.5}]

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
    set xa [expr {[dict get $busx0 $side] - 0.3}]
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
if {$cell eq "fdota"} {
    lef write $cell.lef -hide
}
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
