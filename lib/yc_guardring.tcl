# ============================================================================
#  yc_guardring.tcl  Substrate and n-well guard ring generator
# ============================================================================

source [file join [file dirname [info script]] yc_fet.tcl]

# An empty ring has the inner size width x height.  With units above zero the
# ring encloses a MOS decoupling capacitor instead: gate on C, source, drain
# and body on the ring net, in two-finger units.

proc yc_guardring_shapes {args} {
    set cell yc_guardring
    set params [yc::parse_args $cell {kind ptap width 10.0 height 10.0 ring 0.5 net VSS
                                      units 0 cap_w 2.0 cap_l 2.0} $args]
    set kind [dict get $params kind]
    if {$kind ni {ptap ntap}} {
        yc::fail $cell "parameter kind = '$kind' is not ptap or ntap"
    }
    set width [yc::check_length $cell width [dict get $params width] 2.0 200.0]
    set height [yc::check_length $cell height [dict get $params height] 2.0 200.0]
    set ring [yc::check_length $cell ring [dict get $params ring] 0.5 2.0]
    set net [yc::check_net $cell net [dict get $params net]]
    if {$net eq "C"} {
        yc::fail $cell "parameter net = 'C' clashes with the capacitor port"
    }
    set units [yc::check_integer $cell units [dict get $params units] 0 32]
    set cap_w [yc::check_length $cell cap_w [dict get $params cap_w] 1.0 20.0]
    set cap_l [yc::check_length $cell cap_l [dict get $params cap_l] 0.3 10.0]

    if {$units == 0} {
        set shapes [yc::fet::ring $kind [list 0 0 $width $height] $ring]
        lappend shapes [list label $net m1 [list [expr {-$ring}] [expr {-$ring}] 0 0]]
        return $shapes
    }
    set type [expr {$kind eq "ptap" ? "nmos" : "pmos"}]
    set row [lrepeat $units [list C $net $net top]]
    yc::fet::enclosed $cell $type [list [list $cap_l $cap_w $row]] [list C $net] $net $ring
}

proc yc_guardring {args} {
    yc::paint_shapes [yc_guardring_shapes {*}$args]
}
