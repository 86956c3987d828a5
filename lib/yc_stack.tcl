# ============================================================================
#  yc_stack.tcl  Matched common-source stack generator
# ============================================================================

source [file join [file dirname [info script]] yc_mirror.tcl]

namespace eval yc::stack {}

# Unit order of a row as a list of sides, 1 or 2.  Equal sides interleave
# as A B B A, unequal ones keep the smaller side centred as in the mirror.
proc yc::stack::order {first second} {
    if {$second == 0} {
        return [lrepeat $first 1]
    }
    if {$first == $second} {
        set order {}
        for {set k 0} {$k < 2 * $first} {incr k} {
            lappend order [lindex {1 2 2 1} [expr {$k % 4}]]
        }
        return $order
    }
    set small [expr {$first < $second ? 1 : 2}]
    set large [expr {3 - $small}]
    lmap unit [yc::mirror::order [expr {min($first, $second)}] [expr {max($first, $second)}]] {
        expr {$unit eq "R" ? $small : $large}
    }
}

proc yc::stack::check_fingers {cell name value min} {
    set fingers [yc::check_integer $cell $name $value $min 64]
    if {$fingers % 2 != 0} {
        yc::fail $cell "parameter $name = $fingers is odd (two-finger units)"
    }
    return $fingers
}

# Zero leaves the cascode row out; any other value is a gate length
proc yc::stack::check_cascode_l {cell value} {
    if {[string is double -strict $value] && $value == 0} {
        return 0
    }
    if {[catch {yc::check_length $cell cascode_l $value 0.3 10.0} result]} {
        error "$result, or 0 for no cascode row" {} [list YUCAP PARAM $cell]
    }
    return $result
}

# Lower row: gates on G (G1 above, G2 below when split), sources on S,
# drains on X1 and X2, or on D1 and D2 without a cascode row.
# Cascode row above: gates on C, sources on X1 and X2, drains on D1 and D2.
proc yc_stack_shapes {args} {
    set cell yc_stack
    set params [yc::parse_args $cell {type nmos w 2.0 l 1.0 fingers1 4 fingers2 4 gates common
                                      cascode_l 0 cascode_w 2.0 ring 0.5} $args]
    set type [yc::fet::check_type $cell [dict get $params type]]
    set fingers1 [yc::stack::check_fingers $cell fingers1 [dict get $params fingers1] 2]
    set fingers2 [yc::stack::check_fingers $cell fingers2 [dict get $params fingers2] 0]
    set sides [expr {$fingers2 > 0 ? 2 : 1}]
    set gates [dict get $params gates]
    if {$gates ni {common split}} {
        yc::fail $cell "parameter gates = '$gates' is not common or split"
    }
    if {$gates eq "split" && $sides == 1} {
        yc::fail $cell "parameter gates = split needs a second side (fingers2 above 0)"
    }

    # tracks: S and one drain per side below; both nets of each side above
    set w [yc::check_length $cell w [dict get $params w] [yc::fet::min_w [expr {$sides + 1}]] 20.0]
    set l [yc::check_length $cell l [dict get $params l] 0.3 10.0]
    set cascode_l [yc::stack::check_cascode_l $cell [dict get $params cascode_l]]
    if {$cascode_l > 0} {
        set cascode_w [yc::check_length $cell cascode_w [dict get $params cascode_w] \
                           [yc::fet::min_w [expr {2 * $sides}]] 20.0]
    }
    set ring [yc::check_length $cell ring [dict get $params ring] 0.5 2.0]

    # common centroid in one row
    set units1 [expr {$fingers1 / 2}]
    set units2 [expr {$fingers2 / 2}]
    if {$units1 == $units2 && $units1 % 2 == 1} {
        yc::fail $cell "parameter fingers2 = $fingers2 equals fingers1 with an odd unit count per side, which has no common centroid (use a multiple of 4)"
    }
    if {$sides == 2 && $units1 != $units2 && ($units1 + $units2) % 2 == 0 && min($units1, $units2) % 2 == 1} {
        yc::fail $cell "parameter fingers2 = $fingers2 with fingers1 = $fingers1 gives an even row with an odd smaller side, which has no common centroid"
    }

    set drain [expr {$cascode_l > 0 ? "X" : "D"}]
    set lower {}
    set upper {}
    foreach side [yc::stack::order $units1 $units2] {
        if {$gates eq "common"} {
            set gate [list G top]
        } else {
            set gate [expr {$side == 1 ? {G1 top} : {G2 bottom}}]
        }
        lappend lower [list [lindex $gate 0] S $drain$side [lindex $gate 1]]
        lappend upper [list C X$side D$side top]
    }
    set rows [list [list $l $w $lower]]
    if {$cascode_l > 0} {
        lappend rows [list $cascode_l $cascode_w $upper]
    }

    set ports [expr {$gates eq "common" ? {G} : {G1 G2}}]
    if {$cascode_l > 0} { lappend ports C }
    lappend ports S D1
    if {$sides == 2} { lappend ports D2 }
    lappend ports B
    yc::fet::enclosed $cell $type $rows $ports B $ring
}

proc yc_stack {args} {
    yc::paint_shapes [yc_stack_shapes {*}$args]
}
