package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bidgm

set cases [file join $root tests cases crosscheck]
set hot [file join $cases hotgain.txt]
set scratch [file join $root build tests crosscheck]
file mkdir $scratch

proc sources {args} {
    global cases hot
    set sources [dict create \
        ac   [bidgm::crosscheck::read_sim [file join $cases ac_tt.txt] ac tt] \
        loop [bidgm::crosscheck::read_sim [file join $cases loop_tt.txt] loop tt] \
        hand [bidgm::crosscheck::read_hand [file join $cases hand.txt]]]
    foreach corner {ss ss_low_rc} {
        dict set sources hotgain $corner [bidgm::crosscheck::read_sim $hot hotgain $corner]
    }
    foreach {key value} $args {
        dict set sources {*}[split $key .] $value
    }
    return $sources
}

proc verdict {sources name} {
    foreach result [bidgm::crosscheck::compare $sources] {
        if {[dict get $result name] eq $name} {
            return [expr {[dict get $result pass] ? "pass" : "fail"}]
        }
    }
    return missing
}

proc cli {args} {
    global root
    set code [catch {exec tclsh [file join $root bin bidgm] crosscheck {*}$args 2>@1} output options]
    if {$code == 0} {
        return 0
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [expr {$status eq "" ? -1 : $status}]
}

# CLEAN CASE
test clean-1 {every check passes on the case files} -body {
    lmap result [bidgm::crosscheck::compare [sources]] {dict get $result pass}
} -result {1 1 1 1 1 1 1}

test clean-2 {the command exits 0 on the case files} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt]
} -result 0

# JUST PAST EACH LIMIT, BOTH ORDERS
test pm-1 {loop margin 3.01 deg above the ac margin fails} -body {
    verdict [sources loop.dm_pm_deg 88.24] pm_methods
} -result fail
test pm-2 {ac margin 3.01 deg above the loop margin fails} -body {
    verdict [sources ac.ac_pm_deg 88.58] pm_methods
} -result fail
test pm-3 {2.99 deg apart passes} -body {
    verdict [sources loop.dm_pm_deg 88.22] pm_methods
} -result pass

test gain-1 {ac gain 1.01 dB above the loop gain fails} -body {
    verdict [sources ac.gain_db 72.325 ac.gain_1k_db 72.3] gain_methods
} -result fail
test gain-2 {loop gain 1.01 dB above the ac gain fails} -body {
    verdict [sources loop.dm_t0_db 72.321] gain_methods
} -result fail

test ugf-1 {loop UGF 10.1% above the ac UGF fails} -body {
    verdict [sources loop.dm_ugf_mhz 33.73] ugf_methods
} -result fail
test ugf-2 {loop UGF 10.1% below the ac UGF fails} -body {
    verdict [sources loop.dm_ugf_mhz 27.54] ugf_methods
} -result fail
test ugf-3 {loop UGF 9.9% below the ac UGF passes} -body {
    verdict [sources loop.dm_ugf_mhz 27.60] ugf_methods
} -result pass

test drive-1 {1 kHz gain 1.01 dB below the 1 Hz gain fails} -body {
    verdict [sources ac.gain_1k_db 70.30] input_drive
} -result fail
test drive-2 {1 Hz gain 1.01 dB below the 1 kHz gain fails} -body {
    verdict [sources ac.gain_db 70.239 loop.dm_t0_db 70.239] input_drive
} -result fail

test hand-1 {CM UGF 15.1% above the hand value fails} -body {
    verdict [sources loop.cm_ugf_mhz 18.416] cm_ugf_hand
} -result fail
test hand-2 {CM UGF 15.1% below the hand value fails} -body {
    verdict [sources loop.cm_ugf_mhz 13.584] cm_ugf_hand
} -result fail
test hand-3 {CM UGF 14.9% above the hand value passes} -body {
    verdict [sources loop.cm_ugf_mhz 18.384] cm_ugf_hand
} -result pass

test hot-1 {ss gain 1.01 dB above the hand value fails} -body {
    verdict [sources hotgain.ss.gain_db 68.31] hot_gain_ss
} -result fail
test hot-2 {ss gain 1.01 dB below the hand value fails} -body {
    verdict [sources hotgain.ss.gain_db 66.29] hot_gain_ss
} -result fail
test hot-3 {ss gain 0.99 dB below the hand value passes} -body {
    verdict [sources hotgain.ss.gain_db 66.31] hot_gain_ss
} -result pass
test hot-4 {ss_low_rc gain 1.01 dB above the hand value fails} -body {
    verdict [sources hotgain.ss_low_rc.gain_db 67.51] hot_gain_low_rc
} -result fail
test hot-5 {ss_low_rc gain 1.01 dB below the hand value fails} -body {
    verdict [sources hotgain.ss_low_rc.gain_db 65.49] hot_gain_low_rc
} -result fail
test hot-6 {ss_low_rc gain 0.99 dB above the hand value passes} -body {
    verdict [sources hotgain.ss_low_rc.gain_db 67.49] hot_gain_low_rc
} -result pass
test hot-7 {the ss figure is not taken for ss_low_rc} -body {
    verdict [sources hotgain.ss.gain_db 70.0] hot_gain_low_rc
} -result pass

test cli-fail {a failing check exits 1} -body {
    set path [file join $scratch loop_far.txt]
    set handle [open $path w]
    puts $handle "loop tt: dm_t0_db=71.315, dm_pm_deg=70.0, dm_ugf_mhz=28.872, cm_ugf_mhz=15.617"
    close $handle
    cli -ac [file join $cases ac_tt.txt] -loop $path -hot $hot -hand [file join $cases hand.txt]
} -result 1

# MISSING OR GARBLED INPUT
foreach {name file message} {
    garbled   ac_garbled.txt      {*'seventy' is not one number*}
    twice     ac_twice.txt        {*more than one line*}
    spread    ac_spread.txt       {*'71.311..71.5' is not one number*}
    truncated ac_truncated.txt    {*cannot parse 'gain_1k_db='*}
    corner    ac_other_corner.txt {*no line for ac at tt*}
    absent    no_such_file.txt    {*cannot read*}
} {
    test input-$name "$file is refused" -body {
        bidgm::crosscheck::read_sim [file join $cases $file] ac tt
    } -returnCodes error -match glob -result $message
    test cli-$name "$file exits 2" -body {
        cli -ac [file join $cases $file] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt]
    } -result 2
}

test input-figure {a missing figure is an error, not a pass} -body {
    bidgm::crosscheck::compare [dict create \
        ac [bidgm::crosscheck::read_sim [file join $cases ac_no_ugf.txt] ac tt] \
        loop [bidgm::crosscheck::read_sim [file join $cases loop_tt.txt] loop tt] \
        hand [bidgm::crosscheck::read_hand [file join $cases hand.txt]]]
} -returnCodes error -match glob -result {*ugf_mhz is missing*}

foreach {name file message} {
    garbled  hotgain_garbled.txt   {*'sixty-six' is not one number*}
    corner   hotgain_no_low_rc.txt {*no line for hotgain at ss_low_rc*}
    absent   no_such_file.txt      {*cannot read*}
} {
    test hot-input-$name "$file is refused" -body {
        bidgm::crosscheck::read_sim [file join $cases $file] hotgain ss_low_rc
    } -returnCodes error -match glob -result $message
    test hot-cli-$name "$file exits 2" -body {
        cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] \
            -hot [file join $cases $file] -hand [file join $cases hand.txt]
    } -result 2
}

test hot-figure {a missing hot gain is an error, not a pass} -body {
    bidgm::crosscheck::compare [sources hotgain.ss [bidgm::crosscheck::read_sim \
        [file join $cases hotgain_no_gain.txt] hotgain ss]]
} -returnCodes error -match glob -result {*gain_db is missing from the hotgain ss results*}

test hot-hand {a missing hand value is an error, not a pass} -body {
    set sources [sources]
    dict unset sources hand hot_gain_ss_low_rc_db
    bidgm::crosscheck::compare $sources
} -returnCodes error -match glob -result {*hot_gain_ss_low_rc_db is missing from the hand results*}

test hot-option {leaving out -hot exits 2} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hand [file join $cases hand.txt]
} -result 2

test input-hand {a garbled hand value is an error} -body {
    bidgm::crosscheck::read_hand [file join $cases hand_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse*}

# LISTED MISSES
proc far_loop {} {
    global scratch
    set path [file join $scratch loop_cm_far.txt]
    set handle [open $path w]
    puts $handle "loop tt: dm_t0_db=71.315, dm_pm_deg=85.57, dm_ugf_mhz=28.872, cm_ugf_mhz=19.0"
    close $handle
    return $path
}
test miss-1 {a failing check listed as a miss exits 0} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [far_loop] -hot $hot -hand [file join $cases hand.txt] \
        -pending [file join $cases pending_hand_miss.txt]
} -result 0
test miss-2 {a listed miss that passes exits 1} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt] \
        -pending [file join $cases pending_hand_miss.txt]
} -result 1
test miss-3 {a miss of an unknown check exits 2} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [far_loop] -hot $hot -hand [file join $cases hand.txt] \
        -pending [file join $cases pending_unknown.txt]
} -result 2
test miss-4 {a pending row without a reason exits 2} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt] \
        -pending [file join $cases pending_garbled.txt]
} -result 2
test miss-hot {a hot gain miss listed in pending exits 0} -body {
    set path [file join $scratch hotgain_far.txt]
    set handle [open $path w]
    puts $handle "hotgain ss: gain_db=67.426, tempco_factor=0.7650, segments=26"
    puts $handle "hotgain ss_low_rc: gain_db=65.2, tempco_factor=0.7950, segments=26"
    close $handle
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $path \
        -hand [file join $cases hand.txt] -pending [file join $cases pending_hot_miss.txt]
} -result 0
test miss-5 {a missing pending file exits 2} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt] \
        -pending [file join $cases no_pending.txt]
} -result 2

test cli-option {an unknown option exits 2} -body {
    cli -ac [file join $cases ac_tt.txt] -loop [file join $cases loop_tt.txt] -hot $hot -hand [file join $cases hand.txt] -seed 7
} -result 2

cleanupTests
