# ============================================================================
#  mdac_oppoint.tcl  Operating-point checks of the yc_mdac3 benches
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval mdac {
    variable vcmi      0.40
    variable vcm       0.60
    variable tolerance 0.010
}

# Common modes at the end of each PH2 named in labels, read from the lines
# vin_cm_LABEL and vout_cm_LABEL.  Returns {lines off}, off holding
# {name error_mv} for every common mode more than the tolerance from its
# target.
proc mdac::common_modes {text labels tag} {
    variable vcmi
    variable vcm
    variable tolerance
    set lines {}
    set off {}
    foreach label $labels {
        foreach {kind name target} [list input vin_cm_$label $vcmi output vout_cm_$label $vcm] {
            set value [oppoint::figure $text $name $tag]
            set error_mv [expr {($value - $target) * 1e3}]
            lappend lines [format "%s %s common mode %.4f V, target %.4f V, %+.1f mV" \
                               $label $kind $value $target $error_mv]
            if {abs($value - $target) > $tolerance} {
                lappend off [list "$label $kind" $error_mv]
            }
        }
    }
    list $lines $off
}

# margin_DEVICE lines, in mV, from the table of a "show n : vds vdss" and the
# extracted netlist: every device of the op-amp, one with a terminal on a
# net of xota, but its dummies, its nulling devices on R1 and R2 and its
# first-stage reset, the switch that PH1 drives
proc mdac::margin_lines {log netlist tag} {
    set devices [oppoint::devices $netlist yc_mdac3 $tag]
    set points [oppoint::operating_points $log xdut $tag]
    set amplifier [dict create]
    dict for {device nets} $devices {
        if {[lsearch -glob $nets xota.*] >= 0} { dict set amplifier $device $nets }
    }
    set lines {}
    dict for {device nets} [oppoint::judged $amplifier {xota.r1 xota.r2} ph1] {
        foreach name {vds vdss} {
            if {![dict exists $points $device $name]} {
                error "$tag: the log has no $name of $device"
            }
        }
        set margin [expr {([dict get $points $device vds] - [dict get $points $device vdss]) * 1e3}]
        lappend lines [format "margin_%s = %.3f" $device $margin]
    }
    if {[llength $lines] == 0} {
        error "$tag: the netlist has no device of the op-amp"
    }
    linsert $lines 0 "margin_devices = [llength $lines]"
}

# Least Vds - Vdsat over the devices that the log holds as margin_NAME,
# in mV.  margin_devices gives their count, so a lost line fails.
proc mdac::least_margin {text tag} {
    set count [oppoint::figure $text margin_devices $tag]
    if {![string is integer -strict $count] || $count < 1} {
        error "$tag: margin_devices = $count is not a positive count"
    }
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*margin_(\w+)\s*=} $text] {
        if {$name ne "devices" && $name ni $names} { lappend names $name }
    }
    if {[llength $names] != $count} {
        error "$tag: the log has [llength $names] device margins, not margin_devices = $count"
    }
    set least {}
    foreach name $names {
        set value [oppoint::figure $text margin_$name $tag]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $name]
        }
    }
    return $least
}

# Operating-point lines of a bench, and the reason it fails or ""
proc mdac::report {text labels tag} {
    variable tolerance
    lassign [mdac::common_modes $text $labels $tag] lines off
    lassign [mdac::least_margin $text $tag] margin device
    lappend lines [format "least margin of the tail and cascode stacks on %s" $device]
    lappend lines [format "margin_min_mv = %.2f" $margin]
    set limit [format %.1f [expr {$tolerance * 1e3}]]
    set reason ""
    if {[llength $off] == 1} {
        set reason "$tag: the [lindex $off 0 0] common mode is more than $limit mV from its target"
    } elseif {[llength $off] > 1} {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap item $off {
            list [lindex $item 0] [expr {abs([lindex $item 1])}] [lindex $item 1]}]] 0]
        set reason [format "%s: %d common modes are more than %s mV from their targets, the worst the %s at %+.1f mV" \
                        $tag [llength $off] $limit [lindex $worst 0] [lindex $worst 2]]
    }
    list $lines $reason
}

# ----------------------------------------------------------------------------
#  Post-step inputs
# ----------------------------------------------------------------------------
# Texts of the files named in pairs {VARIABLE file ...}: the file in
# $VARIABLE where that is set, else the file of that name in $SIGNOFF_DIR.
proc mdac::inputs {tag pairs} {
    global env
    set texts [dict create]
    foreach {name file} $pairs {
        if {[info exists env($name)]} {
            set path $env($name)
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) $file]
        } else {
            error "$tag: neither $name nor SIGNOFF_DIR is set"
        }
        set handle [open $path r]
        dict set texts $name [read $handle]
        close $handle
    }
    return $texts
}

# The deck's log with the op-amp margins of its show table appended
proc mdac::with_margins {log netlist tag} {
    return "$log\n[join [mdac::margin_lines $log $netlist $tag] \n]"
}

# Command line of a post step: its report on the log with the margins
# appended, then on the texts of the extra {VARIABLE file} pairs
proc mdac::main {tag report {extra {}}} {
    set prefix [string toupper $tag]
    if {[catch {
        set pairs [concat [list ${prefix}_LOG run.log ${prefix}_NETLIST cells.spice] $extra]
        set texts [mdac::inputs $tag $pairs]
        set log [mdac::with_margins [dict get $texts ${prefix}_LOG] [dict get $texts ${prefix}_NETLIST] $tag]
        set more [lmap {name file} $extra {dict get $texts $name}]
        puts [$report $log {*}$more]
    } message]} {
        puts stderr $message
        exit 1
    }
}
