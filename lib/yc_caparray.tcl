# ============================================================================
#  yc_caparray.tcl  Unit-capacitor array with dummy ring and AGG channel
# ============================================================================

source [file join [file dirname [info script]] yc_capunit.tcl]

# The channel is 5.0 um high, although the AGG strip needs only 4.92 um,
# because the TopMetal2 lids on either side are wide and long (TM2.bR).

namespace eval yc::array {
    variable rows          4
    variable channel    5000
    variable tm1_space  1640
    variable agg_layers {metal5 metal6}
}

# ----------------------------------------------------------------------------
#  Position map
# ----------------------------------------------------------------------------
# Rows run from the top.  The upper half exits north, the lower half south.
# A row of the core holds the odd sampling units falling to the centre, the
# two Cf units, then the even units, so the switched centroid stays central.

proc yc::array::row_order {columns side} {
    set count [expr {$columns - 2}]
    set sampling [expr {$count - 2}]
    set left {}
    for {set k $sampling} {$k >= 1} {incr k -1} {
        if {$k % 2 == 1} { lappend left $side$k }
    }
    set right {}
    for {set k 2} {$k <= $sampling} {incr k 2} { lappend right $side$k }
    concat D $left $side[expr {$sampling + 1}] $side[expr {$sampling + 2}] $right D
}

proc yc::array::default_map {columns} {
    set ring [lrepeat $columns D]
    list $ring [yc::array::row_order $columns P] [yc::array::row_order $columns N] $ring
}

proc yc::array::unit_names {columns} {
    set names {}
    foreach side {P N} {
        for {set k 1} {$k <= $columns - 2} {incr k} { lappend names $side$k }
    }
    return $names
}

proc yc::array::check_map {cell map columns} {
    variable rows
    if {[llength $map] != $rows} {
        yc::fail $cell "parameter map has [llength $map] rows, needs $rows"
    }
    set expected [yc::array::unit_names $columns]
    set seen [dict create]
    set r 0
    foreach row $map {
        if {[llength $row] != $columns} {
            yc::fail $cell "parameter map row $r has [llength $row] positions, needs $columns"
        }
        set c 0
        foreach entry $row {
            if {$entry ne "D"} {
                if {$entry ni $expected} {
                    yc::fail $cell "parameter map position ($r,$c) holds '$entry', not D or one of P1..P[expr {$columns - 2}], N1..N[expr {$columns - 2}]"
                }
                if {[dict exists $seen $entry]} {
                    yc::fail $cell "parameter map places unit $entry twice, at [dict get $seen $entry] and ($r,$c)"
                }
                dict set seen $entry "($r,$c)"
            }
            incr c
        }
        incr r
    }
    foreach name $expected {
        if {![dict exists $seen $name]} {
            yc::fail $cell "parameter map has no position for unit $name"
        }
    }

    # every exit runs straight out past dummies only
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $map $r $c]
            if {$name eq "D"} { continue }
            set path [expr {$r < $rows / 2 ? [lrange $map 0 [expr {$r - 1}]] : [lrange $map [expr {$r + 1}] end]}]
            foreach other $path {
                if {[lindex $other $c] ne "D"} {
                    yc::fail $cell "parameter map blocks the exit of unit $name at ($r,$c) with unit [lindex $other $c]"
                }
            }
        }
    }
    return $map
}

proc yc::array::check_agg {cell layers} {
    variable agg_layers
    if {[llength $layers] == 0} {
        yc::fail $cell "parameter agg is empty (allowed: one or both of $agg_layers)"
    }
    if {[llength [lsort -unique $layers]] != [llength $layers]} {
        yc::fail $cell "parameter agg = '$layers' names a layer twice"
    }
    foreach layer $layers {
        if {$layer ni $agg_layers} {
            yc::fail $cell "parameter agg holds '$layer' (allowed: one or both of $agg_layers)"
        }
    }
    return $layers
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------

proc yc_caparray_shapes {args} {
    set cell yc_caparray
    set params [yc::parse_args $cell {w 8.0 l 8.0 shield VCM columns 12 map {} agg {metal5 metal6}} $args]
    lassign [yc::unit::check_size $cell [dict get $params w] [dict get $params l]] w l
    set shield [yc::check_net $cell shield [dict get $params shield]]
    set columns [yc::check_integer $cell columns [dict get $params columns] 6 22]
    if {$columns % 2 != 0} {
        yc::fail $cell "parameter columns = $columns is odd (the Cf pair needs an even core)"
    }
    if {$shield eq "AGG" || [regexp {^(TOP|BOT)_} $shield]} {
        yc::fail $cell "parameter shield = '$shield' clashes with an array port"
    }
    set map [dict get $params map]
    if {$map eq ""} { set map [yc::array::default_map $columns] }
    yc::array::check_map $cell $map $columns
    set agg [yc::array::check_agg $cell [dict get $params agg]]

    # placement
    set rows $yc::array::rows
    set channel $yc::array::channel
    set px [yc::unit::pitch $w]
    set py [yc::unit::pitch $l]
    set a [expr {$w / 2}]
    set b [expr {$l / 2}]
    set band $yc::unit::band_outer
    set y(3) 0
    set y(2) $py
    set y(1) [expr {$y(2) + $l + 2 * $band + $channel}]
    set y(0) [expr {$y(1) + $py}]
    set x_min [expr {-$a - $band}]
    set x_max [expr {($columns - 1) * $px + $a + $band}]
    set y_min [expr {-$b - $band}]
    set y_max [expr {$y(0) + $b + $band}]

    set units {}
    set m3_cuts {}
    set exits {}
    for {set r 0} {$r < $rows} {incr r} {
        set fy [expr {$r < $rows / 2 ? 1 : -1}]
        set edge [expr {$fy > 0 ? $y_max - $y($r) : $y($r) - $y_min}]
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $map $r $c]
            set kind [expr {$name eq "D" ? "dummy" : "active"}]
            # dummies take the mirrored lanes so that exits pass beside them
            set fx [expr {$kind eq "dummy" ? -1 : 1}]
            set unit [dict create cx [expr {$c * $px}] cy $y($r) fx $fx fy $fy kind $kind]
            lappend units $unit
            if {$kind eq "active"} {
                lappend m3_cuts [yc::place [yc::unit::corridor $w $l $edge] [expr {$c * $px}] $y($r) $fx $fy]
            }
            lappend exits [list $unit $name [yc::unit::exits $w $l $kind $edge]]
        }
    }

    set shapes [yc::unit::shield $w $l $units [dict create m3 $m3_cuts]]

    set ends {}
    foreach item $exits {
        lassign $item unit name result
        dict with unit {
            foreach entry [dict get $result shapes] {
                lassign $entry layer rect
                lappend shapes [list $layer [yc::place $rect $cx $cy $fx $fy]]
            }
            if {$kind eq "active"} {
                dict set ends TOP_$name [yc::place [dict get $result top_end] $cx $cy $fx $fy]
                dict set ends BOT_$name [yc::place [dict get $result bottom_end] $cx $cy $fx $fy]
            }
        }
    }

    # aggressor channel between the core rows, at minimum space from the walls
    set channel_bottom [expr {$y(2) + $b + $band}]
    set channel_top [expr {$y(1) - $b - $band}]
    set tm1_space $yc::array::tm1_space
    set agg_m5 [list $x_min $channel_bottom $x_max $channel_top]
    set agg_m6 [list $x_min [expr {$channel_bottom + $tm1_space}] $x_max [expr {$channel_top - $tm1_space}]]
    if {"metal5" in $agg} { lappend shapes [list m5 $agg_m5] }
    if {"metal6" in $agg} { lappend shapes [list m6 $agg_m6] }
    # the two halves of the shield meet under the channel at both ends
    set wall [expr {$band - $yc::unit::band_inner}]
    foreach x0 [list $x_min [expr {$x_max - $wall}]] {
        foreach layer {m1 m2 m3} {
            lappend shapes [list $layer [list $x0 $channel_bottom [expr {$x0 + $wall}] $channel_top]]
        }
    }
    if {[llength $agg] == 2} {
        set middle [expr {($channel_bottom + $channel_top) / 2}]
        lappend shapes [list via5 [list [expr {$x_min + 500}] [expr {$middle - 310}] \
                                        [expr {$x_max - 500}] [expr {$middle + 310}]]]
    }

    # ports
    foreach prefix {TOP BOT} {
        foreach side {P N} {
            for {set k 1} {$k <= $columns - 2} {incr k} {
                lappend shapes [list label ${prefix}_$side$k m3 [dict get $ends ${prefix}_$side$k]]
            }
        }
    }
    lappend shapes [list label $shield m7 [list $x_min [expr {$y_max - 2000}] [expr {$x_min + 2000}] $y_max]]
    if {"metal6" in $agg} {
        lassign $agg_m6 - y0 - y1
        lappend shapes [list label AGG m6 [list $x_min $y0 [expr {$x_min + 1640}] $y1]]
    } else {
        lappend shapes [list label AGG m5 [list $x_min $channel_bottom [expr {$x_min + 1640}] $channel_top]]
    }
    return $shapes
}

proc yc_caparray {args} {
    yc::paint_shapes [yc_caparray_shapes {*}$args]
}
