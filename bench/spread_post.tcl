# ============================================================================
#  spread_post.tcl  Unit spread figures from the spread bench log
# ============================================================================

namespace eval spread {
    variable kinds {c_top w_bot c_agg}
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

proc spread::report {text units} {
    set values [spread::parse $text $units]
    set self [spread::spread [dict get $values c_top] $units]
    set weight [spread::spread [dict get $values w_bot] $units]
    set agg_max 0.0
    foreach unit $units {
        set agg_max [expr {max($agg_max, abs([dict get $values c_agg $unit]))}]
    }
    set lines {}
    lappend lines [format "spread_pct = %.5f" [dict get $self spread_pct]]
    lappend lines [format "c_top_mean_ff = %.4f" [dict get $self mean]]
    lappend lines [format "farthest unit %s at %+.5f %% from the mean" [dict get $self worst] [dict get $self worst_pct]]
    lappend lines [format "weight_spread_pct = %.5f" [dict get $weight spread_pct]]
    lappend lines [format "w_bot_mean_ff = %.4f" [dict get $weight mean]]
    lappend lines [format "farthest weight %s at %+.5f %% from the mean" [dict get $weight worst] [dict get $weight worst_pct]]
    lappend lines [format "agg_max_af = %.4f" $agg_max]
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line: [LOG] [UNIT ...], LOG defaults to $SIGNOFF_DIR/run.log
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set log [lindex $argv 0]
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "spread: no log given and SIGNOFF_DIR is not set"
            exit 1
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    set units [lrange $argv 1 end]
    if {[llength $units] == 0} { set units [spread::default_units] }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        puts [spread::report $text $units]
    } message]} {
        puts stderr $message
        exit 1
    }
}
