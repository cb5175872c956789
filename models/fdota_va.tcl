#!/usr/bin/env tclsh
# Usage: tclsh models/fdota_va.tcl SPEC_DIR OUT.va, with the spec folder of a sign-off run
# (build/signoff/ota/spec).

package require sha256

namespace eval fdota_va {
    # name, row of values.csv, unit
    variable rows {
        dc_gain_db    dc_gain          dB
        ugf_mhz       ugf              MHz
        dm_pm_deg     dm_phase_margin  deg
        idd_ua        supply_current   uA
    }
    # name, log under SPEC_DIR
    variable logs {
        dm_ugf_mhz   loop/tt/run.log
        cm_t0_db     loop/tt/run.log
        cm_ugf_mhz   loop/tt/run.log
        vocm_err_mv  op/tt/command.log
        vd_max       swing/tt/run.log
        vd_min       swing/tt/run.log
    }
    variable deck ac/tt/run.sp

    # Fixed parts of the model that no bench figure sets
    variable fixed {
        vsoft   0.02    gclamp  0.01
        gcm     1e-3    vbias   0.631
    }
    variable iterations 100
}

proc fdota_va::fail {message} {
    return -code error -errorcode FDOTA_VA $message
}

proc fdota_va::read_text {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc fdota_va::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where is '$text', not a number"
    }
    return [expr {double($text)}]
}

# SPICE values such as 5u, 2e-12 or 1.8
proc fdota_va::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> value suffix]
            && [string is double -strict $value]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$value * $scale}]
    }
    fail "$where is '$text', not a number"
}

# READERS
# The tt figure of each row of rows {NAME ROW UNIT ...}, checked against its unit.
proc fdota_va::read_values {path rows} {
    set lines [split [string trim [read_text $path]] \n]
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column {row where value unit} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            fail "$path has no $column column"
        }
    }
    set wanted [lmap {name row unit} $rows {set row}]
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        set row [lindex $fields $index(row)]
        if {[lindex $fields $index(where)] ne "tt" || $row ni $wanted} {
            continue
        }
        if {[dict exists $found $row]} {
            fail "$path has more than one tt row of $row"
        }
        dict set found $row [list [lindex $fields $index(value)] [lindex $fields $index(unit)]]
    }
    set figures {}
    foreach {name row unit} $rows {
        if {![dict exists $found $row]} {
            fail "$path has no tt row of $row"
        }
        lassign [dict get $found $row] value given
        if {$given ne $unit} {
            fail "$path gives $row at tt in '$given', not $unit"
        }
        dict set figures $name [number $value "$row at tt in $path"]
    }
    return $figures
}

# One 'name = value' line of an ngspice log, with or without a meas 'at=' tail.
proc fdota_va::log_figure {path name} {
    return [text_figure [read_text $path] $path $name]
}

proc fdota_va::text_figure {text path name} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)(?:\\s+at=\\s*\\S+)?\\s*\$" $text]
    if {[llength $found] == 0} {
        fail "$path holds no $name"
    }
    if {[llength $found] > 2} {
        fail "$path holds more than one $name"
    }
    return [number [lindex $found 1] "$name in $path"]
}

# One setting of a bench deck, which may be repeated but never changed.
proc fdota_va::deck_setting {text path pattern name} {
    set values [lsort -unique [lmap {line value} [regexp -all -inline -line -nocase $pattern $text] {set value}]]
    if {[llength $values] == 0} {
        fail "$path sets no $name"
    }
    if {[llength $values] > 1} {
        fail "$path sets $name to [join $values { and }]"
    }
    return [spice_number [lindex $values 0] "$name in $path"]
}

proc fdota_va::read_deck {path} {
    set text [read_text $path]
    dict set settings vdd    [deck_setting $text $path {^\.param\s+vdd\s*=\s*(\S+)\s*$} vdd]
    dict set settings cload  [deck_setting $text $path {^\.param\s+cload\s*=\s*(\S+)\s*$} cload]
    dict set settings temp   [deck_setting $text $path {^\.temp\s+(\S+)\s*$} .temp]
    dict set settings vcm    [deck_setting $text $path {^VCM\s+vcm\s+0\s+(?:dc\s+)?(\S+)\s*$} VCM]
    dict set settings ibias  [deck_setting $text $path {^IBIAS\s+vdd\s+ibias\s+(?:dc\s+)?(\S+)\s*$} IBIAS]
    return $settings
}

proc fdota_va::read_run {dir} {
    variable rows
    variable logs
    variable deck
    set figures [read_values [file join $dir values.csv] $rows]
    foreach {name log} $logs {
        dict set figures $name [log_figure [file join $dir $log] $name]
    }
    set figures [dict merge $figures [read_deck [file join $dir $deck]]]
    set loop_cload [dict get [read_deck [file join $dir loop/tt/run.sp]] cload]
    if {$loop_cload != [dict get $figures cload]} {
        fail "the ac and loop decks of $dir load the outputs differently ([dict get $figures cload] and $loop_cload F)"
    }
    return $figures
}

# PARAMETERS
# The differential loop T = a0/((1 + s/p1)(1 + s/p2)) is solved for both poles from its
# crossing and margin. The second pole is internal and the same on both benches. Only the
# first pole moves, because the loop bench adds the inputs to the load.
proc fdota_va::parameters {figures} {
    variable fixed
    variable iterations
    set pi [expr {acos(-1)}]
    dict with figures {}

    if {$dc_gain_db <= 0} {
        fail "a DC gain of $dc_gain_db dB gives no amplifier"
    }
    if {$dm_pm_deg <= 0 || $dm_pm_deg >= 90} {
        fail "a DM phase margin of $dm_pm_deg deg leaves no second pole below the crossing"
    }
    if {$dm_ugf_mhz <= 0 || $dm_ugf_mhz > $ugf_mhz} {
        fail "the loop bench's DM crossing of $dm_ugf_mhz MHz must lie above 0 and at or below the ac bench's $ugf_mhz MHz"
    }
    if {$cm_t0_db <= 0 || $cm_ugf_mhz <= 0} {
        fail "a CM loop gain of $cm_t0_db dB crossing at $cm_ugf_mhz MHz never crosses unity"
    }
    if {!($vd_min < 0 && $vd_max > 0)} {
        fail "the swing limits $vd_min and $vd_max V do not enclose 0 V"
    }
    if {$cload <= 0 || $ibias <= 0} {
        fail "the ac deck's load $cload F and reference $ibias A must both be positive"
    }
    if {$idd_ua * 1e-6 <= $ibias} {
        fail "a supply current of $idd_ua uA leaves nothing beside the $ibias A reference"
    }

    set a0 [expr {pow(10.0, $dc_gain_db / 20.0)}]
    set margin [expr {$dm_pm_deg * $pi / 180.0}]
    set w_loop [expr {2 * $pi * $dm_ugf_mhz * 1e6}]
    set w_ac [expr {2 * $pi * $ugf_mhz * 1e6}]

    set first [expr {$pi / 2}]
    for {set count 0} {$count < $iterations} {incr count} {
        set p2 [expr {$w_loop / tan($pi - $margin - $first)}]
        set magnitude [expr {$a0 / sqrt(1 + pow($w_loop / $p2, 2))}]
        if {$magnitude <= 1} {
            fail "a DC gain of $dc_gain_db dB cannot cross at $dm_ugf_mhz MHz with a $dm_pm_deg deg margin"
        }
        set p1_loop [expr {$w_loop / sqrt($magnitude * $magnitude - 1)}]
        set next [expr {atan($w_loop / $p1_loop)}]
        set step [expr {abs($next - $first)}]
        set first $next
        if {$step < 1e-12} {
            break
        }
    }
    if {$step >= 1e-12} {
        fail "the DM poles did not settle in $iterations steps"
    }
    set magnitude [expr {$a0 / sqrt(1 + pow($w_ac / $p2, 2))}]
    if {$magnitude <= 1} {
        fail "a DC gain of $dc_gain_db dB cannot cross at $ugf_mhz MHz"
    }
    set p1 [expr {$w_ac / sqrt($magnitude * $magnitude - 1)}]

    set cm_t0 [expr {pow(10.0, $cm_t0_db / 20.0)}]
    set ro [expr {1.0 / ($p1 * $cload)}]
    return [dict merge [dict create \
        a0        $a0 \
        gm        [expr {$a0 / $ro}] \
        fp2       [expr {$p2 / (2 * $pi)}] \
        cin       [expr {2 * $cload * ($p1 / $p1_loop - 1)}] \
        vd_max    $vd_max \
        vd_min    $vd_min \
        cm_t0     $cm_t0 \
        cm_ugf    [expr {$cm_ugf_mhz * 1e6}] \
        vocm_open [expr {$vcm + 1e-3 * $vocm_err_mv * (1 + $cm_t0)}] \
        iq        [expr {$idd_ua * 1e-6 - $ibias}] \
        ibias     $ibias] $fixed]
}

# MODEL TEXT
proc fdota_va::declarations {parameters list} {
    set lines {}
    foreach {name comment} $list {
        lappend lines [format "    parameter real %-9s = %-15s // %s" \
            $name "[format %.8g [dict get $parameters $name]];" $comment]
    }
    return [join $lines \n]
}

proc fdota_va::render {dir figures parameters} {
    set digest [string range [sha2::sha256 -hex -filename [file join $dir values.csv]] 0 15]
    dict with figures {}
    set differential [declarations $parameters [list \
        a0        "DC gain, $dc_gain_db dB" \
        gm        "S, UGF $ugf_mhz MHz on the ac bench load" \
        fp2       "Hz, DM phase margin $dm_pm_deg deg" \
        cin       "F to VSS on each input, loop UGF $dm_ugf_mhz MHz" \
        vd_max    "V, swing bench top" \
        vd_min    "V, swing bench bottom" \
        vsoft     "V, knee width of the swing limits" \
        gclamp    "S, beyond the swing limits"]]
    set common [declarations $parameters [list \
        cm_t0     "$cm_t0_db dB" \
        cm_ugf    "Hz" \
        vocm_open "V, output CM error $vocm_err_mv mV at VCM $vcm V" \
        gcm       "S, output CM drive"]]
    set supply [declarations $parameters [list \
        iq        "A, $idd_ua uA from VDD with the reference" \
        ibias     "A" \
        vbias     "V on IBIAS at ibias"]]
    return [string map [list @DIR@ $dir @DIGEST@ $digest \
        @DIFFERENTIAL@ $differential @COMMON@ $common @SUPPLY@ $supply] \
{// Written by models/fdota_va.tcl from the tt figures of the sign-off run in @DIR@ (values.csv sha256 @DIGEST@...); do not edit.
`include "constants.vams"
`include "disciplines.vams"

module fdota(VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS;
    electrical fold, cmf;

    // DIFFERENTIAL PATH
@DIFFERENTIAL@

    // COMMON-MODE LOOP
@COMMON@

    // SUPPLY AND REFERENCE
@SUPPLY@

    real ro, wcm, vod, voc, over, under, control;

    analog begin
        ro = a0 / gm;
        wcm = 2 * `M_PI * cm_ugf / sqrt(cm_t0 * cm_t0 - 1);

        // second pole
        I(fold, VSS) <+ V(fold, VSS) - V(INP, INN);
        I(fold, VSS) <+ ddt(V(fold, VSS)) / (2 * `M_PI * fp2);

        // Differential output: gm into ro between the outputs, the load setting the first pole.
        // The swing limits are softplus knees, so the derivatives stay continuous.
        vod = V(OUTP, OUTN);
        over = (vod - vd_max) / vsoft;
        under = (vd_min - vod) / vsoft;
        if (over > 0)
            over = over + ln(1 + exp(-over));
        else
            over = ln(1 + exp(over));
        if (under > 0)
            under = under + ln(1 + exp(-under));
        else
            under = ln(1 + exp(under));
        I(OUTP, OUTN) <+ vod / ro - gm * V(fold, VSS) + gclamp * vsoft * (over - under);

        // The CM loop is first order, T0/(1 + s/wcm) with the measured T0 and crossing.
        // VCM enters only at the loop's input, as in the circuit, so the output CM follows
        // it by T0/(1 + T0) and sits at VCM plus the run's error at the run's VCM.
        voc = (V(OUTP, VSS) + V(OUTN, VSS)) / 2;
        I(cmf, VSS) <+ V(cmf, VSS) - (V(VCM, VSS) - voc);
        I(cmf, VSS) <+ ddt(V(cmf, VSS)) / wcm;
        control = vocm_open + cm_t0 * V(cmf, VSS);
        I(OUTP, VSS) <+ gcm * (voc - control);
        I(OUTN, VSS) <+ gcm * (voc - control);

        // inputs
        I(INP, VSS) <+ cin * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin * ddt(V(INN, VSS));

        // supply and reference
        I(VDD, VSS) <+ iq;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) * ibias / vbias;
    end
endmodule
}]
}

# The model is written beside its target and renamed, so a failed run leaves the old one.
proc fdota_va::write {dir out} {
    set figures [read_run $dir]
    set text [render $dir $figures [parameters $figures]]
    set temporary $out.new
    if {[catch {
        set handle [open $temporary w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $temporary $out
    } message]} {
        catch {close $handle}
        file delete -force $temporary
        fail "cannot write $out: $message"
    }
}

proc fdota_va::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh models/fdota_va.tcl SPEC_DIR OUT.va"
        return 2
    }
    try {
        write {*}$arguments
    } trap FDOTA_VA {message} {
        puts stderr "fdota_va: $message"
        return 2
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [fdota_va::main $argv]
}
