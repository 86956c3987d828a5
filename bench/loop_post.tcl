# ============================================================================
#  loop_post.tcl  Loop-gain margins and operating point of the loop bench
# ============================================================================

source [file join [file dirname [info script]] ota_post.tcl]

namespace eval loop {
    variable loops  {dm loop_dm.txt cm loop_cm.txt cm1 loop_cm1.txt}
    variable names  {vin_cm vo1_cm vrep vout_cm}
}

# Rows {frequency re im} of a file that ngspice's wrdata wrote with a header
proc loop::curve {text name} {
    set rows [oppoint::table $text {frequency re im} loop $name "a sweep"]
    if {[lindex $rows 0 0] <= 0} {
        error "loop: $name starts at a frequency that is not positive"
    }
    return $rows
}

# Magnitude in dB and phase in degrees, unwrapped from the first point
proc loop::polar {rows} {
    set result {}
    set last ""
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} { error "loop: the loop gain is zero at $frequency Hz" }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$last ne ""} {
            while {$phase - $last > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$last - $phase > 180.0} { set phase [expr {$phase + 360.0}] }
        }
        set last $phase
        lappend result [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $result
}

# Value at the point where column k falls through level, interpolated in
# log frequency; empty when it never does
proc loop::falling {points column level} {
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $previous $column] >= $level && [lindex $point $column] < $level} {
            set v0 [lindex $previous $column]
            set v1 [lindex $point $column]
            set share [expr {($v0 - $level) / ($v0 - $v1)}]
            set result {}
            foreach a $previous b $point index {0 1 2} {
                if {$index == 0} {
                    lappend result [expr {exp(log($a) + $share * (log($b) - log($a)))}]
                } else {
                    lappend result [expr {$a + $share * ($b - $a)}]
                }
            }
            return $result
        }
        set previous $point
    }
    return ""
}

# Margins of one loop: DC gain and phase, crossover, phase and gain margin
proc loop::margins {rows name} {
    set points [loop::polar $rows]
    lassign [lindex $points 0] f0 db0 phase0
    if {$db0 <= 0.0} {
        error "loop: the $name loop starts at [format %.2f $db0] dB, so it has no crossover"
    }
    set crossing [loop::falling $points 1 0.0]
    if {$crossing eq ""} {
        error "loop: the $name loop gain never falls through 0 dB up to [format %g [lindex $points end 0]] Hz"
    }
    lassign $crossing fc - phase
    set result [dict create dc_db $db0 dc_deg $phase0 ugf_hz $fc pm_deg [expr {180.0 + $phase}]]
    set turn [loop::falling $points 2 -180.0]
    if {$turn ne ""} {
        dict set result gm_db [expr {-[lindex $turn 1]}]
        dict set result gm_hz [lindex $turn 0]
    }
    return $result
}

# The smaller of two margins and the loop it belongs to, the first on a tie
proc loop::least {first_name first second_name second} {
    if {$second < $first} { return [list $second $second_name] }
    list $first $first_name
}

proc loop::report {log curves} {
    set lines {}
    set figures [ota::figures $log [concat $loop::names [lmap {key -} $loop::loops {string cat $key _dc}]]]
    foreach {key -} $loop::loops {
        set value [dict get $figures ${key}_dc]
        lappend lines [format "%s loop gain at 1 mHz %.4g" $key $value]
        if {$value <= 0.0} {
            error "loop: the $key loop gain at 1 mHz is [format %.4g $value], so its feedback is positive"
        }
    }
    set off {}
    foreach row [ota::common_modes $figures] {
        lassign $row label value target
        lappend lines [format "%s common mode %.4f V, target %.4f V, %+.1f mV" $label $value $target \
            [expr {($value - $target) * 1e3}]]
        if {abs($value - $target) > $ota::tolerance} { lappend off $label }
    }

    foreach {key text} $curves {
        set margin($key) [loop::margins [loop::curve $text $key] $key]
        set figures $margin($key)
        lappend lines [format "%s loop: %.1f dB at DC, crossover %.3f MHz, phase margin %.2f deg" $key \
            [dict get $figures dc_db] [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $figures pm_deg]]
        if {[dict exists $figures gm_db]} {
            lappend lines [format "%s loop: gain margin %.2f dB at %.3f MHz" $key \
                [dict get $figures gm_db] [expr {[dict get $figures gm_hz] / 1e6}]]
        } else {
            lappend lines "$key loop: the phase stays above -180 deg over the sweep"
        }
    }
    lappend lines [format "pm_deg = %.3f" [dict get $margin(dm) pm_deg]]
    lappend lines [format "ugf_mhz = %.4f" [expr {[dict get $margin(dm) ugf_hz] / 1e6}]]
    if {[dict exists $margin(dm) gm_db]} {
        lappend lines [format "gm_db = %.3f" [dict get $margin(dm) gm_db]]
    }
    lassign [loop::least cm [dict get $margin(cm) pm_deg] cm1 [dict get $margin(cm1) pm_deg]] least which
    lappend lines "smaller common-mode margin: $which loop"
    lappend lines [format "cm_pm_deg = %.3f" $least]
    if {[llength $off] > 0} {
        error "[join $lines \n]\nloop: the [join $off {, }] common mode is more than [expr {$ota::tolerance * 1e3}] mV from its target"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line: [FOLDER], $SIGNOFF_DIR by default
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "loop: no folder given and SIGNOFF_DIR is not set"
            exit 1
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {[catch {
        set handle [open [file join $folder run.log] r]
        set log [read $handle]
        close $handle
        set curves {}
        foreach {key file} $loop::loops {
            set handle [open [file join $folder $file] r]
            lappend curves $key [read $handle]
            close $handle
        }
        puts [loop::report $log $curves]
    } message]} {
        puts stderr $message
        exit 1
    }
}
