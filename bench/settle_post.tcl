# ============================================================================
#  settle_post.tcl  Settling time of the residue steps
# ============================================================================

source [file join [file dirname [info script]] mdac_oppoint.tcl]

namespace eval settle {
    variable step   0.5
    variable band   0.0005
    variable hold   50e-9
    variable spread 0.2
    variable start  0.5
    variable span   1e-9
}

# Rows {time vod} of the waveform that the deck's wrdata wrote
proc settle::wave {text} {
    oppoint::table $text {time vod} settle "the waveform" "a step"
}

# Value at time, interpolated between the rows either side
proc settle::value_at {rows time} {
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$t == $time} { return $v }
        if {$t > $time} {
            if {$previous eq ""} { break }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "settle: the waveform does not hold [format %.4g $time] s"
}

# Settling of one step from the PH2 edge at rise to the end of PH2.
# Returns a dict of final, t_settle, slew_rate and t_slew, times in s.
proc settle::step {rows rise end sign name} {
    variable step
    variable band
    variable hold
    variable spread
    variable start
    variable span
    if {$end <= $rise} {
        error "settle: the $name step ends before its PH2 edge"
    }
    if {[lindex $rows 0 0] > $rise} {
        error "settle: the waveform starts after the $name PH2 edge"
    }
    set final [settle::value_at $rows $end]
    set target [expr {$sign * $step}]
    if {abs($final - $target) > $spread * $step} {
        error [format "settle: the %s step ends at %+.4f V, not within %.0f %% of %+.2f V" \
                   $name $final [expr {$spread * 100}] $target]
    }

    # A wave that already sits at its final value on the PH2 edge would
    # report a settling time of zero, so the step must start at least half
    # of its size away, on the side it comes from.
    set distance [expr {$sign * ($final - [settle::value_at $rows $rise])}]
    if {$distance < $start * $step} {
        error [format "settle: the %s step starts %+.1f mV from its final value at the PH2 edge,\
                       less than %.0f %% of the %.2f V step" \
                   $name [expr {$distance * 1e3}] [expr {$start * 100}] $step]
    }

    # last exit from the band
    set exit $rise
    set previous ""
    set window {}
    foreach row $rows {
        lassign $row t v
        if {$t > $end} { break }
        if {$previous ne "" && $t > $rise} {
            lassign $previous t0 v0
            if {abs($v - $final) > $band} {
                set exit $t
            } elseif {abs($v0 - $final) > $band} {
                # crossing into the band on the edge that v0 lies beyond
                set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
                set exit [expr {$t0 + ($t - $t0) * ($edge - $v0) / ($v - $v0)}]
            }
        }
        if {$t >= $rise} { lappend window $row }
        set previous $row
    }
    if {$end - $exit < $hold} {
        error [format "settle: the %s step never stays within %.2f mV of its final value\
                       (last outside at %.2f ns, PH2 ends at %.2f ns)" \
                   $name [expr {$band * 1e3}] [expr {($exit - $rise) * 1e9}] [expr {($end - $rise) * 1e9}]]
    }

    # Slope towards the final value over 1 ns, so that the switching
    # glitches at the edge do not count as slewing
    set slopes {}
    set ahead 0
    set count [llength $window]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $window $index] t0 v0
        while {$ahead < $count && [lindex $window $ahead 0] < $t0 + $span} { incr ahead }
        if {$ahead == $count} { break }
        lassign [lindex $window $ahead] t1 v1
        set step_time [expr {[lindex $window [expr {$index + 1}] 0] - $t0}]
        lappend slopes [list $step_time [expr {$sign * ($v1 - $v0) / ($t1 - $t0)}]]
    }
    if {[llength $slopes] == 0} {
        error "settle: the $name step holds no slope"
    }

    # slewing: the time that the slope stays within 10 % of its peak
    set peak [tcl::mathfunc::max {*}[lmap item $slopes {lindex $item 1}]]
    set slewing 0.0
    foreach item $slopes {
        lassign $item step_time slope
        if {$slope >= 0.9 * $peak} { set slewing [expr {$slewing + $step_time}] }
    }
    dict create final $final t_settle [expr {max(0.0, $exit - $rise)}] slew_rate $peak t_slew $slewing
}

proc settle::report {log wave} {
    set rows [settle::wave $wave]
    set lines {}
    set times {}
    foreach {name sign} {pos 1 neg -1} {
        set rise [oppoint::figure $log t_rise_$name settle]
        set end [oppoint::figure $log t_end_$name settle]
        set result [settle::step $rows $rise $end $sign $name]
        lappend lines [format "%s step: final %+.4f V, %+.2f mV from %+.2f V" $name \
            [dict get $result final] [expr {([dict get $result final] - $sign * $settle::step) * 1e3}] \
            [expr {$sign * $settle::step}]]
        lappend lines [format "sr_%s_v_us = %.1f" $name [expr {[dict get $result slew_rate] * 1e-6}]]
        lappend lines [format "t_slew_%s_ns = %.3f" $name [expr {[dict get $result t_slew] * 1e9}]]
        lappend lines [format "t_settle_%s_ns = %.3f" $name [expr {[dict get $result t_settle] * 1e9}]]
        lappend times [dict get $result t_settle]
    }
    lassign [mdac::report $log {pos neg} settle] oppoint reason
    lappend lines {*}$oppoint
    lappend lines [format "t_settle_ns = %.3f" [expr {[tcl::mathfunc::max {*}$times] * 1e9}]]
    if {$reason ne ""} {
        error "[join $lines \n]\n$reason"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------
# The log, waveform and extracted netlist are read from SETTLE_LOG,
# SETTLE_WAVE and SETTLE_NETLIST where those are set, else from run.log,
# settle_wave.txt and cells.spice in $SIGNOFF_DIR.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mdac::main settle settle::report {SETTLE_WAVE settle_wave.txt}
}
