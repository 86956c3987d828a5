# ============================================================================
#  spread_post.tcl  Unit spread figures from the spread bench log
# ============================================================================

namespace eval spread {
    variable kinds    {c_top w_bot c_agg}
    variable cf_units {9 10}
}

proc spread::default_units {} {
    set units {}
    foreach side {P N} {
        for {set k 1} {$k <= 10} {incr k} { lappend units $side$k }
    }
    return $units
}

# Reads every "KIND_UNIT = VALUE" line of the log into a dict KIND -> UNIT -> value.
# Any other line that starts with a known kind is an error.
proc spread::parse {text units} {
    variable kinds
    set values [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {![regexp -nocase "^([join $kinds |])_" $line - kind]} { continue }
        set kind [string tolower $kind]
        if {![regexp -nocase "^${kind}_(\[A-Za-z0-9\]+) = ($number)\$" $line - unit value]} {
            error "spread: line $line_number is not '${kind}_UNIT = number': $line"
        }
        set unit [string toupper $unit]
        if {$unit ni $units} {
            error "spread: line $line_number names unit $unit, which is not measured here"
        }
        if {[dict exists $values $kind $unit]} {
            error "spread: line $line_number repeats ${kind}_$unit"
        }
        dict set values $kind $unit $value
    }
    foreach kind $kinds {
        foreach unit $units {
            if {![dict exists $values $kind $unit]} {
                error "spread: the log has no ${kind}_$unit line"
            }
        }
    }
    return $values
}

# (max - min) / mean in %, and the unit farthest from the mean (first on a tie)
proc spread::spread {figures units} {
    set sum 0.0
    foreach unit $units { set sum [expr {$sum + [dict get $figures $unit]}] }
    set mean [expr {$sum / [llength $units]}]
    if {$mean <= 0.0} {
        error "spread: mean capacitance $mean is not positive"
    }
    set low Inf
    set high -Inf
    set worst ""
    set worst_deviation -1.0
    foreach unit $units {
        set value [dict get $figures $unit]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
        set deviation [expr {abs($value - $mean)}]
        if {$deviation > $worst_deviation} {
            set worst $unit
            set worst_deviation $deviation
        }
    }
    set worst_pct [expr {([dict get $figures $worst] - $mean) / $mean * 100.0}]
    dict create spread_pct [expr {($high - $low) / $mean * 100.0}] mean $mean \
        worst $worst worst_pct $worst_pct
}

# Largest |C_agg| and its unit (first on a tie)
proc spread::largest {figures units} {
    set worst ""
    set largest -1.0
    foreach unit $units {
        set value [expr {abs([dict get $figures $unit])}]
        if {$value > $largest} {
            set worst $unit
            set largest $value
        }
    }
    list $worst $largest
}

# Residue step, in uV, that a full AGG swing puts on each summing node: the
# charge through every unit of that side, over Cf of that side.  Magnitudes
# add, so couplings of either sign count against the budget.
proc spread::agg_residue {couplings weights units swing} {
    variable cf_units
    if {![string is double -strict $swing] || $swing <= 0.0} {
        error "spread: AGG swing '$swing' is not a positive voltage"
    }
    set result [dict create]
    foreach side {P N} {
        set cf 0.0
        foreach number $cf_units {
            if {"$side$number" ni $units} {
                error "spread: Cf unit $side$number is not measured here"
            }
            set cf [expr {$cf + [dict get $weights $side$number]}]
        }
        if {$cf <= 0.0} {
            error "spread: Cf of side $side is $cf fF, not positive"
        }
        set charge 0.0
        foreach unit $units {
            if {[string index $unit 0] eq $side} {
                set charge [expr {$charge + abs([dict get $couplings $unit])}]
            }
        }
        dict set result $side [dict create agg_af $charge cf_ff $cf \
            residue_uv [expr {$charge * $swing / $cf * 1e3}]]
    }
    return $result
}

proc spread::report {text units swing} {
    set values [spread::parse $text $units]
    set self [spread::spread [dict get $values c_top] $units]
    set weight [spread::spread [dict get $values w_bot] $units]
    lassign [spread::largest [dict get $values c_agg] $units] agg_unit agg_max
    set residue [spread::agg_residue [dict get $values c_agg] [dict get $values w_bot] $units $swing]

    set lines {}
    lappend lines [format "spread_pct = %.5f" [dict get $self spread_pct]]
    lappend lines [format "c_top_mean_ff = %.4f" [dict get $self mean]]
    lappend lines [format "farthest unit %s at %+.5f %% from the mean" [dict get $self worst] [dict get $self worst_pct]]
    lappend lines [format "weight_spread_pct = %.5f" [dict get $weight spread_pct]]
    lappend lines [format "w_bot_mean_ff = %.4f" [dict get $weight mean]]
    lappend lines [format "farthest weight %s at %+.5f %% from the mean" [dict get $weight worst] [dict get $weight worst_pct]]
    lappend lines [format "agg_max_af = %.4f" $agg_max]
    lappend lines [format "largest AGG coupling on unit %s" $agg_unit]
    set worst_side ""
    set worst_uv -1.0
    foreach side {P N} {
        set figures [dict get $residue $side]
        lappend lines [format "AGG into the %s summing node: %.4f aF over Cf %.4f fF, %.4f uV for %.3f V" \
            $side [dict get $figures agg_af] [dict get $figures cf_ff] [dict get $figures residue_uv] $swing]
        if {[dict get $figures residue_uv] > $worst_uv} {
            set worst_side $side
            set worst_uv [dict get $figures residue_uv]
        }
    }
    lappend lines [format "agg_residue_uv = %.4f" $worst_uv]
    lappend lines "worst AGG side $worst_side"
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line: [LOG] [UNIT ...], LOG defaults to $SIGNOFF_DIR/run.log
# ----------------------------------------------------------------------------
# The AGG swing is the corner's supply, since AGG carries a CMOS clock or
# control line of the block.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set log [lindex $argv 0]
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "spread: no log given and SIGNOFF_DIR is not set"
            exit 1
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {![info exists env(SIGNOFF_VDD)]} {
        puts stderr "spread: SIGNOFF_VDD is not set, so the AGG swing is unknown"
        exit 1
    }
    set units [lrange $argv 1 end]
    if {[llength $units] == 0} { set units [spread::default_units] }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        puts [spread::report $text $units $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr $message
        exit 1
    }
}
