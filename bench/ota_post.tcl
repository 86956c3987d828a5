# ============================================================================
#  ota_post.tcl  Operating-point checks and least margin of the op-amp
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval ota {
    variable vcmi      0.40
    variable vcm       0.60
    variable tolerance 0.010
    variable names     {vin_cm vo1_cm vrep vout_cm idd_ua gain_db ugf_mhz pm_deg}
}

# One "NAME = number" line for every name; none, two or a garbled one fails
proc ota::figures {text {names ""}} {
    if {$names eq ""} { set names $ota::names }
    set result [dict create]
    foreach name $names {
        dict set result $name [oppoint::figure $text $name ota]
    }
    return $result
}

# Common modes against their targets, as {label value target} rows
proc ota::common_modes {figures} {
    variable vcmi
    variable vcm
    list [list input [dict get $figures vin_cm] $vcmi] \
         [list first-stage [dict get $figures vo1_cm] [dict get $figures vrep]] \
         [list output [dict get $figures vout_cm] $vcm]
}

# Least Vds - Vdsat in mV over the devices of oppoint::judged.  Returns
# {margin device nets count}.
proc ota::least_margin {devices points triode {gates {}}} {
    set least {}
    set count 0
    dict for {device nets} [oppoint::judged $devices $triode $gates] {
        foreach name {vds vdss} {
            if {![dict exists $points $device $name]} {
                error "ota: the log has no $name of $device"
            }
        }
        set margin [expr {([dict get $points $device vds] - [dict get $points $device vdss]) * 1e3}]
        incr count
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $device $nets]
        }
    }
    foreach device [dict keys $points] {
        if {![dict exists $devices $device]} {
            error "ota: the log names device $device, which the netlist lacks"
        }
    }
    if {$count == 0} {
        error "ota: no device is left to judge"
    }
    lappend least $count
}

proc ota::report {log netlist cell instance triode} {
    variable tolerance
    set figures [ota::figures $log]
    set devices [oppoint::devices $netlist $cell ota]
    set points [oppoint::operating_points $log $instance ota]
    lassign [oppoint::left_out $devices $cell $triode ota] nets gates
    lassign [ota::least_margin $devices $points $nets $gates] margin device nets count

    set lines {}
    set off {}
    foreach row [ota::common_modes $figures] {
        lassign $row label value target
        set error_mv [expr {($value - $target) * 1e3}]
        lappend lines [format "%s common mode %.4f V, target %.4f V, %+.1f mV" $label $value $target $error_mv]
        if {abs($value - $target) > $tolerance} { lappend off $label }
    }
    lappend lines [format "least margin on %s (d g s: %s) over %d devices" $device $nets $count]
    lappend lines [format "margin_min_mv = %.2f" $margin]
    if {[llength $off] > 0} {
        error "[join $lines \n]\nota: the [join $off {, }] common mode is more than [expr {$tolerance * 1e3}] mV from its target"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line: CELL INSTANCE [TRIODE_NET ...]
# ----------------------------------------------------------------------------
# The log and the extracted netlist are read from $SIGNOFF_DIR, or from
# OTA_LOG and OTA_NETLIST where those are set.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: ota_post.tcl CELL INSTANCE \[TRIODE_NET ...\] \[gate:SWITCH_GATE_NET ...\]"
        exit 1
    }
    set triode [lrange $argv 2 end]
    foreach {name file} {OTA_LOG run.log OTA_NETLIST cells.spice} {
        if {[info exists env($name)]} {
            set path($name) $env($name)
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set path($name) [file join $env(SIGNOFF_DIR) $file]
        } else {
            puts stderr "ota: neither $name nor SIGNOFF_DIR is set"
            exit 1
        }
    }
    if {[catch {
        set texts {}
        foreach name {OTA_LOG OTA_NETLIST} {
            set handle [open $path($name) r]
            lappend texts [read $handle]
            close $handle
        }
        puts [ota::report {*}$texts [lindex $argv 0] [lindex $argv 1] $triode]
    } message]} {
        puts stderr $message
        exit 1
    }
}
