namespace eval fd {
    variable devices
    variable sizes
    variable cellcache
    variable tiers {}
    variable band
    variable group
    variable track
    variable ntrack 0
    variable column
    variable colnets {}
    variable placed {}
}

# GEOMETRY

proc fd::g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc fd::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [fd::g $x0]um [fd::g $y0]um [fd::g $x1]um [fd::g $y1]um
    paint $layer
}

proc fd::via1 {x y} {
    fd::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    fd::rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    fd::rect m2 [expr {$x - 0.165}] [expr {$y - 0.15}] [expr {$x + 0.165}] [expr {$y + 0.15}]
}

proc fd::via2 {x y} {
    fd::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    fd::rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    fd::rect m3 [expr {$x - 0.21}] [expr {$y - 0.19}] [expr {$x + 0.21}] [expr {$y + 0.19}]
}

proc fd::via3 {x y} {
    fd::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    fd::rect m3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    fd::rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tap ring on the centre line x0 y0 x1 y1, in li and metal1.  Contact strips
# stop short of the corners so that no two of them touch.
proc fd::ring {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set sides [list \
        [list $x0 $y0 $x1 $y0 h] [list $x0 $y1 $x1 $y1 h] \
        [list $x0 $y0 $x0 $y1 v] [list $x1 $y0 $x1 $y1 v]]
    foreach s $sides {
        lassign $s a b c d dir
        fd::rect $diff [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        fd::rect li [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        fd::rect m1 [expr {$a - 0.16}] [expr {$b - 0.16}] [expr {$c + 0.16}] [expr {$d + 0.16}]
        if {$dir eq "h"} {
            set e0 [list [expr {$a + 0.3}] [expr {$b - 0.085}]]
            set e1 [list [expr {$c - 0.3}] [expr {$d + 0.085}]]
        } else {
            set e0 [list [expr {$a - 0.085}] [expr {$b + 0.3}]]
            set e1 [list [expr {$c + 0.085}] [expr {$d - 0.3}]]
        }
        fd::rect $cont {*}$e0 {*}$e1
        fd::rect mcon {*}$e0 {*}$e1
    }
}

# DEVICE CELLS

proc fd::nets {dev} {
    variable devices
    if {![dict exists $devices $dev]} {
        error "unknown device $dev"
    }
    return [dict get $devices $dev]
}

proc fd::size {dev} {
    variable sizes
    if {![dict exists $sizes $dev]} {
        error "device $dev has no size"
    }
    return [dict get $sizes $dev]
}

proc fd::gencell {kind args} {
    variable cellcache
    set key [list $kind {*}$args]
    if {![info exists cellcache($key)]} {
        set cellcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    }
    return $cellcache($key)
}

proc fd::place {cell x y} {
    return [getcell $cell child 0 0 parent [fd::g $x]um [fd::g $y]um]
}

# FINGER ROWS
# A finger is {device left gate right}; left and right are the nets of the
# diffusion strips on either side.  A dummy takes the rail on every terminal.

proc fd::finger {dev orient} {
    lassign [fd::nets $dev] type d g s
    if {$orient eq "sd"} {
        return [list $dev $s $g $d]
    }
    return [list $dev $d $g $s]
}

proc fd::dummy {like} {
    lassign [fd::nets $like] type
    set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    return [list dummy:$like $rail $rail $rail]
}

# Pairs of fingers around a shared drain; an odd finger ends on its drain.
proc fd::run {args} {
    set out {}
    foreach {dev n} $args {
        for {set i 0} {$i < $n / 2} {incr i} {
            lappend out [fd::finger $dev sd] [fd::finger $dev ds]
        }
        if {$n % 2} {
            lappend out [fd::finger $dev sd]
        }
    }
    return $out
}

# Two matched devices of n fingers each, in units of two fingers around a drain, in the
# order ABBA ABBA; an odd finger of each goes to an end, drain outward.
proc fd::centroid {a b n} {
    set out {}
    if {$n % 2} {
        lappend out [fd::finger $a ds]
    }
    for {set i 0} {$i < 2 * ($n / 2)} {incr i} {
        set dev [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
        lappend out [fd::finger $dev sd] [fd::finger $dev ds]
    }
    if {$n % 2} {
        lappend out [fd::finger $b sd]
    }
    return $out
}

# A finger row with a dummy of the end device's size at each end.
proc fd::edge {fingers} {
    set first [fd::basedev [lindex $fingers 0 0]]
    set last [fd::basedev [lindex $fingers end 0]]
    return [concat [list [fd::dummy $first]] $fingers [list [fd::dummy $last]]]
}

proc fd::mirror {fingers} {
    set out {}
    foreach f [lreverse $fingers] {
        lassign $f dev left gate right
        lappend out [list $dev $right $gate $left]
    }
    return $out
}

proc fd::basedev {dev} {
    if {[string match dummy:* $dev]} {
        return [string range $dev 6 end]
    }
    return $dev
}

# Split a finger row where strips disagree or the finger size changes.
proc fd::islands {fingers} {
    set out {}
    set cur {}
    set prev {}
    foreach f $fingers {
        lassign $f dev left
        set key [lrange [fd::size [fd::basedev $dev]] 0 1]
        lappend key [lindex [fd::nets [fd::basedev $dev]] 0]
        if {$cur ne "" && ($key ne $prevkey || $left ne [lindex $prev 3])} {
            lappend out [list {*}$prevkey $cur]
            set cur {}
        }
        lappend cur $f
        set prev $f
        set prevkey $key
    }
    if {$cur ne ""} {
        lappend out [list {*}$prevkey $cur]
    }
    return $out
}

proc fd::pitch {l} {
    return [expr {$l + 0.29}]
}

proc fd::island_width {isl} {
    lassign $isl w l type fingers
    return [expr {[llength $fingers] * [fd::pitch $l] + 0.29}]
}

proc fd::g2pc {type} {
    return [expr {$type eq "pfet" ? 0.32 : 0.275}]
}

# BANDS AND GROUPS
# A band is one line of islands with its diffusion tops aligned; a group is a
# set of islands inside one tap ring; a tier is a set of groups side by side
# that share the same bands.

proc fd::tier {name type groups bandnames} {
    variable tiers
    variable band
    variable group
    lappend tiers [list $name $type $groups $bandnames]
    foreach b $bandnames {
        set band($b,type) $type
        set band($b,islands) {}
    }
    foreach gname $groups {
        set group($gname,bands) $bandnames
        set group($gname,type) $type
        foreach b $bandnames {
            set group($gname,$b) {}
        }
    }
}

proc fd::add {gname b fingers} {
    variable group
    variable placed
    foreach f $fingers {
        if {![string match dummy:* [lindex $f 0]]} {
            dict incr placed [lindex $f 0]
        }
    }
    foreach isl [fd::islands $fingers] {
        lappend group($gname,$b) $isl
    }
}

# Every transistor of the cell is drawn with exactly its number of fingers.
proc fd::check_placed {} {
    variable devices
    variable placed
    dict for {dev nets} $devices {
        set want [lindex [fd::size $dev] 2]
        set got [expr {[dict exists $placed $dev] ? [dict get $placed $dev] : 0}]
        if {$got != $want} {
            error "$dev has $want fingers but the floorplan draws $got"
        }
    }
    dict for {dev n} $placed {
        if {![dict exists $devices $dev]} {
            error "the floorplan draws $dev, which the cell does not have"
        }
    }
}

proc fd::band_nets {b} {
    variable band
    variable group
    set sd {}
    set gates {}
    foreach key [array names group "*,$b"] {
        foreach isl $group($key) {
            foreach f [lindex $isl 3] {
                lassign $f dev left gate right
                foreach n [list $left $right] {
                    if {[lsearch $sd $n] < 0} {lappend sd $n}
                }
                if {[lsearch $gates $gate] < 0} {lappend gates $gate}
            }
        }
    }
    return [list $sd $gates]
}

# Lay out every tier bottom up from y0, groups left to right from x0.
proc fd::plan {x0 y0} {
    variable tiers
    variable band
    variable group
    set ygap 0.6
    set ycur $y0
    set prevtype ""
    foreach t $tiers {
        lassign $t tname type gnames bnames
        if {$prevtype ne "" && $prevtype ne $type} {
            set ycur [expr {$ycur + 0.6}]
        }
        if {$type eq "pfet"} {
            set ycur [expr {$ycur + 0.5}]
        }

        # widths
        set xcur $x0
        foreach gname $gnames {
            set wmax 0
            foreach b $bnames {
                set wrow 0
                foreach isl $group($gname,$b) {
                    set wrow [expr {$wrow + [fd::island_width $isl] + 0.3}]
                }
                set wrow [expr {$wrow - 0.3}]
                if {$wrow > $wmax} {set wmax $wrow}
            }
            set group($gname,x0) [expr {$xcur + 0.76}]
            set group($gname,x1) [expr {$group($gname,x0) + $wmax}]
            set group($gname,ringx0) [expr {$xcur + 0.16}]
            set group($gname,ringx1) [expr {$group($gname,x1) + 0.6}]
            set xcur [expr {$group($gname,ringx1) + 0.16 + 0.6}]
        }

        # heights
        set ycur [expr {$ycur + 0.16}]
        set ringy0 $ycur
        set ycur [expr {$ycur + 0.6}]
        foreach b $bnames {
            lassign [fd::band_nets $b] sd gates
            set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
            if {[lsearch $sd $rail] < 0} {lappend sd $rail}
            set band($b,sdnets) $sd
            set band($b,gatenets) $gates
            set wmax 0
            foreach gname $gnames {
                foreach isl $group($gname,$b) {
                    if {[lindex $isl 0] > $wmax} {set wmax [lindex $isl 0]}
                }
            }
            set nsd [llength $sd]
            set sdspan [expr {0.45 + ($nsd - 1) * 0.5 + 0.165}]
            set below [expr {$wmax + 0.13}]
            if {$sdspan > $below} {set below $sdspan}
            set band($b,ydt) [expr {$ycur + $below}]
            set ypad [expr {$band($b,ydt) + [fd::g2pc $type]}]
            set band($b,ypad) $ypad
            set band($b,ygate0) [expr {$ypad + 0.5}]
            set ng [llength $gates]
            set ycur [expr {$band($b,ygate0) + ($ng - 1) * 0.5 + 0.165 + $ygap}]
        }
        set ringy1 [expr {$ycur - $ygap + 0.6}]
        foreach gname $gnames {
            set group($gname,ringy0) $ringy0
            set group($gname,ringy1) $ringy1
        }
        set ycur [expr {$ringy1 + 0.16 + 0.5}]
        if {$type eq "pfet"} {
            set ycur [expr {$ycur + 0.5}]
        }
        set prevtype $type
    }
    return $ycur
}

# TRACKS

proc fd::newtrack {net y} {
    variable track
    variable ntrack
    incr ntrack
    set track($ntrack) [list $net $y {}]
    return $ntrack
}

proc fd::touch {id x} {
    variable track
    lassign $track($id) net y xs
    lappend xs $x
    set track($id) [list $net $y $xs]
}

# ISLANDS AND RINGS

proc fd::draw_island {isl x y_dt tsd tgate} {
    lassign $isl w l type fingers
    set nf [llength $fingers]
    set p [fd::pitch $l]
    set cell [fd::gencell ${type}_01v8 w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    set g2pc [fd::g2pc $type]
    set xc [expr {$x + 0.145 + $nf * $p / 2.0}]
    set yc [expr {$y_dt - $w / 2.0 + ($g2pc + 0.035) / 2.0}]
    fd::place $cell $xc $yc
    set ybot [expr {$y_dt - $w}]
    set ypad [expr {$y_dt + $g2pc}]
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $fingers $i] dev left gate right
        set xs [expr {$x + 0.145 + $i * $p}]
        set xg [expr {$xs + $p / 2.0}]
        set strips [list [list $xs $left]]
        if {$i == $nf - 1} {
            lappend strips [list [expr {$xs + $p}] $right]
        }
        foreach s $strips {
            lassign $s sx net
            set id [dict get $tsd $net]
            set ty [lindex $fd::track($id) 1]
            if {$ty - 0.165 < $ybot} {
                fd::rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.165}] [expr {$sx + 0.115}] [expr {$ybot + 0.2}]
            }
            fd::via1 $sx $ty
            fd::touch $id $sx
        }
        set id [dict get $tgate $gate]
        set ty [lindex $fd::track($id) 1]
        fd::rect m1 [expr {$xg - 0.13}] $ypad [expr {$xg + 0.13}] [expr {$ty + 0.165}]
        fd::via1 $xg $ty
        fd::touch $id $xg
    }
}

proc fd::draw_tiers {} {
    variable tiers
    variable band
    variable group
    foreach t $tiers {
        lassign $t tname type gnames bnames
        set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        foreach b $bnames {
            set tsd {}
            set k 0
            foreach net $band($b,sdnets) {
                set y [expr {$band($b,ydt) - 0.45 - $k * 0.5}]
                dict set tsd $net [fd::newtrack $net $y]
                incr k
            }
            set tgate {}
            set k 0
            foreach net $band($b,gatenets) {
                set y [expr {$band($b,ygate0) + $k * 0.5}]
                dict set tgate $net [fd::newtrack $net $y]
                incr k
            }
            set band($b,tsd) $tsd
            set band($b,tgate) $tgate
            foreach gname $gnames {
                set x $group($gname,x0)
                foreach isl $group($gname,$b) {
                    fd::draw_island $isl $x $band($b,ydt) $tsd $tgate
                    set x [expr {$x + [fd::island_width $isl] + 0.3}]
                }
                # rail track meets the ring on both sides
                set id [dict get $tsd $rail]
                set ty [lindex $fd::track($id) 1]
                foreach rx [list $group($gname,ringx0) $group($gname,ringx1)] {
                    fd::via1 $rx $ty
                    fd::touch $id $rx
                }
            }
        }
        foreach gname $gnames {
            set kind [expr {$type eq "nfet" ? "p" : "n"}]
            fd::ring $kind $group($gname,ringx0) $group($gname,ringy0) \
                $group($gname,ringx1) $group($gname,ringy1)
        }
        if {$type eq "pfet"} {
            set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
            foreach gname $gnames {
                set x0 [expr {min($x0, $group($gname,ringx0))}]
                set y0 [expr {min($y0, $group($gname,ringy0))}]
                set x1 [expr {max($x1, $group($gname,ringx1))}]
                set y1 [expr {max($y1, $group($gname,ringy1))}]
            }
            fd::rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
        }
    }
}

# COLUMNS
# Each net that joins more than one track gets a metal3 column; a track runs
# in metal2 from its vias to the column.

proc fd::column_request {net {slots {}}} {
    variable column
    variable colnets
    if {[lsearch $colnets $net] < 0} {
        lappend colnets $net
        set column($net,slots) $slots
        set column($net,extra) {}
    } elseif {$slots ne ""} {
        set column($net,slots) $slots
    }
}

# A point that the column must reach, without a track (pins, straps).
proc fd::column_reach {net y} {
    variable column
    fd::column_request $net
    lappend column($net,extra) $y
}

proc fd::assign_columns {slots {pairs {}}} {
    variable track
    variable column
    variable colnets
    # every net with two tracks or more needs one
    set count {}
    foreach id [array names track] {
        dict incr count [lindex $track($id) 0]
    }
    dict for {net n} $count {
        if {$n > 1} {fd::column_request $net}
    }

    # span and wanted place of each column
    set info {}
    foreach net $colnets {
        set ys $column($net,extra)
        set xs {}
        foreach id [array names track] {
            lassign $track($id) tnet y txs
            if {$tnet eq $net} {
                lappend ys $y
                lappend xs {*}$txs
            }
        }
        if {$xs eq ""} {
            set want 0
        } else {
            set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        }
        set n [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
        set fixed [expr {$column($net,slots) ne "" ? 1 : 0}]
        dict set info $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $want $n $fixed]
    }

    # fixed slots first, then pairs side by side, then by decreasing track count
    set order {}
    dict for {net v} $info {
        lassign $v ylo yhi want n fixed
        set paired 0
        foreach p $pairs {
            if {[lsearch $p $net] >= 0} {set paired 1}
        }
        lappend order [list $net $fixed $paired $n]
    }
    set order [lsort -integer -decreasing -index 3 $order]
    set order [lsort -integer -decreasing -index 2 $order]
    set order [lsort -integer -decreasing -index 1 $order]

    set used {}
    set done {}
    foreach item $order {
        set net [lindex $item 0]
        if {[lsearch $done $net] >= 0} continue
        set group [list $net]
        foreach p $pairs {
            if {[lsearch $p $net] >= 0} {set group $p}
        }
        set ylo 1e9
        set yhi -1e9
        set want 0
        foreach m $group {
            lassign [dict get $info $m] mlo mhi mwant
            set ylo [expr {min($ylo, $mlo)}]
            set yhi [expr {max($yhi, $mhi)}]
            set want [expr {$want + $mwant / [llength $group]}]
        }
        set cand $column($net,slots)
        if {$cand eq ""} {set cand $slots}
        set cand [lsort -command [list fd::closer $want] $cand]
        set chosen ""
        foreach x $cand {
            set free 1
            for {set k 0} {$k < [llength $group]} {incr k} {
                set xk [expr {$x + 0.8 * $k}]
                if {$k > 0} {
                    set near 0
                    foreach s $slots {
                        if {abs($s - $xk) < 0.01} {set near 1}
                    }
                    if {!$near} {set free 0}
                }
                foreach u $used {
                    lassign $u ux uy0 uy1
                    if {abs($ux - $xk) < 0.79 && $ylo < $uy1 + 1.0 && $yhi > $uy0 - 1.0} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            error "no column slot left for $group"
        }
        set k 0
        foreach m $group {
            lassign [dict get $info $m] mlo mhi
            set xm [expr {$chosen + 0.8 * $k}]
            lappend used [list $xm $ylo $yhi]
            set column($m,x) $xm
            set column($m,y0) $mlo
            set column($m,y1) $mhi
            foreach id [array names track] {
                if {[lindex $track($id) 0] eq $m} {
                    fd::touch $id $xm
                }
            }
            lappend done $m
            incr k
        }
    }
}

proc fd::closer {want a b} {
    set da [expr {abs($a - $want)}]
    set db [expr {abs($b - $want)}]
    if {$da < $db} {return -1}
    if {$da > $db} {return 1}
    return 0
}

proc fd::draw_routes {} {
    variable track
    variable column
    variable colnets
    foreach id [array names track] {
        lassign $track($id) net y xs
        if {[llength $xs] == 0} continue
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        fd::rect m2 [expr {$xa - 0.19}] [expr {$y - 0.15}] [expr {$xb + 0.19}] [expr {$y + 0.15}]
    }
    foreach net $colnets {
        set x $column($net,x)
        fd::rect m3 [expr {$x - 0.21}] [expr {$column($net,y0) - 0.19}] \
            [expr {$x + 0.21}] [expr {$column($net,y1) + 0.19}]
        foreach id [array names track] {
            lassign $track($id) tnet y
            if {$tnet eq $net} {
                fd::via2 $x $y
            }
        }
    }
}

# Label a port on a metal rectangle.
proc fd::pin {net layer x0 y0 x1 y1} {
    fd::rect $layer $x0 $y0 $x1 $y1
    box values [fd::g $x0]um [fd::g $y0]um [fd::g $x1]um [fd::g $y1]um
    label $net c $layer
    port make
}

# Bounding box of a cell in um, taken from a scratch instance.
proc fd::cellbox {cell} {
    set here [cellname list self]
    cellname create fd_scratch
    load fd_scratch
    set name [getcell $cell child 0 0 parent 0 0]
    select cell $name
    set b {}
    foreach v [box values] {
        lappend b [expr {$v * 0.005}]
    }
    delete
    load $here
    return $b
}
