# ============================================================================
#  unit_spread.tcl  Each unit's top-plate C against the other units
# ============================================================================

source [file join [file dirname [info script]] .. bench spread_post.tcl]

namespace eval unit_spread {
    variable limit_pct 0.1
}

# Deviation in % of each unit's C from the median of every other unit.  The
# median keeps one unit far off from pulling the reference of all the others.
proc unit_spread::deviations {figures units} {
    set count [llength $units]
    if {$count < 2} {
        error "unit_spread: $count units given, at least 2 are needed"
    }
    set result [dict create]
    foreach unit $units {
        set value [dict get $figures $unit]
        set others [lsort -real [lmap other $units {
            if {$other eq $unit} continue
            dict get $figures $other
        }]]
        set middle [expr {([llength $others] - 1) / 2}]
        if {[llength $others] % 2} {
            set median [expr {double([lindex $others $middle])}]
        } else {
            set median [expr {([lindex $others $middle] + [lindex $others $middle+1]) / 2.0}]
        }
        # written so that a NaN median fails too
        if {!($median > 0.0)} {
            error "unit_spread: the median C of the units other than $unit is $median fF, not positive"
        }
        dict set result $unit [expr {($value - $median) / $median * 100.0}]
    }
    return $result
}

# Judges the c_top lines of a spread log.  Returns the failing units and the
# lines to print.  The farthest unit is the first on a tie.
proc unit_spread::judge {text label} {
    variable limit_pct
    set units [spread::default_units]
    set values [spread::parse $text $units]
    set deviations [unit_spread::deviations [dict get $values c_top] $units]
    set others [expr {[llength $units] - 1}]

    set failing {}
    set lines {}
    set farthest ""
    foreach unit $units {
        set deviation [dict get $deviations $unit]
        if {$farthest eq "" || abs($deviation) > abs([dict get $deviations $farthest])} {
            set farthest $unit
        }
        if {abs($deviation) > $limit_pct} {
            lappend failing $unit
            lappend lines [format "unit_spread: %s: %s at %+.5f %% from the median of the other %d, limit %g %%" \
                $label $unit $deviation $others $limit_pct]
        }
    }

    if {[llength $failing] > 0} {
        lappend lines "unit_spread: $label: FAIL: [join $failing] ([llength $failing] of [llength $units] units)"
    } else {
        lappend lines [format "unit_spread: %s: pass, farthest unit %s at %+.5f %%" \
            $label $farthest [dict get $deviations $farthest]]
    }
    list $failing [join $lines \n]
}

# ----------------------------------------------------------------------------
#  Command line: LOG [LABEL], LABEL defaults to LOG
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh unit_spread.tcl LOG \[LABEL\]"
        exit 2
    }
    lassign $argv log label
    if {$label eq ""} { set label $log }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        unit_spread::judge $text $label
    } result]} {
        puts "unit_spread: $label: FAIL: the log cannot be judged: $result"
        exit 1
    }
    lassign $result failing lines
    puts $lines
    exit [expr {[llength $failing] > 0}]
}
