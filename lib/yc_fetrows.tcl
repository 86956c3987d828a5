# ============================================================================
#  yc_fetrows.tcl  Free transistor rows inside one guard ring
# ============================================================================

source [file join [file dirname [info script]] yc_fet.tcl]

namespace eval yc::fetrows {}

# Nets of a row list in strap order, the ring net last
proc yc::fetrows::nets {rows ring_net} {
    set nets {}
    foreach row $rows {
        foreach unit [lindex $row 2] {
            lassign $unit gate outer middle
            foreach net [list $outer $middle $gate] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
    }
    if {$ring_net ni $nets} { lappend nets $ring_net }
    return $nets
}

# rows: list of {l w units} with l and w in um and units as yc::fet::row
# takes them.  Every net of the rows becomes a port and the ring sits on net.
# The strap of the ring net drops to the ring 0.6 um below its lowest link,
# so a row list that uses the ring net as a source or drain must open with
# it as the outer net of the first unit, with the first row gated on top.
proc yc_fetrows_shapes {args} {
    set cell yc_fetrows
    set params [yc::parse_args $cell {type nmos rows {} net VSS ring 0.5} $args]
    set type [yc::fet::check_type $cell [dict get $params type]]
    set net [yc::check_net $cell net [dict get $params net]]
    set ring [yc::check_length $cell ring [dict get $params ring] 0.5 2.0]
    set rows [dict get $params rows]
    if {[llength $rows] == 0} {
        yc::fail $cell "parameter rows is empty"
    }

    set drawn {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != 3 || [llength [lindex $row 2]] == 0} {
            yc::fail $cell "row $index '$row' is not {l w units}"
        }
        lassign $row l w units
        set regions {}
        set sides {}
        foreach unit $units {
            if {[llength $unit] != 4 || [lindex $unit 3] ni {top bottom}} {
                yc::fail $cell "row $index unit '$unit' is not {gate outer middle top|bottom}"
            }
            foreach item [lrange $unit 0 2] { yc::check_net $cell "row $index net" $item }
            foreach region [lrange $unit 1 2] {
                if {$region ni $regions} { lappend regions $region }
            }
        }
        if {$net in $regions} { set ring_sourced 1 }
        if {$index == 1} {
            set first_outer [lindex $units 0 1]
            set first_sides [lsort -unique [lmap unit $units { lindex $unit 3 }]]
        }
        set min_w [yc::fet::min_w [llength $regions]]
        lappend drawn [list [yc::check_length $cell "row $index l" $l [expr {$yc::fet::min_l / 1000.0}] \
                                 [expr {$yc::fet::max_l / 1000.0}]] \
                           [yc::check_length $cell "row $index w" $w $min_w [expr {$yc::fet::max_w / 1000.0}]] \
                           $units]
    }
    if {[info exists ring_sourced] && ($first_outer ne $net || $first_sides ne "top")} {
        yc::fail $cell "the ring net $net is a source or drain, so the first row must open with it as outer net and be gated on top"
    }
    yc::fet::enclosed $cell $type $drawn [yc::fetrows::nets $rows $net] $net $ring
}

proc yc_fetrows {args} {
    yc::paint_shapes [yc_fetrows_shapes {*}$args]
}
