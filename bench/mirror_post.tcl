# ============================================================================
#  mirror_post.tcl  Drain-source margins of every mirror finger
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval mirror {
    variable roles {reference_mirror output_mirror reference_cascode output_cascode}
    variable instance xmirror
}

# Device cards of one subcircuit, DEVICE -> {drain gate source}
proc mirror::devices {text cell} {
    oppoint::devices $text $cell mirror
}

# Role of every device from its nets alone, since the extracted fingers are
# renumbered and may have drain and source swapped.
proc mirror::classify {devices} {
    variable roles
    set roles_of [dict create]
    set mirrors [dict create]
    set inner [dict create]
    dict for {device nets} $devices {
        lassign $nets drain gate source
        if {$drain eq $source} {
            dict set roles_of $device dummy
        } elseif {$gate eq "in" && "s" in [list $drain $source]} {
            dict set mirrors $device [expr {$drain eq "s" ? $source : $drain}]
        } elseif {$gate eq "casc" && ($drain in {in out} || $source in {in out})} {
            set port [expr {$drain in {in out} ? $drain : $source}]
            set net [expr {$port eq $drain ? $source : $drain}]
            set side [expr {$port eq "in" ? "reference" : "output"}]
            if {[dict exists $inner $side] && [dict get $inner $side] ne $net} {
                error "mirror: the $side cascodes source from both [dict get $inner $side] and $net"
            }
            dict set roles_of $device ${side}_cascode
            dict set inner $side $net
        } else {
            error "mirror: device $device ($drain $gate $source) fits no role"
        }
    }
    foreach side {reference output} {
        if {![dict exists $inner $side]} {
            error "mirror: the netlist has no $side cascode"
        }
    }
    dict for {device net} $mirrors {
        if {$net eq [dict get $inner reference]} {
            dict set roles_of $device reference_mirror
        } elseif {$net eq [dict get $inner output]} {
            dict set roles_of $device output_mirror
        } else {
            error "mirror: mirror device $device drains into $net, which no cascode sources"
        }
    }
    foreach role $roles {
        if {$role ni [dict values $roles_of]} {
            error "mirror: the netlist has no [string map {_ " "} $role] device"
        }
    }
    return $roles_of
}

# Columns of "show n : vds vdss", DEVICE -> {vds V vdss V}
proc mirror::operating_points {text} {
    variable instance
    oppoint::operating_points $text $instance mirror
}

proc mirror::report {log netlist cell} {
    variable roles
    set roles_of [mirror::classify [mirror::devices $netlist $cell]]
    set points [mirror::operating_points $log]
    set worst [dict create]
    set count [dict create]
    dict for {device role} $roles_of {
        if {$role eq "dummy"} { continue }
        foreach name {vds vdss} {
            if {![dict exists $points $device $name]} {
                error "mirror: the log has no $name of $device"
            }
        }
        set vds [dict get $points $device vds]
        set margin [expr {($vds - [dict get $points $device vdss]) * 1e3}]
        dict incr count $role
        if {![dict exists $worst $role] || $margin < [lindex [dict get $worst $role] 0]} {
            dict set worst $role [list $margin [expr {$vds * 1e3}] $device]
        }
    }
    foreach device [dict keys $points] {
        if {![dict exists $roles_of $device]} {
            error "mirror: the log names device $device, which the netlist lacks"
        }
    }
    set lines {}
    foreach role $roles {
        lassign [dict get $worst $role] margin vds device
        lappend lines [format "%s: %d fingers, least margin on %s at vds %.1f mV" \
            [string map {_ " "} $role] [dict get $count $role] $device $vds]
        lappend lines [format "margin_%s_mv = %.2f" $role $margin]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line: CELL [LOG NETLIST], from $SIGNOFF_DIR by default
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell log netlist
    if {$cell eq "" || [llength $argv] ni {1 3}} {
        puts stderr "usage: mirror_post.tcl CELL \[LOG NETLIST\]"
        exit 1
    }
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "mirror: no log given and SIGNOFF_DIR is not set"
            exit 1
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
        set netlist [file join $env(SIGNOFF_DIR) cells.spice]
    }
    if {[catch {
        set texts {}
        foreach path [list $log $netlist] {
            set handle [open $path r]
            lappend texts [read $handle]
            close $handle
        }
        puts [mirror::report {*}$texts $cell]
    } message]} {
        puts stderr $message
        exit 1
    }
}
