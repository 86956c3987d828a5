# ============================================================================
#  residue_post.tcl  Residue error of every code against equation (4)
# ============================================================================

source [file join [file dirname [info script]] mdac_oppoint.tcl]
source [file join [file dirname [info script]] .. hand hand.tcl]

namespace eval residue {
    variable codes      9
    variable full_scale 0.5
    variable input_tol  1e-4
    variable code_tol   1e-3
    variable ideal      {0 0 0 0 0 0 0 0}
}

# ----------------------------------------------------------------------------
#  Conversions of the log
# ----------------------------------------------------------------------------
# One dict per conversion: label, vin, code, vres and vsum, volts.

proc residue::conversions {text vref} {
    variable codes
    variable code_tol
    set count [oppoint::figure $text conversions_run residue]
    set first [oppoint::figure $text first_conversion residue]
    foreach {name value} [list conversions_run $count first_conversion $first] {
        if {![string is integer -strict $value] || $value < 0} {
            error "residue: $name = $value is not a count"
        }
    }
    set planned 0
    dict for {code points} [residue::plan $vref] { incr planned [llength $points] }
    if {$count != $planned} {
        error "residue: the log holds $count conversions, not $planned"
    }
    set result {}
    for {set label $first} {$label < $first + $count} {incr label} {
        set conversion [dict create label $label]
        foreach name {vin code vres vsum} {
            dict set conversion $name [oppoint::figure $text ${name}_$label residue]
        }
        set code [dict get $conversion code]
        if {abs($code - round($code)) > $code_tol || round($code) < 0 || round($code) >= $codes} {
            error [format "residue: conversion %d has code %g, not one of 0..%d" $label $code [expr {$codes - 1}]]
        }
        dict set conversion code [expr {int(round($code))}]
        lappend result $conversion
    }
    return $result
}

# Range of inputs for which the ideal sub-ADC gives code N: its thresholds
# lie at (2k - 9) VREF / 8, and the input stays within the full scale.
proc residue::range {code vref} {
    variable full_scale
    set low [expr {max(-$full_scale, (2 * $code - 9) * $vref / 8.0)}]
    set high [expr {min($full_scale, (2 * $code - 7) * $vref / 8.0)}]
    list $low $high
}

# Inputs wanted of each code, lowest first, as {name volts}: both ends and
# the middle of its range, and V_REF / 8 beyond each end clipped to the full
# scale unless the clipped point lands on that end.
proc residue::plan {vref} {
    variable codes
    variable full_scale
    variable input_tol
    set step [expr {$vref / 8.0}]
    set plan [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        lassign [residue::range $code $vref] low high
        set below [expr {max(-$full_scale, $low - $step)}]
        set above [expr {min($full_scale, $high + $step)}]
        set points [list [list "bottom of its range" $low] \
                         [list "middle of its range" [expr {($low + $high) / 2.0}]] \
                         [list "top of its range" $high]]
        if {$low - $below > $input_tol} {
            set points [linsert $points 0 [list "point beyond its bottom" $below]]
        }
        if {$above - $high > $input_tol} {
            lappend points [list "point beyond its top" $above]
        }
        dict set plan $code $points
    }
    return $plan
}

# Every point of the plan must be taken exactly once, and no input may lie
# further than the input tolerance from its nearest point.
proc residue::check_plan {conversions vref} {
    variable codes
    variable input_tol
    set taken [dict create]
    foreach conversion $conversions {
        dict lappend taken [dict get $conversion code] [dict get $conversion vin]
    }
    set plan [residue::plan $vref]
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $taken $code]} {
            error "residue: code $code is never applied"
        }
        set points [dict get $plan $code]
        set hits [lrepeat [llength $points] 0]

        # nearest point of each input
        foreach input [lsort -real [dict get $taken $code]] {
            set nearest 0
            for {set index 1} {$index < [llength $points]} {incr index} {
                if {abs($input - [lindex $points $index 1]) < abs($input - [lindex $points $nearest 1])} {
                    set nearest $index
                }
            }
            lassign [lindex $points $nearest] name target
            if {abs($input - $target) > $input_tol} {
                error [format "residue: code %d takes %+.5f V where the %s is %+.5f V" \
                           $code $input $name $target]
            }
            lset hits $nearest [expr {[lindex $hits $nearest] + 1}]
        }

        # points missed, then points taken more than once
        foreach point $points count $hits {
            if {$count == 0} {
                error [format "residue: code %d misses the %s, %+.5f V" $code {*}$point]
            }
        }
        foreach point $points count $hits {
            if {$count > 1} {
                error [format "residue: code %d takes the %s, %+.5f V, %d times" $code {*}$point $count]
            }
        }
    }
}

# ----------------------------------------------------------------------------
#  Errors and gains
# ----------------------------------------------------------------------------

# Residue error of one conversion against equation (4) with every e_i = 0, mV
proc residue::error_mv {conversion vref} {
    variable ideal
    set expected [hand::residue [dict get $conversion code] [dict get $conversion vin] $vref $ideal]
    expr {([dict get $conversion vres] - $expected) * 1e3}
}

# Signed error of largest magnitude, the first on a tie
proc residue::worst {errors} {
    if {[llength $errors] == 0} {
        error "residue: no error to pick the worst of"
    }
    set worst [lindex $errors 0]
    foreach value $errors {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# Stage gain dVres/dVin and summing-node gain -dVres/dVsum of each code,
# between the two ends of its range.  The points beyond the ends are left
# out, so the figures stay those of the +/-0.25 V residue of a correct code.
proc residue::code_gains {conversions code vref} {
    variable input_tol
    lassign [residue::range $code $vref] low high
    foreach end {bottom top} target [list $low $high] {
        set found {}
        foreach conversion $conversions {
            if {[dict get $conversion code] == $code && abs([dict get $conversion vin] - $target) <= $input_tol} {
                lappend found $conversion
            }
        }
        if {[llength $found] != 1} {
            error [format "residue: code %d has %d conversions at the %s of its range, %+.5f V, not one" \
                       $code [llength $found] $end $target]
        }
        set $end [lindex $found 0]
    }
    set dvin [expr {[dict get $top vin] - [dict get $bottom vin]}]
    set dvres [expr {[dict get $top vres] - [dict get $bottom vres]}]
    set dvsum [expr {[dict get $top vsum] - [dict get $bottom vsum]}]
    if {$dvin <= 0} {
        error "residue: code $code has no input span"
    }
    if {$dvsum == 0} {
        error "residue: the summing nodes of code $code do not move"
    }
    if {$dvres == 0} {
        error "residue: the residue of code $code does not move"
    }
    set summing [expr {-$dvres / $dvsum}]
    if {$summing <= 0} {
        error "residue: the summing nodes of code $code move with the output, gain $summing"
    }
    list [expr {$dvres / $dvin}] $summing
}

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

proc residue::report {log} {
    variable codes
    set vref [oppoint::figure $log vref_set residue]
    if {!($vref > 0)} {
        error "residue: vref_set = $vref is not positive"
    }
    set conversions [residue::conversions $log $vref]
    residue::check_plan $conversions $vref

    set lines {}
    set by_code [dict create]
    set all {}
    foreach conversion $conversions {
        set error [residue::error_mv $conversion $vref]
        dict lappend by_code [dict get $conversion code] $error
        lappend all $error
        lappend lines [format "conversion %d: code %d, input %+.5f V, residue %+.6f V, error %+.3f mV" \
            [dict get $conversion label] [dict get $conversion code] [dict get $conversion vin] \
            [dict get $conversion vres] $error]
    }

    set gains {}
    set amplifier {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "err_code%d_mv = %.4f" $code [residue::worst [dict get $by_code $code]]]
        lassign [residue::code_gains $conversions $code $vref] gain summing
        lappend gains $gain
        lappend amplifier $summing
    }
    set stage_gain [expr {[tcl::mathop::+ {*}$gains] / double($codes)}]
    set summing_gain [expr {[tcl::mathop::+ {*}$amplifier] / double($codes)}]
    lappend lines [format "stage_gain = %.6f" $stage_gain]
    lappend lines [format "summing_gain_db = %.2f" [expr {20.0 * log10($summing_gain)}]]

    set labels [lmap conversion $conversions {dict get $conversion label}]
    lassign [mdac::report $log $labels residue] oppoint reason
    lappend lines {*}$oppoint
    lappend lines [format "err_max_mv = %.4f" [tcl::mathfunc::max {*}[lmap value $all {expr {abs($value)}}]]]
    if {$reason ne ""} {
        error "[join $lines \n]\n$reason"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------
# The log and the extracted netlist are read from RESIDUE_LOG and
# RESIDUE_NETLIST where those are set, else from run.log and cells.spice in
# $SIGNOFF_DIR.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mdac::main residue residue::report
}
