# ============================================================================
#  yc_switch.tcl  CMOS and single-device switches with their drivers
# ============================================================================

source [file join [file dirname [info script]] yc_gate.tcl]

namespace eval yc::switch {}

# ----------------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------------
# Every kind closes with EN high.  An inverter makes ENB for the PMOS of tg
# and p, and kind n buffers EN through two inverters onto ENBUF, so the clock
# line sees only the small first stage.  The driver rows come first, because
# their sources sit on the ring nets.

proc yc::switch::rows {kind wn fingers_n wp fingers_p l driver_wn driver_wp driver_fingers} {
    set driver_l [expr {$yc::fet::min_l / 1000.0}]
    set nmos [list [yc::gate::row $driver_l $driver_wn $driver_fingers EN VSS ENB]]
    set pmos [list [yc::gate::row $driver_l $driver_wp $driver_fingers EN VDD ENB]]
    switch -- $kind {
        tg {
            lappend nmos [yc::gate::row $l $wn $fingers_n EN A B]
            lappend pmos [yc::gate::row $l $wp $fingers_p ENB A B]
        }
        n {
            lappend nmos [yc::gate::row $driver_l $driver_wn $driver_fingers ENB VSS ENBUF] \
                         [yc::gate::row $l $wn $fingers_n ENBUF A B]
            lappend pmos [yc::gate::row $driver_l $driver_wp $driver_fingers ENB VDD ENBUF]
        }
        p {
            lappend pmos [yc::gate::row $l $wp $fingers_p ENB A B]
        }
    }
    list $nmos $pmos
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------
# wn and fingers_n are read for kinds tg and n, wp and fingers_p for tg and p.

proc yc_switch_shapes {args} {
    set cell yc_switch
    set params [yc::parse_args $cell {kind tg wn 3.0 fingers_n 4 wp 4.0 fingers_p 8 l 0.3
                                      driver_wn 2.0 driver_wp 4.0 driver_fingers 2 ring 0.5} $args]
    set kind [dict get $params kind]
    if {$kind ni {tg n p}} {
        yc::fail $cell "parameter kind = '$kind' is not tg, n or p"
    }
    set min_w [yc::fet::min_w 2]
    set max_w [expr {$yc::fet::max_w / 1000.0}]
    set sizes [dict create wn 0 fingers_n 0 wp 0 fingers_p 0]
    if {$kind in {tg n}} {
        dict set sizes wn [yc::check_length $cell wn [dict get $params wn] $min_w $max_w]
        dict set sizes fingers_n [yc::gate::check_fingers $cell fingers_n [dict get $params fingers_n] 64]
    }
    if {$kind in {tg p}} {
        dict set sizes wp [yc::check_length $cell wp [dict get $params wp] $min_w $max_w]
        dict set sizes fingers_p [yc::gate::check_fingers $cell fingers_p [dict get $params fingers_p] 64]
    }
    set l [yc::check_length $cell l [dict get $params l] [expr {$yc::fet::min_l / 1000.0}] [expr {$yc::fet::max_l / 1000.0}]]
    set driver_wn [yc::check_length $cell driver_wn [dict get $params driver_wn] $min_w $max_w]
    set driver_wp [yc::check_length $cell driver_wp [dict get $params driver_wp] $min_w $max_w]
    set driver_fingers [yc::gate::check_fingers $cell driver_fingers [dict get $params driver_fingers] 16]
    yc::check_length $cell ring [dict get $params ring] 0.5 2.0

    set um [lmap value [list [dict get $sizes wn] [dict get $sizes wp] $l $driver_wn $driver_wp] { expr {$value / 1000.0} }]
    lassign $um wn wp l driver_wn driver_wp
    lassign [yc::switch::rows $kind $wn [dict get $sizes fingers_n] $wp [dict get $sizes fingers_p] \
                 $l $driver_wn $driver_wp $driver_fingers] nmos pmos
    yc::gate::cmos $nmos $pmos [dict get $params ring] {A B EN VDD VSS}
}

proc yc_switch {args} {
    yc::paint_shapes [yc_switch_shapes {*}$args]
}
