namespace eval bidgm::size {
    # SPEC KEYS
    # Type and range, ends included, of every key and nested entry of a spec. A star stands for
    # every name that the list below gives for its key. A length must also be a length of the
    # tables at their width, for its device and at every corner.
    variable ranges {
        reference_ua        {real 1 20 uA}
        branch_ua           {real 1 100 uA}
        controlled_ua       {real 1 100 uA}
        cmfb_ua             {real 2 100 uA}
        pbias_ua            {real 1 100 uA}
        input_start_ua      {real 1 100 uA}
        input_step_ua       {real 1 20 uA}
        input_max_ua        {real 1 100 uA}
        {lengths input}     {length 0.15 100 um nfet_01v8}
        {lengths mirror_n}  {length 0.15 100 um nfet_01v8}
        {lengths source}    {length 0.15 100 um pfet_01v8}
        {lengths pcascode}  {length 0.15 100 um pfet_01v8}
        {lengths ncascode}  {length 0.15 100 um nfet_01v8}
        {lengths cmfb}      {length 0.15 100 um nfet_01v8}
        {gmid pcascode}     {real 3 25 S/A}
        {gmid ncascode}     {real 3 25 S/A}
        {gmid cmfb}         {real 3 25 S/A}
        {points * vds}      {real 0.05 1.8 V}
        {points * vsb}      {real 0 0.6 V}
        vcm                 {real 0.6 1.2 V}
        bias_margin         {real 0 0.3 V}
        bias_fingers        {whole 1 8 {}}
        avt_n_mv_um         {real 1 10 {mV um}}
        input_sigma_mv      {real 0.2 3 mV}
        parasitic_pf        {real 0 2 pF}
        sense_pf            {real 0.01 2 pF}
        cm_budget_pf        {real 0.1 5 pF}
        mim_spread          {real 0 0.5 {}}
        fold_division       {real 0.5 1 {}}
        ugf_margin          {real 1 3 {}}
        gain_target_db      {real 40 100 dB}
        segment_l_um        {real 0.5 200 um}
        segment_kohm        {real 1 2000 kohm}
        sheet_spread        {real 0 0.5 {}}
        tempco_hot          {real 0.5 1.5 {}}
        rsense_over_rout    {real 0 10 {}}
        cm_ugf_mhz          {real 1 100 MHz}
        cm_other_pf         {real 0 2 pF}
        cms_pf              {real 0 1 pF}
        mim_ff_um2          {real 0.5 5 fF/um2}
        cm_units            {whole 1 16 {}}
        {fixed * type}      {word cap_mim_m3_1}
        {fixed * w}         {real 2 30 um}
        {fixed * l}         {real 2 30 um}
    }
    variable names {
        points {input tail source pcascode ncascode sink cmfb load}
        fixed  {XCB1 XCB2}
    }
    variable lines {}
}

# SPEC
proc bidgm::size::read_spec {path} {
    set text [bidgm::read_text $path "cannot read the spec file $path"]
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} {
            continue
        }
        append body $line \n
    }
    if {[catch {llength $body}]} {
        bidgm::fail "$path is not a list of names and values"
    }
    check_spec $path $body
    return $body
}

# Every key path of the range table, stars replaced by their names, with its row.
proc bidgm::size::expanded {} {
    variable ranges
    variable names
    set rows {}
    dict for {key row} $ranges {
        set star [lsearch -exact $key *]
        if {$star < 0} {
            dict set rows $key $row
            continue
        }
        foreach name [dict get $names [lindex $key 0]] {
            dict set rows [lreplace $key $star $star $name] $row
        }
    }
    return $rows
}

# A value as it may stand in a one-line message.
proc bidgm::size::shown {value} {
    set value [regsub -all {\s+} [string trim $value] " "]
    if {[string length $value] > 40} {
        set value "[string range $value 0 36]..."
    }
    return $value
}

proc bidgm::size::check_spec {path body} {
    set rows [expanded]
    walk $path $rows {} $body
    relations $path $body
}

# Checks value, found at key (a list of names from the top), against the rows below key.
proc bidgm::size::walk {path rows key value} {
    set depth [llength $key]
    set below {}
    foreach candidate [dict keys $rows] {
        if {[llength $candidate] > $depth && [lrange $candidate 0 end-[expr {[llength $candidate] - $depth}]] eq $key} {
            set name [lindex $candidate $depth]
            if {$name ni $below} {
                lappend below $name
            }
        }
    }
    if {$below eq ""} {
        leaf $path $key [dict get $rows $key] $value
        return
    }
    if {[catch {llength $value} count] || $count % 2} {
        bidgm::fail "$path: [expr {$depth ? "[join $key] is" : "the spec is"}] not a list of names and values"
    }
    set given {}
    foreach {name part} $value {
        set full [concat $key [list $name]]
        if {$name ni $below} {
            bidgm::fail "$path: unknown key '[shown [join $full]]'"
        }
        if {$name in $given} {
            bidgm::fail "$path: key '[join $full]' is given twice"
        }
        lappend given $name
    }
    foreach name $below {
        if {$name ni $given} {
            bidgm::fail "$path: missing key '[join [concat $key [list $name]]]'"
        }
    }
    foreach name $below {
        walk $path $rows [concat $key [list $name]] [dict get $value $name]
    }
}

# Type and range of one value. Numbers are decimal: Tcl would read 010 as octal and 0x10 as hex.
proc bidgm::size::leaf {path key row value} {
    set type [lindex $row 0]
    set what "$path: [join $key] '[shown $value]'"
    if {$type eq "word"} {
        if {$value ni [lrange $row 1 end]} {
            bidgm::fail "$what is not [join [lrange $row 1 end] { or }]"
        }
        return
    }
    lassign $row type low high unit
    if {$type eq "whole"} {
        if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $value]} {
            bidgm::fail "$what is not a whole number"
        }
    } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [regexp {^[-+]?0[0-9]+$} $value]} {
        bidgm::fail "$what is not a number"
    }
    if {$value < $low || $value > $high} {
        bidgm::fail "$path: [join $key] $value is outside $low to $high[expr {$unit eq "" ? "" : " $unit"}]"
    }
}

# Relations between keys that the ranges alone do not hold.
proc bidgm::size::relations {path body} {
    set reference [dict get $body reference_ua]
    foreach {key units} {branch_ua 1 controlled_ua 1 pbias_ua 1 cmfb_ua 2 input_start_ua 1 input_step_ua 1} {
        set count [expr {double([dict get $body $key]) / ($units * $reference)}]
        if {abs($count - round($count)) > 1e-9} {
            bidgm::fail "$path: $key [dict get $body $key] is not [expr {$units == 2 ? "an even" : "a whole"}] number of reference_ua units ($reference uA)"
        }
    }
    if {[dict get $body input_max_ua] < [dict get $body input_start_ua]} {
        bidgm::fail "$path: input_max_ua [dict get $body input_max_ua] is below input_start_ua [dict get $body input_start_ua]"
    }
    set sources [expr {[dict get $body input_start_ua] + [dict get $body branch_ua]}]
    if {[dict get $body controlled_ua] >= $sources} {
        bidgm::fail "$path: controlled_ua [dict get $body controlled_ua] leaves the fixed PMOS sources no current (input_start_ua + branch_ua = $sources uA)"
    }
}

# The gain target is aimed above the specification's own row.
proc bidgm::size::check_rows {path body rows} {
    set least [dict get $rows dc_gain min]
    if {[dict get $body gain_target_db] < $least} {
        bidgm::fail "$path: gain_target_db [dict get $body gain_target_db] is below the $least dB minimum of the dc_gain row"
    }
}

# The lengths and widths that a table holds, from its header alone.
proc bidgm::size::swept {file} {
    set header {}
    set handle [open $file]
    try {
        while {[gets $handle line] >= 0 && ![string match "data *" $line]} {
            if {[regexp {^(w|l) (.+)$} $line -> name value]} {
                dict set header $name $value
            }
        }
    } finally {
        close $handle
    }
    foreach name {w l} {
        if {![dict exists $header $name]} {
            bidgm::fail "$file: the header has no $name"
        }
        foreach value [dict get $header $name] {
            if {![string is double -strict $value]} {
                bidgm::fail "$file: $name '$value' is not a number"
            }
        }
    }
    return $header
}

# Every length of the spec must be a length of a table at the tables' width, as the lookups need.
proc bidgm::size::check_lengths {path body tables names} {
    set width $::tech::width
    dict for {key row} [expanded] {
        lassign $row type low high unit device
        if {$type ne "length"} {
            continue
        }
        set value [dict get $body {*}$key]
        foreach corner $names {
            set held {}
            foreach kind {main switch narrow} {
                set file [bidgm::lut::path $tables $device $corner $kind]
                if {![file exists $file]} {
                    continue
                }
                set header [swept $file]
                if {abs([dict get $header w] - $width) < 1e-9} {
                    lappend held {*}[dict get $header l]
                }
            }
            set found 0
            foreach length $held {
                if {abs($length - $value) < 1e-9} {
                    set found 1
                }
            }
            if {!$found} {
                bidgm::fail "$path: [join $key] $value um has no $device table at $corner (W = $width um, L = [join [lsort -real -unique $held] {, }] um)"
            }
        }
    }
}

# The corners, rows and passives of the limits file.
proc bidgm::size::read_limits {path} {
    set limits [bidgm::limits::read $path]
    set corners {}
    foreach corner [dict get $limits corner] {
        set name [dict get $corner name]
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                bidgm::fail "$path: corner $name has no $key"
            }
        }
        set cload 2e-12
        if {[dict exists $corner params cload]} {
            set cload [dict get $corner params cload]
        }
        dict set corners $name [dict create process [dict get $corner process] vdd [dict get $corner vdd] \
            temp [dict get $corner temp] cload $cload \
            res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}] \
            cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]]
    }
    set rows {}
    foreach row [dict get $limits spec] {
        dict set rows [dict get $row name] $row
    }
    foreach {name bound} {ugf min dc_gain min supply_current max offset max} {
        if {![dict exists $rows $name $bound]} {
            bidgm::fail "$path: no $bound of the row $name"
        }
    }
    return [list $corners $rows]
}

# NOTES
proc bidgm::size::note {text} {
    variable lines
    lappend lines $text
}

proc bidgm::size::f {value {digits 3}} {
    return [format %.${digits}g $value]
}

# LOOKUPS
proc bidgm::size::read_lut {device corner role figure args} {
    variable spec
    return [read_at $device $corner [dict get $spec points $role] $figure {*}$args]
}

proc bidgm::size::read_at {device corner point figure args} {
    variable tables
    return [bidgm::lut::lookup $device $corner -dir $tables {*}$args \
        -vds [dict get $point vds] -vsb [dict get $point vsb] $figure]
}

# gm/ID, gm/gds and VGS of a group at its current density, at the spec's bias points or at
# points given by role.
proc bidgm::size::at_density {group corner {points {}}} {
    variable devices
    variable spec
    if {$points eq ""} {
        set points [dict get $spec points]
    }
    set device [dict get $devices $group]
    set point [dict get $points [dict get $device role]]
    set density [expr {[dict get $device id] / ([dict get $device w] * [dict get $device fingers])}]
    set result {}
    foreach figure {gmid gmgds vgs} {
        dict set result $figure [read_at [dict get $device type] $corner $point $figure \
            -L [dict get $device l] -W [dict get $device w] -idw $density]
    }
    dict set result gm [expr {[dict get $result gmid] * [dict get $device id]}]
    dict set result gds [expr {[dict get $result gm] / [dict get $result gmgds]}]
    return $result
}

proc bidgm::size::device {group type role l fingers current} {
    variable devices
    dict set devices $group [dict create type $type w $::tech::width l $l fingers $fingers role $role \
        id [format %.4g $current]]
}

# Spread of a passive at a corner: kind is cap or res, key the spread in the spec.
proc bidgm::size::spread {corner kind key} {
    variable spec
    variable corners
    switch -- [dict get $corners $corner $kind] {
        high {return [expr {1 + [dict get $spec $key]}]}
        low {return [expr {1 - [dict get $spec $key]}]}
        default {return 1.0}
    }
}

proc bidgm::size::mim_factor {corner} {
    return [spread $corner cap mim_spread]
}

proc bidgm::size::sheet_factor {corner} {
    return [spread $corner res sheet_spread]
}

# Differential load per output (F) at a corner, with the CM capacitance cm (pF).
proc bidgm::size::load {corner cm} {
    variable spec
    variable corners
    set mim [mim_factor $corner]
    return [expr {(2 * [dict get $corners $corner cload] * 1e12 + [dict get $spec parasitic_pf]
        + $mim * ([dict get $spec sense_pf] + $cm)) * 1e-12}]
}

# Rout of one output (ohm): PMOS cascode over the folding node, NMOS cascode over the sink.
proc bidgm::size::rout {corner} {
    set m1 [at_density XM1 $corner]
    set m3f [at_density XM3F $corner]
    set m3c [at_density XM3C $corner]
    set m5 [at_density XM5 $corner]
    set m7 [at_density XM7 $corner]
    set m9 [at_density XM9 $corner]
    set up [expr {[dict get $m5 gmgds] / ([dict get $m1 gds] + [dict get $m3f gds] + [dict get $m3c gds])}]
    set down [expr {[dict get $m7 gmgds] / [dict get $m9 gds]}]
    return [list [expr {$up * $down / ($up + $down)}] $up $down]
}

# Bias points of the gain prediction at a corner. The folding nodes sit one source VSD below
# the supply and both the inputs and outputs at the common mode, so the pair's drain and the
# PMOS cascodes follow the supply. The source VSD and the sink VDS are the spec's, or those
# of bias, the points that the bias diodes set at the corner. The tail is found by a few passes
# over the pair's VGS, because that VGS depends on the tail through the body.
proc bidgm::size::corner_points {corner common {bias {}}} {
    variable spec
    variable corners
    set points [dict merge [dict get $spec points] $bias]
    set source [dict get $points source vds]
    set sink [dict get $points sink vds]
    set fold [expr {[dict get $corners $corner vdd] - $source}]
    set tail [dict get $points input vsb]
    for {set pass 0} {$pass < 6} {incr pass} {
        dict set points input [dict create vds [expr {$fold - $tail}] vsb $tail]
        set next [expr {$common - [dict get [at_density XM1 $corner $points] vgs]}]
        set moved [expr {abs($next - $tail)}]
        set tail $next
    }
    if {$moved > 1e-4} {
        bidgm::fail [format "the tail voltage at %s still moves by %.2g V after six passes" $corner $moved]
    }
    dict set points input [dict create vds [expr {$fold - $tail}] vsb $tail]
    dict set points pcascode [dict create vds [expr {$fold - $common}] vsb $source]
    dict set points ncascode [dict create vds [expr {$common - $sink}] vsb $sink]
    return $points
}

# CASCODE BIAS
# Passes of value = step(value) from start, until a pass moves it by less than 10 uV.
proc bidgm::size::settle {start step what} {
    set value $start
    for {set pass 0} {$pass < 20} {incr pass} {
        set next [{*}$step $value]
        set moved [expr {abs($next - $value)}]
        set value $next
        if {$moved < 1e-5} {
            return $value
        }
    }
    bidgm::fail [format "%s still moves by %.2g V after 20 passes" $what $moved]
}

# Gate voltage of a diode-connected group (magnitude from its rail), at VDS = VGS.
proc bidgm::size::diode {group corner} {
    variable devices
    set device [dict get $devices $group]
    set density [expr {[dict get $device id] / ([dict get $device w] * [dict get $device fingers])}]
    set step [list apply [list {device corner density vgs} {
        read_at [dict get $device type] $corner [dict create vds $vgs vsb 0] vgs \
            -L [dict get $device l] -W [dict get $device w] -idw $density
    } [namespace current]] $device $corner $density]
    return [settle 0.9 $step "the VGS of the diode $group at $corner"]
}

# VDS of the device under a cascode (magnitudes from the cascode's rail), with the cascode's gate
# at gate and its drain at drain. The cascode's VGS depends on that VDS through the body.
proc bidgm::size::under {cascode corner gate drain} {
    variable devices
    variable spec
    set step [list apply [list {cascode corner gate drain role points vds} {
        if {$vds <= 0} {
            bidgm::fail [format "the gate of %s at %s puts the device under it at %.3g V" $cascode $corner $vds]
        }
        if {$vds >= $drain} {
            bidgm::fail [format "the gate of %s at %s leaves the cascode no VDS" $cascode $corner]
        }
        dict set points $role [dict create vds [expr {$drain - $vds}] vsb $vds]
        expr {$gate - [dict get [at_density $cascode $corner $points] vgs]}
    } [namespace current]] $cascode $corner $gate $drain [dict get $devices $cascode role] [dict get $spec points]]
    return [settle [expr {$gate / 3}] $step "the VDS under $cascode at $corner"]
}

# The sink VDS or source VSD that a diode sets at a corner, and its excess over 2 / (gm/ID).
proc bidgm::size::headroom {diode cascode bottom corner} {
    variable spec
    variable corners
    variable devices
    set vcm [dict get $spec vcm]
    set drain $vcm
    if {[dict get [bidgm::lut::device [dict get $devices $diode type]] polarity] eq "p"} {
        set drain [expr {[dict get $corners $corner vdd] - $vcm}]
    }
    set gate [diode $diode $corner]
    set vds [under $cascode $corner $gate $drain]
    set points [dict get $spec points]
    dict set points [dict get $devices $bottom role] [dict create vds $vds vsb 0]
    set saturation [expr {2 / [dict get [at_density $bottom $corner $points] gmid]}]
    return [dict create gate $gate vds $vds saturation $saturation excess [expr {$vds - $saturation}]]
}

# The narrow diode, of every length of the narrow tables and 1 to bias_fingers fingers, that holds
# the device under the cascode bias_margin over 2 / (gm/ID) at every corner with the least
# excess at its worst corner. It is left in devices, and each candidate is a row of the notes.
proc bidgm::size::choose_diode {diode cascode bottom type role current names} {
    variable devices
    variable spec
    set least [dict get $spec bias_margin]
    set best ""
    foreach length [dict get $::tech::narrow l] {
        for {set count 1} {$count <= int([dict get $spec bias_fingers])} {incr count} {
            dict set devices $diode [dict create type $type w [dict get $::tech::narrow w] l $length \
                fingers $count role $role id [format %.4g $current]]
            set excesses {}
            try {
                foreach corner $names {
                    dict set excesses $corner [dict get [headroom $diode $cascode $bottom $corner] excess]
                }
            } trap BIDGM message {
                note "| $length | $count | [string repeat {- | } [llength $names]]$message |"
                continue
            }
            set low [lindex [bidgm::worst::reduce $excesses lower $names "excess of $diode"] 1]
            set high [lindex [bidgm::worst::reduce $excesses upper $names "excess of $diode"] 1]
            if {$low >= $least && ($best eq "" || $high < $highest)} {
                set best [dict get $devices $diode]
                set highest $high
            }
            note "| $length | $count | [join [lmap corner $names {format %.3f [dict get $excesses $corner]}] { | }] | [expr {$low >= $least ? "holds" : "too little at worst"}] |"
        }
    }
    if {$best eq ""} {
        bidgm::fail "no narrow diode for $diode holds $bottom $least V above 2 / (gm/ID) at every corner"
    }
    dict set devices $diode $best
    return $best
}

# Points of the bias devices and of the sources and sinks at a corner, with the outputs at VCM.
proc bidgm::size::bias_points {corner} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set n [headroom XMN3 XM7 XM9 $corner]
    set p [headroom XMP2 XM5 XM3F $corner]
    return [dict create \
        sink [dict create vds [dict get $n vds] vsb 0] \
        source [dict create vds [dict get $p vds] vsb 0] \
        ndiode [dict create vds [dict get $n gate] vsb 0] \
        pdiode [dict create vds [dict get $p gate] vsb 0] \
        pmirror [dict create vds [expr {$vdd - [dict get $n gate]}] vsb 0]]
}

# gmbs of a group, from ln(id) across the cell of the table's VSB axis that holds the group's
# point, at the group's VGS. The cells are 0.15 V wide, so this is a chord and not a tangent.
proc bidgm::size::body {group corner points} {
    variable devices
    variable tables
    set device [dict get $devices $group]
    set type [dict get $device type]
    set point [dict get $points [dict get $device role]]
    lassign [bidgm::lut::table $tables $type $corner [dict get $device l]] table
    set axis [dict get $table vsb]
    if {[llength $axis] < 2} {
        bidgm::fail "the $type table at $corner has a single VSB, so the body effect of $group cannot be read"
    }
    set vgs [dict get [at_density $group $corner $points] vgs]
    set index [lindex [bidgm::lut::locate $axis [dict get $point vsb] VSB] 0]
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    set near [read_at $type $corner [dict create vds [dict get $point vds] vsb $low] id_w \
        -L [dict get $device l] -vgs $vgs]
    set far [read_at $type $corner [dict create vds [dict get $point vds] vsb $high] id_w \
        -L [dict get $device l] -vgs $vgs]
    return [expr {[dict get $device id] * log($near / $far) / ($high - $low)}]
}

# Output resistance and fold fraction of step 7 at given bias points, with the body effect of
# both cascodes and the drain resistance of each cascode in series.
proc bidgm::size::output {corner points} {
    foreach group {XM1 XM3F XM3C XM5 XM7 XM9} {
        set figures [at_density $group $corner $points]
        set gm($group) [dict get $figures gm]
        set gds($group) [dict get $figures gds]
    }
    set gmbs5 [body XM5 $corner $points]
    set gmbs7 [body XM7 $corner $points]
    set fold [expr {$gds(XM1) + $gds(XM3F) + $gds(XM3C)}]
    set up [expr {1 / $gds(XM5) + (1 + ($gm(XM5) + $gmbs5) / $gds(XM5)) / $fold}]
    set down [expr {1 / $gds(XM7) + (1 + ($gm(XM7) + $gmbs7) / $gds(XM7)) / $gds(XM9)}]
    set cascode [expr {$gm(XM5) + $gmbs5 + $gds(XM5)}]
    return [dict create rout [expr {$up * $down / ($up + $down)}] up $up down $down \
        k [expr {$cascode / ($cascode + $fold)}] gm1 $gm(XM1) gmbs5 $gmbs5 gmbs7 $gmbs7]
}

# Both take double(), because a spec may write its numbers as integers, which expr divides
# without a remainder.
proc bidgm::size::pair_area {avt sigma} {
    return [expr {(double($avt) / $sigma) ** 2}]
}

proc bidgm::size::divider {sense cms} {
    return [expr {2.0 * $sense / (2.0 * $sense + $cms)}]
}

# STEPS
proc bidgm::size::size {} {
    variable spec
    variable corners
    variable rows
    variable devices
    set devices {}
    set names [dict keys $corners]
    set reference [expr {[dict get $spec reference_ua] * 1e-6}]
    set branch [expr {[dict get $spec branch_ua] * 1e-6}]
    set controlled [expr {[dict get $spec controlled_ua] * 1e-6}]
    set cmfb [expr {[dict get $spec cmfb_ua] * 1e-6}]
    set pbias [expr {[dict get $spec pbias_ua] * 1e-6}]
    set width $::tech::width
    set lengths [dict get $spec lengths]

    # 1. input area from the offset budget
    set avt [dict get $spec avt_n_mv_um]
    set sigma [dict get $spec input_sigma_mv]
    set area [pair_area $avt $sigma]
    set linput [dict get $lengths input]
    set fingers [expr {int(ceil($area / ($width * $linput) - 1e-9))}]
    note "## 1. Input pair area from the offset budget\n"
    note "The offset row allows [dict get $rows offset max] mV at three sigma. The pair gets sigma = $sigma mV of it."
    note "W L >= (AVT / sigma)^2 = ($avt / $sigma)^2 = [f $area] um2. With fingers of W = $width um and L = $linput um, [f [expr {$width * $linput}]] um2 each, the pair needs $fingers fingers per side ([f [expr {$fingers * $width * $linput}]] um2, sigma [f [expr {$avt / sqrt($fingers * $width * $linput)}]] mV).\n"

    # 2. gm from the UGF target with the effective load
    set target [expr {[dict get $rows ugf min] * [dict get $spec ugf_margin] * 1e6}]
    set fold [dict get $spec fold_division]
    set budget [dict get $spec cm_budget_pf]
    note "## 2. Input gm from the unity-gain frequency\n"
    note "The target is [dict get $rows ugf min] MHz times [dict get $spec ugf_margin] = [f [expr {$target / 1e6}]] MHz. A differential signal sees 2 cload from each output, plus [dict get $spec parasitic_pf] pF of parasitics, [dict get $spec sense_pf] pF of sense and $budget pF of CM capacitors (MiM, [dict get $spec mim_spread] spread at the cap corners). A fraction k = $fold of the pair's current reaches the output at the folding node, so gm1 >= 2 pi f C / k.\n"
    note "| corner | C per output (pF) | gm1 needed (uS) |"
    note "|---|---|---|"
    set needed {}
    foreach corner $names {
        set capacitance [load $corner $budget]
        dict set needed $corner [expr {2 * acos(-1) * $target * $capacitance / $fold}]
        note "| $corner | [f [expr {$capacitance * 1e12}]] | [f [expr {[dict get $needed $corner] * 1e6}] 4] |"
    }
    note ""

    # 3. current and gm/ID together under the area floor
    note "## 3. Input current at the area floor\n"
    note "The area fixes W = [expr {$fingers * $width}] um, so a current sets the density id/W, the inversion level and gm/ID at each corner. gm1 = (gm/ID) ID is taken at that density.\n"
    note "| ID (uA) | worst corner | gm1 there (uS) | needed (uS) |"
    note "|---|---|---|---|"
    set chosen ""
    set step [expr {[dict get $spec input_step_ua] * 1e-6}]
    for {set current [expr {[dict get $spec input_start_ua] * 1e-6}]} \
            {$current <= [dict get $spec input_max_ua] * 1e-6 + 1e-12} {set current [expr {$current + $step}]} {
        device XM1 nfet_01v8 input $linput $fingers $current
        set ratios {}
        foreach corner $names {
            set gm [dict get [at_density XM1 $corner] gm]
            dict set ratios $corner [expr {$gm / [dict get $needed $corner]}]
        }
        lassign [bidgm::worst::reduce $ratios lower $names "gm1 over its need"] worst ratio
        note "| [f [expr {$current * 1e6}]] | $worst | [f [expr {$ratio * [dict get $needed $worst] * 1e6}] 4] | [f [expr {[dict get $needed $worst] * 1e6}] 4] |"
        if {$ratio >= 1} {
            set chosen $current
            break
        }
    }
    if {$chosen eq ""} {
        bidgm::fail "no input current up to [dict get $spec input_max_ua] uA reaches the unity-gain target at $worst"
    }
    set input $chosen
    note "\nWe take ID = [f [expr {$input * 1e6}]] uA per side, a tail of [f [expr {2 * $input * 1e6}]] uA.\n"

    # 4. folding, cascode and sink devices
    set unit [expr {$reference}]
    set lmirror [dict get $lengths mirror_n]
    set lsource [dict get $lengths source]
    device XM2 nfet_01v8 input $linput $fingers $input
    device XM0 nfet_01v8 tail $lmirror [expr {round(2 * $input / $unit)}] [expr {2 * $input}]
    foreach group {XM9 XM10} {
        device $group nfet_01v8 sink $lmirror [expr {round($branch / $unit)}] $branch
    }
    device XMB nfet_01v8 tail $lmirror 1 $reference
    device XMN2 nfet_01v8 tail $lmirror 1 $reference
    device XMN4 nfet_01v8 tail $lmirror [expr {round($pbias / $unit)}] $pbias
    device XMC0 nfet_01v8 tail $lmirror [expr {round($cmfb / $unit)}] $cmfb
    set fixed [expr {$input + $branch - $controlled}]
    foreach group {XM3F XM4F} {
        device $group pfet_01v8 source $lsource [expr {round($fixed / $unit)}] $fixed
    }
    foreach group {XM3C XM4C} {
        device $group pfet_01v8 source $lsource [expr {round($controlled / $unit)}] $controlled
    }
    device XMP4 pfet_01v8 source $lsource [expr {round($pbias / $unit)}] $pbias
    foreach group {XMC3 XMC4} {
        device $group pfet_01v8 load $lsource [expr {round($cmfb / 2 / $unit)}] [expr {$cmfb / 2}]
    }
    note "## 4. Mirrors, cascodes and sinks\n"
    note "Every mirrored current is a whole number of unit fingers of [f [expr {$unit * 1e6}]] uA: nfet W = $width um, L = $lmirror um (reference diode XMB, tail, sinks, bias and CMFB tails) and pfet W = $width um, L = $lsource um (sources, VBP diode, CMFB loads). The mirror ratios are then exact finger counts."
    note "The PMOS source carries ID + Ibranch = [f [expr {($input + $branch) * 1e6}]] uA, of which [f [expr {$controlled * 1e6}]] uA is controlled by the CMFB.\n"

    foreach {role type length groups} [list pcascode pfet_01v8 [dict get $lengths pcascode] {XM5 XM6} \
            ncascode nfet_01v8 [dict get $lengths ncascode] {XM7 XM8}] {
        set gmid [dict get $spec gmid $role]
        set density [read_lut $type tt $role id_w -L $length -gmid $gmid]
        set count [expr {max(1, round($branch / ($density * $width)))}]
        note "The $role devices run at gm/ID = $gmid S/A at tt, id/W = [f [expr {$density * 1e6}]] uA/um, so [f [expr {$branch * 1e6}]] uA needs W = [f [expr {$branch / $density}]] um: $count fingers."
        foreach group $groups {
            device $group $type $role $length $count $branch
        }
        set each [expr {$branch / $count}]
        if {$role eq "pcascode"} {
            device XMP4C $type $role $length [expr {max(1, round($pbias / $each))}] $pbias
            foreach group {XMC3C XMC4C} {
                device $group $type $role $length [expr {max(1, round($cmfb / 2 / $each))}] [expr {$cmfb / 2}]
            }
        } else {
            device XMN4C $type $role $length [expr {max(1, round($pbias / $each))}] $pbias
            device XMBC $type $role $length [expr {max(1, round($reference / $each))}] $reference
        }
    }
    set lcmfb [dict get $lengths cmfb]
    set density [read_lut nfet_01v8 tt cmfb id_w -L $lcmfb -gmid [dict get $spec gmid cmfb]]
    set count [expr {max(1, round($cmfb / 2 / ($density * $width)))}]
    foreach group {XMC1 XMC2} {
        device $group nfet_01v8 cmfb $lcmfb $count [expr {$cmfb / 2}]
    }
    note "The CMFB pair runs at gm/ID = [dict get $spec gmid cmfb] S/A at tt: [f [expr {$cmfb / 2 * 1e6}]] uA needs $count finger(s).\n"

    # cascode bias diodes
    set vcm [dict get $spec vcm]
    set narrow [dict get $::tech::narrow w]
    set least [dict get $spec bias_margin]
    set most [expr {int([dict get $spec bias_fingers])}]
    note "### Cascode bias\n"
    note "VBNC and VBPC come from diodes of W = $narrow um fingers at the reference current, read from the narrow tables. With the outputs at VCM = $vcm V, the diode's VGS less the cascode's VGS, with its body effect, is the VDS of the sink or the VSD of the source. The diode is the one among L = [join [dict get $::tech::narrow l] {, }] um and 1 to $most fingers that holds the sink or source at least $least V above 2 / (gm/ID) at every corner, with the least excess at its worst corner. XMP3 repeats XMP2 and feeds XMN3.\n"
    foreach {diode cascode bottom type role} {XMN3 XM7 XM9 nfet_01v8 ndiode XMP2 XM5 XM3F pfet_01v8 pdiode} {
        note "Excess of $bottom over 2 / (gm/ID) (V) with $diode:\n"
        note "| L (um) | fingers | [join $names { | }] | |"
        note "|---|---|[string repeat ---| [llength $names]]---|"
        set best [choose_diode $diode $cascode $bottom $type $role $reference $names]
        note "\n$diode gets [dict get $best fingers] finger(s) of W = $narrow um, L = [dict get $best l] um.\n"
    }
    dict set devices XMP3 [dict replace [dict get $devices XMP2] role pmirror]
    set biases {}
    foreach corner $names {
        dict set biases $corner [bias_points $corner]
    }

    note "Headroom with the outputs at VCM, from VDSAT about 2 / (gm/ID) at the density of each device and the VDS that the bias sets. An output stays in saturation from VDS9 + VDSAT7 to VDD - VSD3 - VDSAT5. The last column is the differential swing, peak to peak, over which both outputs stay there while they swing about VCM:\n"
    note "| corner | VDD | VDSAT 3F + 5 | VDSAT 9 + 7 | sum | VSD3 | VDS9 | bottom | top | swing |"
    note "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $names {
        set points [dict merge [dict get $spec points] [dict get $biases $corner]]
        set saturation {}
        foreach group {XM3F XM5 XM9 XM7} {
            dict set saturation $group [expr {2 / [dict get [at_density $group $corner $points] gmid]}]
        }
        set top [expr {[dict get $saturation XM3F] + [dict get $saturation XM5]}]
        set bottom [expr {[dict get $saturation XM9] + [dict get $saturation XM7]}]
        set vdd [dict get $corners $corner vdd]
        set low [expr {[dict get $points sink vds] + [dict get $saturation XM7]}]
        set high [expr {$vdd - [dict get $points source vds] - [dict get $saturation XM5]}]
        set swing [expr {4 * min($high - $vcm, $vcm - $low)}]
        note "| $corner | $vdd | [format %.3f $top] | [format %.3f $bottom] | [format %.3f [expr {$top + $bottom}]] | [format %.3f [dict get $points source vds]] | [format %.3f [dict get $points sink vds]] | [format %.3f $low] | [format %.3f $high] | [format %.2f $swing] |"
    }
    note ""

    # 5. output resistance and sense resistors
    set gain [expr {10 ** ([dict get $spec gain_target_db] / 20.0)}]
    set segment [expr {[dict get $spec segment_kohm] * 1e3}]
    note "## 5. Output resistance and sense resistors\n"
    note "Rout = (gm5/gds5) / (gds1 + gds3F + gds3C) in parallel with (gm7/gds7) / gds9, all at the density of each device. The sense resistors load the outputs, so A = gm1 (Rout || Rs). The target is [dict get $spec gain_target_db] dB, [expr {[dict get $spec gain_target_db] - [dict get $rows dc_gain min]}] dB above the row, with the body of each segment at [dict get $spec tempco_hot] of its value at 125 C and the sheet resistance [dict get $spec sheet_spread] off at the res corners.\n"
    note "| corner | Rout (Mohm) | gm1 (uS) | segment (kohm) | Rs for the gain (Mohm) |"
    note "|---|---|---|---|---|"
    set segments 1
    foreach corner $names {
        lassign [rout $corner] resistance
        set gm1 [dict get [at_density XM1 $corner] gm]
        set parallel [expr {$gain / $gm1}]
        if {$resistance <= $parallel} {
            bidgm::fail [format "Rout of %.3g Mohm at %s is below the %.3g Mohm that the gain target needs" \
                [expr {$resistance / 1e6}] $corner [expr {$parallel / 1e6}]]
        }
        set required [expr {1 / (1 / $parallel - 1 / $resistance)}]
        set hot [expr {[dict get $corners $corner temp] >= 100 ? [dict get $spec tempco_hot] : 1.0}]
        set each [expr {$segment * [sheet_factor $corner] * $hot}]
        set floor [expr {[dict get $spec rsense_over_rout] * $resistance}]
        set segments [expr {max($segments, int(ceil(max($required, $floor) / $each)))}]
        note "| $corner | [f [expr {$resistance / 1e6}]] | [f [expr {$gm1 * 1e6}] 4] | [f [expr {$each / 1e3}]] | [f [expr {$required / 1e6}]] |"
    }
    note "\nRs is also kept at [dict get $spec rsense_over_rout] Rout or more, so that the gain does not rest on the resistor's spread. Each side gets $segments segments of [dict get $spec segment_l_um] um, [f [expr {$segments * $segment / 1e6}]] Mohm at nominal sheet resistance.\n"
    dict set devices XRSP [dict create type res_xhigh_po_0p35 w 0.35 l [dict get $spec segment_l_um] segments $segments role sense]
    dict set devices XRSN [dict get $devices XRSP]

    # 6. CMFB devices and CM capacitors
    set sense [dict get $spec sense_pf]
    set alpha [divider $sense [dict get $spec cms_pf]]
    set ratio [expr {double([dict get $devices XM3C fingers]) / [dict get $devices XMC4 fingers]}]
    set fcm [expr {[dict get $spec cm_ugf_mhz] * 1e6}]
    set cm 0
    note "## 6. Common-mode loop\n"
    note "f_cm = (Ictrl/Idiode) (gm_cmfb/2) alpha / (2 pi Cout), with Ictrl/Idiode = [f $ratio] (finger counts), alpha = 2 Cs / (2 Cs + C_CMS) = [f $alpha] and Cout = Ccm + [dict get $spec cm_other_pf] pF. The target is at most [dict get $spec cm_ugf_mhz] MHz at every corner.\n"
    note "| corner | gm_cmfb (uS) | Ccm needed (pF) |"
    note "|---|---|---|"
    foreach corner $names {
        set gm [dict get [at_density XMC1 $corner] gm]
        set required [expr {($ratio * $gm / 2 * $alpha / (2 * acos(-1) * $fcm)) * 1e12 / [mim_factor $corner]
            - [dict get $spec cm_other_pf]}]
        set cm [expr {max($cm, $required)}]
        note "| $corner | [f [expr {$gm * 1e6}]] | [f $required] |"
    }
    set units [expr {int([dict get $spec cm_units])}]
    set density [dict get $spec mim_ff_um2]
    set side [expr {ceil(sqrt($cm * 1e3 / $units / $density) * 20) / 20.0}]
    set cm [expr {$units * $side * $side * $density / 1e3}]
    if {$cm > $budget + 1e-9} {
        bidgm::fail [format "the CM capacitors need %.3g pF per output, above the %.3g pF of the load budget" $cm $budget]
    }
    set sensew [expr {ceil(sqrt($sense * 1e3 / $density) * 20) / 20.0}]
    note "\nEach output gets $units MiM units of $side x $side um, [f $cm] pF, inside the $budget pF of step 2. Each sense capacitor is $sensew x $sensew um.\n"
    foreach group {XCCP XCCN} {
        dict set devices $group [dict create type cap_mim_m3_1 w $side l $side units $units role cm_cap]
    }
    foreach group {XCSP XCSN} {
        dict set devices $group [dict create type cap_mim_m3_1 w $sensew l $sensew role sense_cap]
    }
    dict for {group geometry} [dict get $spec fixed] {
        dict set devices $group [dict merge $geometry {role fixed}]
    }

    # 7. predictions per corner
    set supply [expr {2 * ($input + $branch) + 2 * $reference + $pbias + $cmfb + $reference}]
    note "## 7. Predictions\n"
    note "Each device's gm is gm/ID at its density times its current, which the mirrors hold at every corner. The unity-gain frequency follows step 3 with the drawn CM capacitors. The supply current is 2 (ID + Ibranch) + two bias branches + VBP branch + CMFB + reference = [f [expr {$supply * 1e6}] 4] uA at every corner.\n"
    note "The gain is k gm1 (Rout || Rs) with the sense resistors at the sheet resistance of the corner as ngspice has it (no temperature coefficient). Unlike step 5, it reads the pair and the cascodes at the bias points of each corner, with the folding nodes one source VSD of the cascode bias below VDD, the sinks at their VDS of the cascode bias, the inputs and outputs at $vcm V and the tail one VGS1 below them. The cascodes' body effect (gmbs from the tables' VSB steps) enters Rout and the fold fraction:\n"
    note "- Rout = \[ro5 + (ro1 || ro3) (1 + (gm5 + gmbs5) ro5)\] || \[ro7 + ro9 (1 + (gm7 + gmbs7) ro7)\]"
    note "- k = (gm5 + gmbs5 + gds5) / (gm5 + gmbs5 + gds5 + gds1 + gds3)\n"
    note "| corner | VDS1 | VSB1 | VSD5 | VBS5 | VDS7 | VSB7 | gm1 (uS) | gmbs5 (uS) | gmbs7 (uS) | k |"
    note "|---|---|---|---|---|---|---|---|---|---|---|"
    set stages {}
    foreach corner $names {
        set points [corner_points $corner $vcm [dict get $biases $corner]]
        set stage [output $corner $points]
        dict set stages $corner $stage
        set row "| $corner |"
        foreach role {input pcascode ncascode} {
            append row " [format %.3f [dict get $points $role vds]] | [format %.3f [dict get $points $role vsb]] |"
        }
        note "$row [f [expr {[dict get $stage gm1] * 1e6}] 4] | [f [expr {[dict get $stage gmbs5] * 1e6}]] | [f [expr {[dict get $stage gmbs7] * 1e6}]] | [format %.3f [dict get $stage k]] |"
    }
    note ""
    note "| corner | Rout (Mohm) | Rs (Mohm) | gain (dB) | gm1, spec point (uS) | C (pF) | UGF (MHz) |"
    note "|---|---|---|---|---|---|---|"
    set predictions {}
    foreach corner $names {
        set bias [dict get $biases $corner]
        set held [dict merge [dict get $spec points] [dict remove $bias sink source]]
        set gms {}
        dict for {group device} $devices {
            if {[dict get $device role] ni {fixed sense cm_cap sense_cap}} {
                dict set gms $group [format %.4g [dict get [at_density $group $corner $held] gm]]
            }
        }
        set gm1 [dict get $gms XM1]
        set stage [dict get $stages $corner]
        set resistance [dict get $stage rout]
        set rs [expr {$segments * $segment * [sheet_factor $corner]}]
        set parallel [expr {$resistance * $rs / ($resistance + $rs)}]
        set gaindb [expr {20 * log10([dict get $stage k] * [dict get $stage gm1] * $parallel)}]
        set capacitance [load $corner $cm]
        set ugf [expr {$fold * $gm1 / (2 * acos(-1) * $capacitance)}]
        dict set predictions $corner [dict create gm $gms gain_db [format %.4g $gaindb] \
            ugf_mhz [format %.4g [expr {$ugf / 1e6}]] idd_ua [format %.4g [expr {$supply * 1e6}]] \
            vds_sink_v [format %.3f [dict get $bias sink vds]] vsd_source_v [format %.3f [dict get $bias source vds]]]
        note "| $corner | [f [expr {$resistance / 1e6}]] | [f [expr {$rs / 1e6}]] | [f $gaindb 4] | [f [expr {$gm1 * 1e6}] 4] | [f [expr {$capacitance * 1e12}]] | [f [expr {$ugf / 1e6}]] |"
    }
    note ""

    set nodes {}
    set vgs1 [dict get [at_density XM1 tt] vgs]
    dict set nodes TAIL [format %.3f [expr {$vcm - $vgs1}]]
    dict set nodes VBP [format %.3f [expr {[dict get $corners tt vdd] - [dict get [at_density XM3F tt] vgs]}]]
    dict set nodes IBIAS [format %.3f [dict get [at_density XMB tt] vgs]]
    set bias [dict get $biases tt]
    dict set nodes VBNC [format %.3f [dict get $bias ndiode vds]]
    dict set nodes VBPC [format %.3f [expr {[dict get $corners tt vdd] - [dict get $bias pdiode vds]}]]
    set currents {}
    foreach {name value} [list input $input tail [expr {2 * $input}] branch $branch controlled $controlled \
            cmfb $cmfb pbias $pbias reference $reference supply $supply] {
        dict set currents $name [format %.4g $value]
    }
    return [list $currents $nodes $predictions]
}

# OUTPUT
# The .par and, beside it, the equations and both netlists.
proc bidgm::size::outputs {out} {
    set folder [file dirname $out]
    return [list $out [file join $folder ota_equations.md] [file join $folder fdota_core.spice] \
        [file join $folder fdota.spice]]
}

# Every output must be replaceable before the sizing starts, and none may be one of the inputs.
proc bidgm::size::check_out {out inputs} {
    if {[string index $out end] eq "/"} {
        bidgm::fail "-out $out names a folder, not a .par"
    }
    set paths [outputs $out]
    set normal [lmap path $paths {file normalize $path}]
    if {[llength [lsort -unique $normal]] < [llength $normal]} {
        bidgm::fail "-out $out has the name of a file that size writes beside it"
    }
    foreach input $inputs {
        set index [lsearch -exact $normal [file normalize $input]]
        if {$index >= 0} {
            bidgm::fail "[lindex $paths $index] would overwrite the input $input"
        }
    }
    set folder [file dirname $out]
    set existing $folder
    while {![file exists $existing]} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        bidgm::fail "cannot write $out: $existing is not a folder"
    }
    if {![file writable $existing]} {
        bidgm::fail "cannot write $out: $existing is not writable"
    }
    foreach path $paths {
        if {[file isdirectory $path]} {
            bidgm::fail "cannot write $path: it is a folder"
        }
        if {[file exists $path] && ![file writable $path]} {
            bidgm::fail "cannot write $path: it is read-only"
        }
    }
}

proc bidgm::size::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set handle [open $temporary w]
    try {
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
    return $temporary
}

# Writes each text of files ({path text ...}) beside its path and then renames them all in. On a
# failure the temporary files are removed and every file already replaced is put back, so that
# the outputs stay those of one run.
proc bidgm::size::install {files} {
    set staged {}
    set saved {}
    set moved {}
    try {
        foreach {path text} $files {
            set current $path
            lappend staged [write_atomic $path $text] $path
        }
        foreach {temporary path} $staged {
            set current $path
            if {[file isfile $path]} {
                file copy -force $path $path.[pid].old
                lappend saved $path
            }
        }
        foreach {temporary path} $staged {
            set current $path
            if {[file isdirectory $path]} {
                error "it is a folder"
            }
            file rename -force $temporary $path
            lappend moved $path
        }
    } on error {message} {
        foreach path $moved {
            if {$path in $saved} {
                catch {file rename -force $path.[pid].old $path}
            } else {
                catch {file delete $path}
            }
        }
        foreach {path text} $files {
            catch {file delete $path.[pid].tmp $path.[pid].old}
        }
        bidgm::fail "cannot write $current: $message"
    }
    foreach path $saved {
        file delete $path.[pid].old
    }
}

proc bidgm::size::par_text {specpath names currents nodes predictions} {
    variable devices
    set text "bidgm-par 1\nspec $specpath\ncorners [list $names]\ndevices \{\n"
    dict for {group device} $devices {
        append text "    $group [list $device]\n"
    }
    append text "\}\ncurrents [list $currents]\nnodes [list $nodes]\npredictions \{\n"
    dict for {corner values} $predictions {
        append text "    $corner [list $values]\n"
    }
    append text "\}\n"
    return $text
}

# The sized netlists keep the hand cell's topology and port order: each group of cells/fdota_core.spice
# is written with the sizes of the .par, a MOS finger per instance. A group drawn as one bare instance
# in the template keeps its bare name while it has one finger, so that the hand cell's probes still find it.
proc bidgm::size::netlists {par template} {
    set devices [dict get $par devices]
    set lines [split [bidgm::read_text $template "cannot read the template $template"] \n]
    set source [expr {[dict exists $par spec] ? [dict get $par spec] : "a .par"}]
    set core "* fdota_core sized by bidgm size fdota from $source\n"
    set written {}
    foreach line $lines {
        if {[regexp {^\.subckt|^\.ends} $line]} {
            append core $line \n
            continue
        }
        if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set group $name
        regexp {^(XM[^_]+)_\d+$} $name -> group
        regexp {^(XRS[PN])\d+$} $name -> group
        regexp {^(XCC[PN])\d+$} $name -> group
        if {$group in $written} {
            continue
        }
        lappend written $group
        if {![dict exists $devices $group]} {
            bidgm::fail "the .par has no device $group"
        }
        set device [dict get $devices $group]
        set words [lsearch -all -inline -not -glob $rest *=*]
        set model [lindex $words end]
        set nodes [lrange $words 0 end-1]
        switch -glob -- $group {
            XRS? {
                set count [dict get $device segments]
                set prefix [string range $group 3 end]
                set first [lindex $nodes 0]
                set last CMS
                for {set index 1} {$index <= $count} {incr index} {
                    set from [expr {$index == 1 ? $first : "RS$prefix[expr {$index - 1}]"}]
                    set to [expr {$index == $count ? $last : "RS$prefix$index"}]
                    append core "$group$index $from $to [lindex $nodes end] $model L=[dict get $device l]\n"
                }
            }
            XCC? {
                for {set index 1} {$index <= [dict get $device units]} {incr index} {
                    append core "$group$index [join $nodes] $model W=[dict get $device w] L=[dict get $device l]\n"
                }
            }
            XC* {
                append core "$group [join $nodes] $model W=[dict get $device w] L=[dict get $device l]\n"
            }
            default {
                set count [dict get $device fingers]
                for {set index 1} {$index <= $count} {incr index} {
                    set instance [expr {$count == 1 && $name eq $group ? $group : "${group}_$index"}]
                    append core "$instance [join $nodes] $model L=[dict get $device l] W=[dict get $device w]\n"
                }
            }
        }
    }
    foreach group [dict keys $devices] {
        if {$group ni $written} {
            bidgm::fail "the template has no device $group of the .par"
        }
    }
    set top "* fdota sized by bidgm size fdota: fdota_core with the CMFB loop closed\n\n.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS\nXCORE VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMC fdota_core\n.ends fdota\n"
    return [list $core $top]
}

proc bidgm::size::main {arguments} {
    variable spec
    variable corners
    variable rows
    variable tables
    variable lines
    set arguments [lassign $arguments block]
    switch -- $block {
        fdota {}
        ctia {
            bidgm::fail "the CTIA sizing is not built yet (size fdota sizes the OTA)"
        }
        "" {
            bidgm::fail "name a block: fdota (the OTA) or ctia (the CTIA channel, not built yet)"
        }
        default {
            bidgm::fail "unknown block '$block' (blocks: fdota, ctia)"
        }
    }
    lassign [bidgm::options $arguments {-spec {} -out {} -limits {} -dir {}}] options positional
    dict with options {}
    if {[llength $positional]} {
        bidgm::fail "unexpected word '[lindex $positional 0]'"
    }
    if {${-spec} eq "" || ${-out} eq ""} {
        bidgm::fail "size fdota needs -spec FILE and -out FILE.par"
    }
    set root [bidgm::root]
    set limits [expr {${-limits} eq "" ? [file join $root signoff ota.limits.toml] : ${-limits}}]
    set tables [expr {${-dir} eq "" ? [file join $root build lut] : ${-dir}}]
    set template [file join $root cells fdota_core.spice]
    check_out ${-out} [list ${-spec} $limits $template]

    bidgm::lut::tech
    set spec [read_spec ${-spec}]
    lassign [read_limits $limits] corners rows
    check_rows ${-spec} $spec $rows
    foreach corner [dict keys $corners] {
        foreach device {nfet_01v8 pfet_01v8} {
            foreach kind {main narrow} {
                set path [bidgm::lut::path $tables $device $corner $kind]
                if {![file exists $path]} {
                    bidgm::fail "no table for $device at $corner ($path); bidgm lut build makes it"
                }
            }
        }
    }
    check_lengths ${-spec} $spec $tables [dict keys $corners]

    set lines [list "# fdota sizing equations\n" "Written by bidgm size fdota from ${-spec} and $limits; the lookup tables are in $tables.\n"]
    lassign [size] currents nodes predictions
    set text [par_text ${-spec} [dict keys $corners] $currents $nodes $predictions]
    set par [dict create]
    foreach {key value} $text {
        dict set par $key $value
    }
    lassign [netlists $par $template] core top

    set paths [outputs ${-out}]
    install [list [lindex $paths 0] $text [lindex $paths 1] [join $lines \n]\n [lindex $paths 2] $core [lindex $paths 3] $top]
    puts "size: [join $paths {, }]"
    return 0
}
