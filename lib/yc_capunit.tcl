# ============================================================================
#  yc_capunit.tcl  Shielded unit cap_cmim generator
# ============================================================================

source [file join [file dirname [info script]] yc_geom.tcl]

# ----------------------------------------------------------------------------
#  Unit geometry, nm, centred on the MIM, exit to the north
# ----------------------------------------------------------------------------
# The enclosure band runs from 0.6 um to 2.5 um outside the MIM edge, so two
# units 3.1 um apart share one 1.90 um wall.  TopMetal1 needs the full 1.90 um
# where it carries TopVia2.
#
# A bottom plate wider than 10 um both ways needs 0.6 um of Metal5 space
# beside its sides (M5.f), so its Metal5 wall narrows to 0.70 um and the via
# strips to 0.60 um.  A floor or lid sheet over 30 um both ways gets slits
# (Slt.c), drawn as holes because Magic has no slit layer.

namespace eval yc::unit {
    variable m5_enclosure   600
    variable band_inner     600
    variable band_outer    2500
    variable band_centre   1550
    variable m5_inset       240
    variable m5_wide_space  600
    variable m5_wide_width 10000
    variable via_enclosure   50
    variable top_inset     1040
    variable stub_width    1640
    variable tm1_space     1640
    variable pad            720
    variable metal_space    210
    variable tv1_box        620
    variable tv1_enclosure  630
    variable strip          720
    variable route_width    500
    variable lane_top       600
    variable lane_bottom   1800
    variable via_margin     350
    variable slit_sheet   30000
    variable slit_width    2800
    variable slit_length  20000
    variable slit_inset     400
    variable slit_pitch   25000
    variable min_um         5.0
    variable max_um        30.0
}

proc yc::unit::pitch {size_nm} {
    variable band_inner
    variable band_outer
    expr {$size_nm + $band_inner + $band_outer}
}

# Metal5 wall inset from the band edges, wider once the plate counts as wide
proc yc::unit::m5_inset {w l} {
    variable m5_inset
    variable m5_wide_space
    variable m5_wide_width
    variable m5_enclosure
    variable band_inner
    if {min($w, $l) + 2 * $m5_enclosure <= $m5_wide_width} {
        return $m5_inset
    }
    expr {$m5_enclosure + $m5_wide_space - $band_inner}
}

# Checks w and l; both are kept on a 10 nm grid so the MIM centre lies on 5 nm
proc yc::unit::check_size {cell w l} {
    variable min_um
    variable max_um
    set w_nm [yc::check_length $cell w $w $min_um $max_um 10]
    set l_nm [yc::check_length $cell l $l $min_um $max_um 10]
    list $w_nm $l_nm
}

# Boxes of the unit that do not depend on its neighbours
proc yc::unit::boxes {w l} {
    variable m5_enclosure
    variable band_inner
    variable band_outer
    variable band_centre
    variable top_inset
    variable tv1_box
    variable strip
    variable via_enclosure
    set inset [yc::unit::m5_inset $w $l]
    set a [expr {$w / 2}]
    set b [expr {$l / 2}]
    set mim [list [expr {-$a}] [expr {-$b}] $a $b]
    dict set boxes mim      $mim
    dict set boxes plate    [yc::grow $mim $m5_enclosure]
    dict set boxes top      [yc::grow $mim [expr {-$top_inset}]]
    dict set boxes outer    [yc::grow $mim $band_outer]
    dict set boxes band     [yc::ring [yc::grow $mim $band_outer] [yc::grow $mim $band_inner]]
    dict set boxes m5band   [yc::ring [yc::grow $mim [expr {$band_outer - $inset}]] \
                                      [yc::grow $mim [expr {$band_inner + $inset}]]]
    set half [expr {min($strip / 2, ($band_outer - $band_inner) / 2 - $inset - $via_enclosure)}]
    dict set boxes strip    [yc::ring [yc::grow $mim [expr {$band_centre + $half}]] \
                                      [yc::grow $mim [expr {$band_centre - $half}]]]
    set half [expr {$tv1_box / 2}]
    dict set boxes tv1strip [yc::ring [yc::grow $mim [expr {$band_centre + $half}]] \
                                      [yc::grow $mim [expr {$band_centre - $half}]]]
    dict set boxes drop_y   [expr {$b + $band_centre}]
    dict set boxes bottom_y [expr {$b - $m5_enclosure}]
    return $boxes
}

# Cuts that every unit makes in the shield at its exit, by layer
proc yc::unit::cuts {w l} {
    variable band_inner
    variable band_outer
    variable stub_width
    variable tm1_space
    variable pad
    variable metal_space
    variable lane_top
    variable lane_bottom
    set boxes [yc::unit::boxes $w $l]
    set inset [yc::unit::m5_inset $w $l]
    set b [expr {$l / 2}]
    set yd [dict get $boxes drop_y]
    set yb [dict get $boxes bottom_y]
    set opening [expr {$stub_width / 2 + $tm1_space}]
    set gap [expr {$pad / 2 + $metal_space}]
    dict set cuts m6 [list [list [expr {$lane_top - $opening}] [expr {$b + $band_inner}] \
                                 [expr {$lane_top + $opening}] [expr {$b + $band_outer}]]]
    dict set cuts m5 [list [list [expr {$lane_top - $gap}] [expr {$b + $band_inner + $inset}] \
                                 [expr {$lane_top + $gap}] [expr {$b + $band_outer - $inset}]]]
    dict set cuts m4 [list [yc::centred $lane_top $yd [expr {2 * $gap}] [expr {2 * $gap}]] \
                           [yc::centred $lane_bottom $yb [expr {2 * $gap}] [expr {2 * $gap}]]]
    return $cuts
}

# Slits of one unit, by layer.  Rows and columns share the pitch evenly, so
# the pattern repeats from unit to unit.  Metal4 and TopMetal2 take east-west
# slits and Metal1 north-south ones, so the two floors open together only
# where they cross.
proc yc::unit::slits {w l} {
    variable slit_width
    variable slit_length
    variable slit_inset
    variable slit_pitch
    set px [yc::unit::pitch $w]
    set py [yc::unit::pitch $l]
    set rows [expr {($py + $slit_pitch - 1) / $slit_pitch}]
    set columns [expr {($px + $slit_pitch - 1) / $slit_pitch}]
    set half_x [expr {min($slit_length / 2, $w / 2 - $slit_inset)}]
    set half_y [expr {min($slit_length / 2, $l / 2 - $slit_inset)}]
    set half_width [expr {$slit_width / 2}]
    set slits [dict create m1 {} m4 {} m7 {}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [yc::snap [expr {$py * (2.0 * $k + 1 - $rows) / (2.0 * $rows)}]]
        set bar [list [expr {-$half_x}] [expr {$y - $half_width}] $half_x [expr {$y + $half_width}]]
        dict lappend slits m4 $bar
        dict lappend slits m7 $bar
    }
    for {set k 0} {$k < $columns} {incr k} {
        set x [yc::snap [expr {$px * (2.0 * $k + 1 - $columns) / (2.0 * $columns)}]]
        dict lappend slits m1 [list [expr {$x - $half_width}] [expr {-$half_y}] [expr {$x + $half_width}] $half_y]
    }
    return $slits
}

# One flag per placed unit: whether the floor and lid sheet that it joins
# spans more than slit_sheet both ways.  Sheets are the units' outer boxes
# joined where they touch.
proc yc::unit::slitted {w l units} {
    variable slit_sheet
    set outer [dict get [yc::unit::boxes $w $l] outer]
    set placed {}
    set group {}
    set index 0
    foreach unit $units {
        dict with unit {
            lappend placed [yc::place $outer $cx $cy $fx $fy]
        }
        lappend group $index
        incr index
    }

    # join touching boxes
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            if {[lindex $group $i] == [lindex $group $j]} { continue }
            if {![yc::touches [lindex $placed $i] [lindex $placed $j]]} { continue }
            set from [lindex $group $i]
            set to [lindex $group $j]
            set group [lmap g $group { expr {$g == $from ? $to : $g} }]
        }
    }

    # extent of every sheet
    foreach g $group rect $placed {
        if {[info exists extent($g)]} {
            set extent($g) [yc::bound $extent($g) $rect]
        } else {
            set extent($g) $rect
        }
    }
    lmap g $group {
        lassign $extent($g) x0 y0 x1 y1
        expr {$x1 - $x0 > $slit_sheet && $y1 - $y0 > $slit_sheet}
    }
}

# Metal3 corridor of an active unit from its bottom-plate pad to edge_y
proc yc::unit::corridor {w l edge_y} {
    variable pad
    variable metal_space
    variable lane_top
    variable lane_bottom
    set boxes [yc::unit::boxes $w $l]
    set gap [expr {$pad / 2 + $metal_space}]
    set yb [dict get $boxes bottom_y]
    list [expr {$lane_top - $gap}] [expr {$yb - $gap}] [expr {$lane_bottom + $gap}] $edge_y
}

# Plates, exits and, for an active unit, routes to edge_y.  Returns a dict
# with the shape list and the two route ends.
proc yc::unit::exits {w l kind edge_y} {
    variable top_inset
    variable stub_width
    variable pad
    variable tv1_box
    variable tv1_enclosure
    variable route_width
    variable lane_top
    variable lane_bottom
    variable band_inner
    set boxes [yc::unit::boxes $w $l]
    set b [expr {$l / 2}]
    set yd [dict get $boxes drop_y]
    set yb [dict get $boxes bottom_y]
    set shapes {}

    # plates
    lappend shapes [list mimcap [dict get $boxes mim]]
    lappend shapes [list m5 [dict get $boxes plate]]
    lappend shapes [list m6 [dict get $boxes top]]
    lappend shapes [list mimcc [dict get $boxes top]]

    # top plate exit, TopMetal1 stub then a stack down to Metal3
    set half [expr {$stub_width / 2}]
    lappend shapes [list m6 [list [expr {$lane_top - $half}] [expr {$b - $top_inset}] \
                                  [expr {$lane_top + $half}] [expr {$yd + $tv1_enclosure}]]]
    set drop [yc::centred $lane_top $yd $pad $pad]
    lappend shapes [list via5 [yc::centred $lane_top $yd $tv1_box $tv1_box]]
    foreach layer {m5 m4 m3 via4 via3} { lappend shapes [list $layer $drop] }

    # bottom plate exit through the floor hole
    set hole [yc::centred $lane_bottom $yb $pad $pad]
    foreach layer {m4 m3 via4 via3} { lappend shapes [list $layer $hole] }

    set half [expr {$route_width / 2}]
    if {$kind eq "dummy"} {
        # both plates tie to the Metal3 wall just north of the floor hole
        lappend shapes [list m3 [list [expr {$lane_bottom - $half}] $yb \
                                      [expr {$lane_bottom + $half}] [expr {$b + $band_inner + $half}]]]
        return [dict create shapes $shapes]
    }
    set top_route    [list [expr {$lane_top - $half}] $yd [expr {$lane_top + $half}] $edge_y]
    set bottom_route [list [expr {$lane_bottom - $half}] $yb [expr {$lane_bottom + $half}] $edge_y]
    lappend shapes [list m3 $top_route] [list m3 $bottom_route]
    dict create shapes $shapes \
        top_end    [list [expr {$lane_top - $half}] [expr {$edge_y - $route_width}] [expr {$lane_top + $half}] $edge_y] \
        bottom_end [list [expr {$lane_bottom - $half}] [expr {$edge_y - $route_width}] [expr {$lane_bottom + $half}] $edge_y]
}

# ----------------------------------------------------------------------------
#  Shield from placed units
# ----------------------------------------------------------------------------
# units: list of dicts with cx, cy, fx, fy and kind (already placed).
# Returns the shield shapes with every cut applied.

proc yc::unit::shield {w l units extra_cuts} {
    variable via_margin
    set boxes [yc::unit::boxes $w $l]
    set local_cuts [yc::unit::cuts $w $l]
    set slits [yc::unit::slits $w $l]
    foreach layer {m1 m2 m3 m4 m5 m6 m7} { set cut($layer) {} }
    foreach unit $units slitted [yc::unit::slitted $w $l $units] {
        dict with unit {
            dict for {layer rects} $local_cuts {
                foreach rect $rects { lappend cut($layer) [yc::place $rect $cx $cy $fx $fy] }
            }
            if {$slitted} {
                dict for {layer rects} $slits {
                    foreach rect $rects { lappend cut($layer) [yc::place $rect $cx $cy $fx $fy] }
                }
            }
        }
    }
    dict for {layer rects} $extra_cuts {
        foreach rect $rects { lappend cut($layer) $rect }
    }

    set raw {}
    foreach unit $units {
        dict with unit {
            set here {}
            foreach side [dict get $boxes band]     { lappend here m2 $side m3 $side m6 $side via6 $side }
            foreach side [dict get $boxes m5band]   { lappend here m5 $side }
            foreach side [dict get $boxes strip]    { lappend here via1 $side via2 $side via3 $side via4 $side }
            foreach side [dict get $boxes tv1strip] { lappend here via5 $side }
            lappend here m1 [dict get $boxes outer] m4 [dict get $boxes outer] m7 [dict get $boxes outer]
            foreach {layer rect} $here {
                lappend raw [list $layer [yc::place $rect $cx $cy $fx $fy]]
            }
        }
    }

    # a via keeps clear of the cuts in both metals it joins
    array set joins {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
    set shapes {}
    foreach entry $raw {
        lassign $entry layer rect
        if {[info exists joins($layer)]} {
            set cuts {}
            foreach metal $joins($layer) {
                foreach c $cut($metal) { lappend cuts [yc::grow $c $via_margin] }
            }
        } else {
            set cuts $cut($layer)
        }
        set near {}
        foreach c $cuts { if {[yc::overlaps $c $rect]} { lappend near $c } }
        foreach piece [yc::subtract $rect $near] { lappend shapes [list $layer $piece] }
    }
    return $shapes
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------

proc yc_capunit_shapes {args} {
    set params [yc::parse_args yc_capunit {w 8.0 l 8.0 shield VCM} $args]
    lassign [yc::unit::check_size yc_capunit [dict get $params w] [dict get $params l]] w l
    set shield [yc::check_net yc_capunit shield [dict get $params shield]]
    if {$shield in {TOP BOT}} {
        yc::fail yc_capunit "parameter shield = '$shield' clashes with a plate port"
    }

    set boxes [yc::unit::boxes $w $l]
    set outer [dict get $boxes outer]
    set edge_y [lindex $outer 3]
    set unit [dict create cx 0 cy 0 fx 1 fy 1 kind active]
    set corridor [yc::unit::corridor $w $l $edge_y]
    set shapes [yc::unit::shield $w $l [list $unit] [dict create m3 [list $corridor]]]
    set exits [yc::unit::exits $w $l active $edge_y]
    lappend shapes {*}[dict get $exits shapes]
    lappend shapes [list label TOP m3 [dict get $exits top_end]]
    lappend shapes [list label BOT m3 [dict get $exits bottom_end]]
    lassign $outer x0 y0 x1 y1
    lappend shapes [list label $shield m7 [list $x0 $y0 [expr {$x0 + 2000}] [expr {$y0 + 2000}]]]
    return $shapes
}

proc yc_capunit {args} {
    yc::paint_shapes [yc_capunit_shapes {*}$args]
}
