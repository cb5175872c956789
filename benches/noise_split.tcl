# Fills the device groups of benches/noise_split.sp with the instances of a cell netlist:
# tclsh benches/noise_split.tcl TEMPLATE CELL.spice OUT.sp

set groups {
    pair       {XM1 XM2}
    tail       {XM0}
    fixed      {XM3F XM4F}
    controlled {XM3C XM4C}
    pcascode   {XM5 XM6}
    ncascode   {XM7 XM8}
    sink       {XM9 XM10}
    bias_n     {XMB XMBC XMN2 XMN3 XMN4 XMN4C}
    bias_p     {XMP2 XMP3 XMP4 XMP4C}
    cmfb_n     {XMC1 XMC2 XMC0}
    cmfb_p     {XMC3 XMC3C XMC4 XMC4C}
    resistor   {XRSP XRSN}
}

proc fail {message} {
    puts stderr "noise_split.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: tclsh benches/noise_split.tcl TEMPLATE CELL.spice OUT.sp"
}
lassign $argv template cell out

# INSTANCES
# MOS fingers are GROUP_k or GROUP, resistor segments GROUPk.
set members {}
set found 0
foreach line [split [slurp $cell] \n] {
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    if {[string match XM* $name]} {
        regexp {^(.*?)(_\d+)?$} $name -> base
    } elseif {[string match XR* $name]} {
        regexp {^(.*?)\d*$} $name -> base
    } else {
        continue
    }
    incr found
    set placed 0
    dict for {group bases} $groups {
        if {$base in $bases} {
            dict lappend members $group [string tolower $name]
            set placed 1
        }
    }
    if {!$placed} {
        fail "$name of $cell is in no group"
    }
}
if {$found == 0} {
    fail "$cell has no transistors or resistors"
}

# DECK
set text [slurp $template]
dict for {group bases} $groups {
    if {![dict exists $members $group]} {
        fail "$cell has no instance of group $group"
    }
    if {[string first @$group@ $text] < 0} {
        fail "$template has no @$group@"
    }
    set text [string map [list @$group@ [dict get $members $group]] $text]
}
if {[regexp {@\w+@} $text placeholder]} {
    fail "$template has the unknown group $placeholder"
}
set handle [open $out.new w]
puts -nonewline $handle $text
close $handle
file rename -force $out.new $out
