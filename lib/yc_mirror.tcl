# ============================================================================
#  yc_mirror.tcl  Cascoded current mirror generator
# ============================================================================

source [file join [file dirname [info script]] yc_fet.tcl]

namespace eval yc::mirror {}

# Unit order of one row: the reference units sit symmetric about the centre
# and the output units fill the rest, so both share a centroid.
proc yc::mirror::order {reference output} {
    set total [expr {$reference + $output}]
    set order [lrepeat $total O]
    set centre [expr {($total - 1) / 2.0}]
    set spacing [expr {double($total) / $reference}]
    for {set k 0} {$k < $reference / 2} {incr k} {
        set left [expr {int(floor($centre - (($reference - 1) / 2.0 - $k) * $spacing))}]
        lset order $left R
        lset order [expr {$total - 1 - $left}] R
    }
    if {$reference % 2 == 1} { lset order [expr {int($centre)}] R }
    return $order
}

# Main row: gates on IN, sources on S, drains on the inner nets XR and XO.
# Cascode row above: gates on CASC, sources on XR and XO, drains on IN and OUT.
proc yc_mirror_shapes {args} {
    set cell yc_mirror
    set params [yc::parse_args $cell {type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 1 ratio 4 ring 0.5} $args]
    set type [yc::fet::check_type $cell [dict get $params type]]
    # tracks: S, XR and XO in the main row; XR, XO, IN and OUT in the cascode row
    set w [yc::check_length $cell w [dict get $params w] [yc::fet::min_w 3] 20.0]
    set l [yc::check_length $cell l [dict get $params l] 0.3 10.0]
    set cascode_w [yc::check_length $cell cascode_w [dict get $params cascode_w] [yc::fet::min_w 4] 20.0]
    set cascode_l [yc::check_length $cell cascode_l [dict get $params cascode_l] 0.3 10.0]
    set reference [yc::check_integer $cell reference [dict get $params reference] 1 4]
    set ratio [yc::check_integer $cell ratio [dict get $params ratio] 1 16]
    set ring [yc::check_length $cell ring [dict get $params ring] 0.5 2.0]
    set output [expr {$reference * $ratio}]
    if {($reference + $output) % 2 == 0 && $reference % 2 == 1} {
        yc::fail $cell "parameter reference = $reference with ratio = $ratio gives an even row with an odd reference count, which has no common centroid"
    }

    set main {}
    set cascode {}
    foreach unit [yc::mirror::order $reference $output] {
        if {$unit eq "R"} {
            lappend main {IN S XR top}
            lappend cascode {CASC XR IN top}
        } else {
            lappend main {IN S XO top}
            lappend cascode {CASC XO OUT top}
        }
    }
    set rows [list [list $l $w $main] [list $cascode_l $cascode_w $cascode]]
    yc::fet::enclosed $cell $type $rows {IN OUT CASC S B} B $ring
}

proc yc_mirror {args} {
    yc::paint_shapes [yc_mirror_shapes {*}$args]
}
