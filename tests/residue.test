# ============================================================================
#  residue.test  Residue post step of the MDAC
# ============================================================================

source [file join $root bench residue_post.tcl]

namespace eval residuetest {
    variable first 5
}

# Inputs and codes of the deck's 43 conversions, in its order: each code
# 62.5 mV above its range, at the top, middle and bottom, and 62.5 mV below,
# within +/-0.5 V and without a repeated input.  With the first label at 5,
# code N runs from label 5N + 4 (its point above) to 5N + 8 for N = 1..7.
proc residuetest::plan {} {
    set plan {}
    for {set code 0} {$code <= 8} {incr code} {
        set low [expr {max(-0.5, (2 * $code - 9) / 16.0)}]
        set high [expr {min(0.5, (2 * $code - 7) / 16.0)}]
        set inputs {}
        foreach vin [list [expr {min(0.5, $high + 0.0625)}] $high [expr {($low + $high) / 2.0}] \
                         $low [expr {max(-0.5, $low - 0.0625)}]] {
            if {$vin ni $inputs} { lappend inputs $vin }
        }
        foreach vin $inputs { lappend plan [list $code $vin] }
    }
    return $plan
}

# Log in the deck's form for a stage of gain g, offset in volts, summing-node
# gain a, with extra {label volts} added to chosen residues and every line
# in changes replacing or adding one
proc residuetest::log {{g 4.0} {offset 0.0} {a 20000.0} {extra {}} {changes {}}} {
    variable first
    set lines [list "Circuit: residue"]
    set figures [dict create conversions_run 43 first_conversion $first vref_set 0.5]
    set label $first
    foreach item [residuetest::plan] {
        lassign $item code vin
        set vres [expr {$g * ($vin + (4 - $code) * 0.125) + $offset}]
        if {[dict exists $extra $label]} { set vres [expr {$vres + [dict get $extra $label]}] }
        dict set figures vin_$label $vin
        dict set figures code_$label $code
        dict set figures vres_$label $vres
        dict set figures vsum_$label [expr {-$vres / $a}]
        dict set figures vin_cm_$label 0.40
        dict set figures vout_cm_$label 0.60
        incr label
    }
    dict set figures margin_devices 2
    dict set figures margin_tail 120
    dict set figures margin_gain2_c1 80
    set figures [dict merge $figures $changes]
    dict for {name value} $figures {
        if {$value eq "-"} { continue }
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } elseif {[string is double -strict $value]} {
            lappend lines [format "%-20s=  %.9e" $name $value]
        } else {
            lappend lines "$name = $value"
        }
    }
    join $lines \n
}

proc residuetest::figure {report name} {
    regexp -line "^$name = (\\S+)\$" $report - value
    return $value
}

proc residuetest::failure {log} {
    if {![catch {residue::report $log} message]} { return passed }
    lindex [split $message \n] end
}

# ----------------------------------------------------------------------------
#  Errors against equation (4)
# ----------------------------------------------------------------------------

test residue-ideal "an ideal stage has no error on any code" -body {
    set report [residue::report [residuetest::log]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code4_mv] \
         [residuetest::figure $report stage_gain]
} -result {0.0000 0.0000 4.000000}

test residue-offset "an offset of 0.3 mV shows on every code" -body {
    set report [residue::report [residuetest::log 4.0 0.0003]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code0_mv] \
         [residuetest::figure $report err_code8_mv]
} -result {0.3000 0.3000 0.3000}

# Code 4 runs over conversions 24 to 28, from 62.5 mV above its range to
# 62.5 mV below, with its top at 25.  Conversion 16 is code 2 in its middle.
test residue-one-code-past "1.001 mV on one code only fails that code alone" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {25 0.001001}]]
    set codes {}
    for {set code 0} {$code <= 8} {incr code} {
        lappend codes [residuetest::figure $report err_code${code}_mv]
    }
    list [residuetest::figure $report err_max_mv] $codes
} -result {1.0010 {0.0000 0.0000 0.0000 0.0000 1.0010 0.0000 0.0000 0.0000 0.0000}}

test residue-one-code-inside "0.999 mV on one code stays under the row" -body {
    residuetest::figure [residue::report [residuetest::log 4.0 0.0 20000.0 {25 -0.000999}]] err_max_mv
} -result 0.9990

test residue-worst-order-a "the larger error is picked when it comes last" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {16 0.0006 25 -0.0008}]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code2_mv] \
         [residuetest::figure $report err_code4_mv]
} -result {0.8000 0.6000 -0.8000}

test residue-worst-order-b "the larger error is picked when it comes first" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {16 -0.0008 25 0.0006}]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code2_mv] \
         [residuetest::figure $report err_code4_mv]
} -result {0.8000 -0.8000 0.6000}

test residue-worst-above "the worst error at the point above a range is picked over a smaller one after it" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {24 -0.0009 27 0.0005}]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code4_mv]
} -result {0.9000 -0.9000}

test residue-worst-below "the worst error at the point below a range is picked over a smaller one before it" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {24 -0.0005 28 0.0009}]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code4_mv]
} -result {0.9000 0.9000}

# Conversion 43 is code 7 at +0.25 V, 62.5 mV below its range, where the
# ideal residue is -0.5 V.
test residue-beyond-past "1.001 mV at a point beyond a range shows in err_max_mv" -body {
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 {43 -0.001001}]]
    list [residuetest::figure $report err_max_mv] [residuetest::figure $report err_code7_mv] \
         [residuetest::figure $report err_code6_mv]
} -result {1.0010 -1.0010 0.0000}

test residue-worst-within-code "within a code the error of largest magnitude is kept with its sign" -body {
    list [residue::worst {0.2 -0.5 0.4}] [residue::worst {-0.5 0.2 0.4}] [residue::worst {0.4 0.2 -0.5}]
} -result {-0.5 -0.5 -0.5}

test residue-worst-empty "no error to pick fails" -body {
    residue::worst {}
} -returnCodes error -result {residue: no error to pick the worst of}

# ----------------------------------------------------------------------------
#  Stage gain and summing-node gain
# ----------------------------------------------------------------------------
# With G = 3.994 the error at 62.5 mV above a code's range, +0.5 V of
# ideal residue, is -0.006 x 0.125 V = -0.75 mV, and -0.006 x -0.125 V at
# 62.5 mV below.

test residue-gain "a gain of 3.994 and a summing-node gain of 80 dB" -body {
    set report [residue::report [residuetest::log 3.994 0.0 10000.0]]
    list [residuetest::figure $report stage_gain] [residuetest::figure $report summing_gain_db] \
         [residuetest::figure $report err_max_mv]
} -result {3.994000 80.00 0.7500}

# Every residue beyond +/-0.25 V is pulled 1 mV towards zero, which the
# errors show and the gains, taken between the range ends, must not.
test residue-gain-range-ends "points beyond the ranges leave the gains alone" -body {
    set extra {}
    set label $residuetest::first
    foreach item [residuetest::plan] {
        lassign $item code vin
        set ideal [expr {4 * ($vin + (4 - $code) * 0.125)}]
        if {abs($ideal) > 0.26} { dict set extra $label [expr {$ideal > 0 ? -0.001 : 0.001}] }
        incr label
    }
    set report [residue::report [residuetest::log 4.0 0.0 20000.0 $extra]]
    list [dict size $extra] [residuetest::figure $report stage_gain] \
         [residuetest::figure $report summing_gain_db] [residuetest::figure $report err_max_mv]
} -result {16 4.000000 86.02 1.0000}

test residue-summing-sign "summing nodes that follow the output fail" -body {
    residuetest::failure [residuetest::log 4.0 0.0 -20000.0]
} -match glob -result {residue: the summing nodes of code 0 move with the output*}

# Code 5 runs over conversions 29 to 33, so its range ends are 30 and 32.
test residue-summing-one-code "one code whose summing nodes follow the output fails alone" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vsum_30 0.0001 vsum_32 -0.0001}]
} -match glob -result {residue: the summing nodes of code 5 move with the output*}

# ----------------------------------------------------------------------------
#  Missing and garbled logs
# ----------------------------------------------------------------------------

test residue-missing-residue "a conversion without its residue fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vres_20 -}]
} -result {residue: the log has no vres_20 line}

test residue-missing-code "a code never applied fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {code_19 4 code_20 4 code_21 4 code_22 4 code_23 4}]
} -result {residue: code 3 is never applied}

# Conversion 26 is code 4 at 0 V, the point above the range of code 3.
test residue-point-twice "a point taken twice fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {code_26 3}]
} -result {residue: code 3 takes the point beyond its top, +0.00000 V, 2 times}

test residue-missing-above "a code without its point above the range fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {code_24 5}]
} -result {residue: code 4 misses the point beyond its top, +0.12500 V}

test residue-missing-below "a code with its bottom in place of the point below fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_28 -0.0625}]
} -result {residue: code 4 misses the point beyond its bottom, -0.12500 V}

test residue-missing-clipped "a code without its point clipped to -0.5 V fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_13 -0.4375}]
} -result {residue: code 1 misses the point beyond its bottom, -0.50000 V}

test residue-garbled "a garbled residue line fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vres_9 0.2x}]
} -result {residue: 'vres_9 = 0.2x' is not 'vres_9 = number'}

test residue-count "a log of 42 conversions fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {conversions_run 42}]
} -result {residue: the log holds 42 conversions, not 43}

test residue-count-old "a log of the 27 conversions within the code ranges fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {conversions_run 27}]
} -result {residue: the log holds 27 conversions, not 43}

test residue-fraction-code "a code between two integers fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {code_9 1.4}]
} -result {residue: conversion 9 has code 1.4, not one of 0..8}

test residue-input-off "an input away from its range end fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_25 0.061}]
} -result {residue: code 4 takes +0.06100 V where the top of its range is +0.06250 V}

test residue-above-too-far "a point 70 mV above the range fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_24 0.1325}]
} -result {residue: code 4 takes +0.13250 V where the point beyond its top is +0.12500 V}

test residue-below-too-far "a point 70 mV below the range fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_28 -0.1325}]
} -result {residue: code 4 takes -0.13250 V where the point beyond its bottom is -0.12500 V}

test residue-below-unclipped "a point below -0.5 V fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_13 -0.5625}]
} -result {residue: code 1 takes -0.56250 V where the point beyond its bottom is -0.50000 V}

test residue-below-code0 "code 0 taken below its range fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_8 -0.5625}]
} -result {residue: code 0 takes -0.56250 V where the bottom of its range is -0.50000 V}

test residue-plan-ends "codes 0 and 8 have no point beyond the full scale" -body {
    set plan [residue::plan 0.5]
    list [lmap {code points} $plan {llength $points}] [dict get $plan 0] [dict get $plan 8]
} -result {{4 5 5 5 5 5 5 5 4} {{{bottom of its range} -0.5} {{middle of its range} -0.46875} {{top of its range} -0.4375} {{point beyond its top} -0.375}} {{{point beyond its bottom} 0.375} {{bottom of its range} 0.4375} {{middle of its range} 0.46875} {{top of its range} 0.5}}}

# ----------------------------------------------------------------------------
#  Tolerances of the plan
# ----------------------------------------------------------------------------
# Conversion 25 is code 4 at the top of its range, +0.0625 V.  Its input and
# its code are moved to 0.99 and 1.01 times the post step's own tolerances
# either way.

foreach {sense sign input code} {above 1 +0.06260 4.00101 below -1 +0.06240 3.99899} {
    test residue-input-inside-$sense "an input just inside its tolerance $sense the range end passes" -body {
        set vin [expr {0.0625 + $sign * 0.99 * $residue::input_tol}]
        residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} [list vin_25 $vin]]
    } -result passed

    test residue-input-past-$sense "an input just past its tolerance $sense the range end fails" -body {
        set vin [expr {0.0625 + $sign * 1.01 * $residue::input_tol}]
        residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} [list vin_25 $vin]]
    } -result "residue: code 4 takes $input V where the top of its range is +0.06250 V"

    test residue-code-inside-$sense "a code just inside its tolerance $sense an integer passes" -body {
        set value [expr {4 + $sign * 0.99 * $residue::code_tol}]
        residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} [list code_25 $value]]
    } -result passed

    test residue-code-past-$sense "a code just past its tolerance $sense an integer fails" -body {
        set value [expr {4 + $sign * 1.01 * $residue::code_tol}]
        residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} [list code_25 $value]]
    } -result "residue: conversion 25 has code $code, not one of 0..8"
}

# The tests above follow the post step's own values, so these are held to
# the 0.1 mV of doc/mdac.rst and to a thousandth of a code.
test residue-tolerances "the plan's tolerances are 0.1 mV and a thousandth of a code" -body {
    list $residue::input_tol $residue::code_tol
} -result {1e-4 1e-3}

test residue-vref-zero "a reference of zero fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vref_set 0}]
} -result {residue: vref_set = 0 is not positive}

test residue-vref-negative "a negative reference fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vref_set -0.5}]
} -result {residue: vref_set = -5.000000000e-01 is not positive}

test residue-no-vref "a log without the reference fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vref_set -}]
} -result {residue: the log has no vref_set line}

# ----------------------------------------------------------------------------
#  Operating point
# ----------------------------------------------------------------------------

test residue-cm-inside "an output common mode 9 mV off passes" -body {
    residuetest::figure [residue::report [residuetest::log 4.0 0.0 20000.0 {} {vout_cm_22 0.609}]] err_max_mv
} -result 0.0000

test residue-cm-past "an input common mode 11 mV off fails" -body {
    residuetest::failure [residuetest::log 4.0 0.0 20000.0 {} {vin_cm_22 0.389}]
} -result {residue: the 22 input common mode is more than 10.0 mV from its target}

test residue-margin-printed "the least margin is printed with its device" -body {
    set report [residue::report [residuetest::log]]
    list [residuetest::figure $report margin_min_mv] [regexp {least margin .* on gain2_c1} $report]
} -result {80.00 1}

# ----------------------------------------------------------------------------
#  Equation (4) by hand on the tt run
# ----------------------------------------------------------------------------
# tests/cases/residue_tt.out holds the measured lines of the tt run on the
# extracted stage (signoff sim, see doc/hand.rst section 5).  Conversion 19
# is code 3 at the bottom of its range: V_res = 4 (-0.1875) + (4 - 3) 0.5 =
# -0.25 V, and the run left -0.249479 V, an error of +0.521 mV.

test residue-hand-tt "one code of the tt run against equation (4) by hand" -body {
    set handle [open [file join $root tests cases residue_tt.out] r]
    set log [read $handle]
    close $handle
    append log "\nmargin_devices = 1\nmargin_stand_in = 50"
    set report [residue::report $log]
    regexp -line {^conversion 19: code 3, input -0\.18750 V, residue (\S+) V, error (\S+) mV$} $report - vres error
    set hand [expr {($vres - (4 * -0.1875 + (4 - 3) * 0.5)) * 1e3}]
    list $vres $error [format %+.3f $hand]
} -result {-0.249479 +0.521 +0.521}

# ----------------------------------------------------------------------------
#  Equation (2) against the tt run
# ----------------------------------------------------------------------------
# Capacitances on SUMP, fF: the MIM of 8 um x 8 um at tt from ngspice, the
# other capacitors on SUMP in build/own/yc_mdac3.spice, and the input
# device's cgg, cgsol and cgdol from the device table of the tt run
# (doc/hand.rst section 5).  A0 is the extracted op-amp's gain in the same
# run, read from the summing-node swing.  The input device's gate-drain
# capacitance ties SUMP to X2, which follows VOUTP at the ratio of
# d(X2 - X1) to dVres, so it adds that fraction of itself to Cf.  The hand
# run measured X1 - X2 as vx12, which the bench deck cannot probe through
# signoff.

namespace eval residuetest {
    variable mim       97.28
    variable to_bp     15.47
    variable to_cfp    3.858
    variable to_x2     3.12
    variable wiring    76.44
    variable cgg       284.63
    variable cgsol     44.18
    variable cgdol     42.32
}

# Mean over the nine codes of d(X2 - X1) / dVres between the ends of each
# code's range, whose conversions are found by their code and input
proc residuetest::x2_swing {log} {
    set conversions [residue::conversions $log 0.5]
    set sum 0.0
    for {set code 0} {$code <= 8} {incr code} {
        lassign [residue::range $code 0.5] low high
        foreach end {bottom top} target [list $low $high] {
            set $end ""
            foreach conversion $conversions {
                if {[dict get $conversion code] == $code && abs([dict get $conversion vin] - $target) < 1e-4} {
                    set $end [dict get $conversion label]
                }
            }
            if {[set $end] eq ""} { error "residuetest: code $code has no conversion at the $end of its range" }
        }
        set dx [expr {[oppoint::figure $log vx12_$bottom test] - [oppoint::figure $log vx12_$top test]}]
        set dres [expr {[oppoint::figure $log vres_$top test] - [oppoint::figure $log vres_$bottom test]}]
        set sum [expr {$sum + $dx / $dres}]
    }
    format %.6f [expr {$sum / 9.0}]
}

proc residuetest::eq2 {stage swing a0} {
    variable mim
    variable to_bp
    variable to_cfp
    variable to_x2
    variable wiring
    variable cgg
    variable cgsol
    variable cgdol
    set cs [expr {8 * $mim + $to_bp}]
    set cf [expr {2 * $mim + $to_cfp + $swing * ($cgdol + $to_x2)}]
    set cp [expr {$wiring + $to_x2 + $cgg + $cgsol + $cgdol}]
    set g [hand::gain $cs $cf $cp $a0]
    list $g [expr {$cs / $cf - $g}]
}

# The gain must lie within half the finite-gain term of equation (2), and
# the same equation with that term doubled must miss it.
test residue-eq2-tt "the tt stage gain against equation (2), and a doubled finite-gain term caught" -body {
    set handle [open [file join $root tests cases residue_tt.out] r]
    set log [read $handle]
    close $handle
    append log "\nmargin_devices = 1\nmargin_stand_in = 50"
    set report [residue::report $log]
    set stage [residuetest::figure $report stage_gain]
    set swing [residuetest::x2_swing $log]
    set a0 [expr {10 ** ([residuetest::figure $report summing_gain_db] / 20.0)}]
    lassign [residuetest::eq2 $stage $swing $a0] g term
    lassign [residuetest::eq2 $stage $swing [expr {$a0 / 2}]] doubled
    list $stage $swing [format %.5f $g] [format %.5f $term] \
        [expr {abs($stage - $g) < 0.5 * $term}] [format %.5f $doubled] \
        [expr {abs($stage - $doubled) < 0.5 * $term}]
} -result {3.994322 0.004270 3.99457 0.00171 1 3.99286 0}

# The ota bench gives the extracted op-amp 85.8 dB at tt.  A factor of 2 in
# the summing-node gain would be 6 dB.
test residue-summing-ota "the tt summing-node gain within 3 dB of the ota bench" -body {
    set handle [open [file join $root tests cases residue_tt.out] r]
    set log [read $handle]
    close $handle
    append log "\nmargin_devices = 1\nmargin_stand_in = 50"
    set gain [residuetest::figure [residue::report $log] summing_gain_db]
    list $gain [expr {abs($gain - 85.8) < 3.0}]
} -result {84.58 1}

test residue-eq2-no-overlap "without the gate-drain term the tt gain lies outside equation (2)" -body {
    lassign [residuetest::eq2 3.994322 0.0 [expr {10 ** (84.58 / 20.0)}]] g term
    list [format %.5f $g] [expr {abs(3.994322 - $g) < 0.5 * $term}]
} -result {3.99848 0}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

test residue-command-missing "the command fails on a missing log" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(RESIDUE_LOG) [file join [tcltest::temporaryDirectory] no_such.log]
    set ::env(RESIDUE_NETLIST) [file join $root tests cases mdac_margin.spice]
} -body {
    list [catch {exec tclsh [file join $root bench residue_post.tcl]} message] \
         [string match {*no_such.log*} $message]
} -cleanup {
    unset -nocomplain ::env(RESIDUE_LOG) ::env(RESIDUE_NETLIST)
    array set ::env $saved
} -result {1 1}

test residue-command-no-input "the command fails with neither file named nor SIGNOFF_DIR" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(RESIDUE_LOG) ::env(RESIDUE_NETLIST)
} -body {
    list [catch {exec tclsh [file join $root bench residue_post.tcl]} message] $message
} -cleanup {
    array set ::env $saved
} -result {1 {residue: neither RESIDUE_LOG nor SIGNOFF_DIR is set}}
