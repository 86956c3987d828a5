# ============================================================================
#  switch_post.tcl  Largest on-resistance of the swept switch cells
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval switches {
    variable ranges {tg {0.35 0.85} cm {0.60 0.75}}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable slack 0.0005
}

# Rows of the table "print v(a_CELL) sweep_CELL", as {volts ohms ...}
proc switches::sweep {text cell} {
    variable number
    set rows {}
    set tables 0
    set inside 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "Index"} {
            set inside [expr {$words eq [list Index v-sweep v(a_$cell) sweep_$cell]}]
            incr tables $inside
            if {$tables > 1} {
                error "switch: the log holds the $cell sweep more than once"
            }
            continue
        }
        if {!$inside || [regexp {^-+$} [lindex $words 0]]} { continue }
        if {[llength $words] == 0 || ![string is digit -strict [lindex $words 0]]} {
            set inside 0
            continue
        }
        if {[llength $words] != 4 || [lindex $words 0] != [llength $rows] / 2} {
            error "switch: line $line_number of the $cell sweep is garbled: [string trim $line]"
        }
        foreach word [lrange $words 1 3] {
            if {![regexp "^$number\$" $word]} {
                error "switch: line $line_number of the $cell sweep has $word"
            }
        }
        lappend rows [expr {double([lindex $words 2])}] [expr {double([lindex $words 3])}]
    }
    if {$tables != 1} {
        error "switch: the log holds the $cell sweep $tables times, not once"
    }
    if {[llength $rows] < 4} {
        error "switch: the $cell sweep has [expr {[llength $rows] / 2}] points"
    }
    return $rows
}

# Largest Ron of one sweep and its voltage; the sweep must span the range
proc switches::largest {rows cell} {
    variable ranges
    variable slack
    lassign [dict get $ranges $cell] low high
    set first [lindex $rows 0]
    set last [lindex $rows end-1]
    if {abs($first - $low) > $slack || abs($last - $high) > $slack} {
        error [format "switch: the %s sweep runs from %g to %g V, not %g to %g V" $cell $first $last $low $high]
    }
    set worst {}
    set previous -inf
    foreach {volts ohms} $rows {
        if {$volts <= $previous} {
            error "switch: the $cell sweep does not rise at $volts V"
        }
        if {$ohms <= 0} {
            error "switch: the $cell sweep has Ron $ohms ohm at $volts V"
        }
        set previous $volts
        if {$worst eq "" || $ohms > [lindex $worst 0]} {
            set worst [list $ohms $volts]
        }
    }
    return $worst
}

proc switches::report {log} {
    variable ranges
    set lines {}
    foreach cell [dict keys $ranges] {
        set rows [switches::sweep $log $cell]
        lassign [switches::largest $rows $cell] ohms volts
        lappend lines [format "%s: %d points from %.3f to %.3f V" $cell [expr {[llength $rows] / 2}] \
            [lindex $rows 0] [lindex $rows end-1]]
        lappend lines [format "ron_%s_ohm = %.2f" $cell $ohms]
        lappend lines [format "ron_%s_at_v = %.3f" $cell $volts]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Switch devices and their operating points, for the hand checks
# ----------------------------------------------------------------------------

# Devices of a cell whose channel joins A and B, DEVICE -> {model w l m},
# with w and l in um
proc switches::channel_devices {text cell} {
    variable number
    set nets [oppoint::devices $text $cell switch]
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set device [lindex $words 0]
        if {$device eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
        } elseif {$device eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![dict exists $nets $device]} { continue }
        if {[string match +* [lindex $words 1]]} {
            error "switch: device $device of $cell is continued on another line"
        }
        lassign [dict get $nets $device] drain gate source
        if {[lsort [list $drain $source]] ne {a b}} { continue }
        if {$gate in {a b}} {
            error "switch: device $device of $cell has its gate on $gate"
        }
        set size [dict create model [lindex $words 5] m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(w|l|m)=(.*)$} $word - key value]} {
                dict set size $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $size $key] || ![regexp "^($number)u\$" [dict get $size $key] - value]} {
                error "switch: device $device of $cell has no $key in um"
            }
            dict set size $key $value
        }
        if {![string is digit -strict [dict get $size m]]} {
            error "switch: device $device of $cell has m=[dict get $size m]"
        }
        dict set devices $device $size
    }
    if {[dict size $devices] == 0} {
        error "switch: no device of $cell joins A and B"
    }
    return $devices
}

# Columns of "show n : ..." for every instance, INSTANCE -> DEVICE -> {NAME value}
proc switches::operating_points {text names} {
    oppoint::operating_points $text * switch $names
}

# ----------------------------------------------------------------------------
#  Command line: [LOG], $SIGNOFF_DIR/run.log by default
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: switch_post.tcl \[LOG\]"
        exit 1
    }
    set log [lindex $argv 0]
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "switch: no log given and SIGNOFF_DIR is not set"
            exit 1
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        puts [switches::report $text]
    } message]} {
        puts stderr $message
        exit 1
    }
}
