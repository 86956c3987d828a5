# ============================================================================
#  yc_diffpair.tcl  Common-centroid differential pair generator
# ============================================================================

source [file join [file dirname [info script]] yc_fet.tcl]

namespace eval yc::diffpair {}

# Two rows of two-finger units.  Pattern abba puts A B B A ... in the lower
# row and the complement above it, so both devices share one centroid in x
# and in y.  G1 is contacted above each row and G2 below.

proc yc::diffpair::units {pattern count flip} {
    set sequence {}
    set cycle [expr {$pattern eq "abba" ? {A B B A} : {A B}}]
    for {set k 0} {[llength $sequence] < $count} {incr k} {
        lappend sequence [lindex $cycle [expr {$k % [llength $cycle]}]]
    }
    set units {}
    foreach device $sequence {
        if {$flip} { set device [expr {$device eq "A" ? "B" : "A"}] }
        if {$device eq "A"} {
            lappend units {G1 S D1 top}
        } else {
            lappend units {G2 S D2 bottom}
        }
    }
    return $units
}

proc yc_diffpair_shapes {args} {
    set cell yc_diffpair
    set params [yc::parse_args $cell {type pmos w 4.5 l 0.5 fingers 16 pattern abba ring 0.5} $args]
    set type [yc::fet::check_type $cell [dict get $params type]]
    # three tracks per row: S, D1 and D2
    set w [yc::check_length $cell w [dict get $params w] [yc::fet::min_w 3] 20.0]
    set l [yc::check_length $cell l [dict get $params l] 0.3 10.0]
    set fingers [yc::check_integer $cell fingers [dict get $params fingers] 4 64]
    set pattern [dict get $params pattern]
    if {$pattern ni {abba ab}} {
        yc::fail $cell "parameter pattern = '$pattern' is not abba or ab"
    }
    set step [expr {$pattern eq "abba" ? 8 : 4}]
    if {$fingers % $step != 0} {
        yc::fail $cell "parameter fingers = $fingers is not a multiple of $step (pattern $pattern over two rows of two-finger units)"
    }
    set ring [yc::check_length $cell ring [dict get $params ring] 0.5 2.0]

    set count [expr {$fingers / 2}]
    set rows [list [list $l $w [yc::diffpair::units $pattern $count 0]] \
                   [list $l $w [yc::diffpair::units $pattern $count 1]]]
    yc::fet::enclosed $cell $type $rows {G1 G2 D1 D2 S B} B $ring
}

proc yc_diffpair {args} {
    yc::paint_shapes [yc_diffpair_shapes {*}$args]
}
