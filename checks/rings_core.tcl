# ============================================================================
#  rings_core.tcl  Guard-ring analysis on rectangles of a flat layout
# ============================================================================
# Input is a dict from Magic type names to lists of {x0 y0 x1 y1} in any one
# unit.  A ring is the part of the tap diffusion that Metal1 also covers; it
# is closed when it walls off a region that the outside cannot reach.

namespace eval rings {
    variable tap_types {
        ptap {psubdiff psubdiffcont ptapdiff ptapdiffcont}
        ntap {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}
    }
    variable tap_contacts {
        ptap {psubdiffcont ptapdiffcont}
        ntap {nsubdiffcont ntapdiffcont}
    }
    variable metal1_types {metal1 ndiffc pdiffc psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont polycont via1}

    # The gate types with a ring rule, and every other type that needs none.
    # Any further type fails, because a device the check does not know (the
    # kit's hvnmos, for one) would otherwise never be asked for a ring.
    variable device_rings {nmos ptap pmos ntap}
    variable ringless_types {
        nwell ndiff pdiff ndiffc pdiffc poly polycont
        metal2 metal3 metal4 metal5 metal6 metal7 via2 via3 via4 via5 via6
        mimcap mimcapcontact checkpaint error_p error_s error_ps
    }
}

proc rings::rects {layout types} {
    set result {}
    foreach type $types {
        if {[dict exists $layout $type]} { lappend result {*}[dict get $layout $type] }
    }
    return $result
}

proc rings::intersect {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x0 >= $x1 || $y0 >= $y1} { return {} }
    list $x0 $y0 $x1 $y1
}

proc rings::check_rects {rects} {
    foreach rect $rects {
        if {[llength $rect] != 4} { error "rectangle '$rect' is not {x0 y0 x1 y1}" }
        foreach value $rect {
            if {![string is integer -strict $value]} { error "rectangle '$rect' is not {x0 y0 x1 y1}" }
        }
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} { error "rectangle '$rect' has no area" }
    }
}

# ----------------------------------------------------------------------------
#  Connected groups of rectangles
# ----------------------------------------------------------------------------
# Rectangles join when they overlap or share an edge of positive length, as
# cells of a grid join their four neighbours; corners alone do not join.
# Each group is a list of indices, ascending, and the groups are ordered by
# their least index.

proc rings::find {parents index} {
    while {[lindex $parents $index] != $index} { set index [lindex $parents $index] }
    return $index
}

proc rings::groups {rects} {
    rings::check_rects $rects
    set count [llength $rects]
    set parents {}
    for {set index 0} {$index < $count} {incr index} { lappend parents $index }

    # sweep by left edge
    set order [lsort -integer -index 0 -indices $rects]
    for {set a 0} {$a < $count} {incr a} {
        set first [lindex $order $a]
        lassign [lindex $rects $first] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set second [lindex $order $b]
            lassign [lindex $rects $second] bx0 by0 bx1 by1
            if {$bx0 > $ax1} { break }
            set dx [expr {min($ax1, $bx1) - $bx0}]
            set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$dy < 0 || ($dx == 0 && $dy == 0)} { continue }
            set root_a [rings::find $parents $first]
            set root_b [rings::find $parents $second]
            if {$root_a != $root_b} { lset parents [expr {max($root_a, $root_b)}] [expr {min($root_a, $root_b)}] }
        }
    }

    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [rings::find $parents $index] $index
    }
    dict values $groups
}

# 1 when the union of the cover rectangles holds every point of every one of
# the rectangles
proc rings::covered {rects cover} {
    if {[llength $rects] == 0} { error "no rectangles to cover" }
    rings::check_rects [concat $rects $cover]
    foreach rect $rects {
        set parts {}
        foreach piece $cover {
            set part [rings::intersect $rect $piece]
            if {$part ne ""} { lappend parts $part }
        }
        set grid [rings::grid [list [list $rect] $parts]]
        lassign $rect x0 y0 x1 y1
        set xi [dict get $grid xi]
        set yi [dict get $grid yi]
        set cells [expr {([dict get $xi $x1] - [dict get $xi $x0]) * ([dict get $yi $y1] - [dict get $yi $y0])}]
        if {[dict size [rings::cover $grid $parts]] != $cells} { return 0 }
    }
    return 1
}

# ----------------------------------------------------------------------------
#  Compressed grid of one ring
# ----------------------------------------------------------------------------
# Every edge of every piece of the ring becomes a grid line, so a gap of a
# single database unit still shows as a column of empty cells.  Nothing else
# needs a line, because a device is placed by one point and a contact is
# matched to the pieces directly.

proc rings::grid {rect_lists} {
    set xs {}
    set ys {}
    foreach rects $rect_lists {
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    # one margin cell all round stands for the outside
    lassign [list [lindex $xs 0] [lindex $xs end] [lindex $ys 0] [lindex $ys end]] xa xb ya yb
    set xs [list [expr {$xa - 1}] {*}$xs [expr {$xb + 1}]]
    set ys [list [expr {$ya - 1}] {*}$ys [expr {$yb + 1}]]
    set xi [dict create]
    set yi [dict create]
    set i 0
    foreach x $xs { dict set xi $x $i; incr i }
    set i 0
    foreach y $ys { dict set yi $y $i; incr i }
    dict create xs $xs ys $ys xi $xi yi $yi nx [expr {[llength $xs] - 1}] ny [expr {[llength $ys] - 1}]
}

# Cells covered by a list of rectangles, as a dict "i,j" -> 1
proc rings::cover {grid rects} {
    set cells [dict create]
    set xi [dict get $grid xi]
    set yi [dict get $grid yi]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i [dict get $xi $x0]} {$i < [dict get $xi $x1]} {incr i} {
            for {set j [dict get $yi $y0]} {$j < [dict get $yi $y1]} {incr j} {
                dict set cells $i,$j 1
            }
        }
    }
    return $cells
}

# Cells that the outside reaches without crossing the wall
proc rings::outside {grid wall} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set reached [dict create 0,0 1]
    set queue [list 0 0]
    for {set next 0} {$next < [llength $queue]} {incr next 2} {
        set i [lindex $queue $next]
        set j [lindex $queue $next+1]
        foreach {a b} [list [expr {$i + 1}] $j [expr {$i - 1}] $j $i [expr {$j + 1}] $i [expr {$j - 1}]] {
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { continue }
            if {[dict exists $reached $a,$b] || [dict exists $wall $a,$b]} { continue }
            dict set reached $a,$b 1
            lappend queue $a $b
        }
    }
    return $reached
}

# The cell whose lower-left corner is at or below and left of the point, or
# an empty string for a point beyond the grid
proc rings::cell_of {grid x y} {
    set i [lsearch -integer -sorted -bisect [dict get $grid xs] $x]
    set j [lsearch -integer -sorted -bisect [dict get $grid ys] $y]
    if {$i < 0 || $j < 0 || $i >= [dict get $grid nx] || $j >= [dict get $grid ny]} { return "" }
    return $i,$j
}

# Grid, wall and outside of one ring, or an empty string when its pieces
# wall off nothing
proc rings::enclosure {pieces} {
    set grid [rings::grid [list $pieces]]
    set wall [rings::cover $grid $pieces]
    set reached [rings::outside $grid $wall]
    set inside [expr {[dict get $grid nx] * [dict get $grid ny] - [dict size $reached] - [dict size $wall]}]
    if {$inside <= 0} { return "" }
    dict create grid $grid wall $wall reached $reached
}

# 1 when the cell at the point's upper right is walled off by the ring
proc rings::encloses {enclosure x y} {
    set cell [rings::cell_of [dict get $enclosure grid] $x $y]
    expr {$cell ne "" && ![dict exists [dict get $enclosure wall] $cell]
        && ![dict exists [dict get $enclosure reached] $cell]}
}

# ----------------------------------------------------------------------------
#  Analysis
# ----------------------------------------------------------------------------

# Parts of the taps of one kind that Metal1 covers, tap by tap and for each
# tap in the order of the Metal1 types.  A part of the first tap type under
# plain metal1 can name the ring, and is marked.
proc rings::pieces {layout kind} {
    variable tap_types
    variable metal1_types
    set metals {}
    foreach type $metal1_types {
        foreach rect [rings::rects $layout $type] { lappend metals [list {*}$rect [expr {$type eq "metal1"}]] }
    }
    set first [lindex [dict get $tap_types $kind] 0]
    set pieces {}
    foreach type [dict get $tap_types $kind] {
        foreach tap [rings::rects $layout $type] {
            lassign $tap tx0 ty0 tx1 ty1
            foreach metal $metals {
                lassign $metal mx0 my0 mx1 my1 plain
                if {$mx0 >= $tx1 || $mx1 <= $tx0 || $my0 >= $ty1 || $my1 <= $ty0} { continue }
                set x0 [expr {max($tx0, $mx0)}]
                set x1 [expr {min($tx1, $mx1)}]
                if {$x0 >= $x1} { continue }
                set y0 [expr {max($ty0, $my0)}]
                set y1 [expr {min($ty1, $my1)}]
                if {$y0 >= $y1} { continue }
                lappend pieces [list [list $x0 $y0 $x1 $y1] [expr {$plain && $type eq $first}]]
            }
        }
    }
    return $pieces
}

# Returns a dict: rings (list of {kind point has_contact}), devices (list of
# {type rect enclosing_ring_indices}) and unknown (list of {type first_rect}).
proc rings::analyse {layout} {
    variable tap_types
    variable tap_contacts
    variable metal1_types
    variable device_rings
    variable ringless_types

    # types without a rule
    set known [concat [dict keys $device_rings] $ringless_types $metal1_types {*}[dict values $tap_types]]
    set unknown {}
    foreach type [lsort [dict keys $layout]] {
        if {$type ni $known && [llength [dict get $layout $type]]} {
            lappend unknown [list $type [lindex [dict get $layout $type] 0]]
        }
    }

    # n-well groups
    set wells [lmap well [rings::rects $layout nwell] {
        lassign $well x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} { continue }
        set well
    }]
    set well_of [dict create]
    set well_rects [dict create]
    set index 0
    foreach group [rings::groups $wells] {
        foreach member $group {
            dict set well_of $member $index
            dict lappend well_rects $index [lindex $wells $member]
        }
        incr index
    }

    # closed rings
    set rings {}
    foreach kind {ptap ntap} {
        set pieces [rings::pieces $layout $kind]
        set contacts [rings::rects $layout [dict get $tap_contacts $kind]]
        foreach group [rings::groups [lmap piece $pieces {lindex $piece 0}]] {
            set members {}
            set point {}
            foreach member $group {
                lassign [lindex $pieces $member] rect plain
                lappend members $rect
                if {$plain && $point eq ""} {
                    lassign $rect x0 y0 x1 y1
                    set point [list $x0 $y0 [expr {min($x1, $x0 + 1)}] [expr {min($y1, $y0 + 1)}]]
                }
            }
            set enclosure [rings::enclosure $members]
            if {$enclosure eq ""} { continue }
            set has_contact 0
            foreach contact $contacts {
                foreach rect $members {
                    if {[rings::intersect $contact $rect] ne ""} { set has_contact 1; break }
                }
                if {$has_contact} { break }
            }
            lappend rings [list $kind $members $enclosure $point $has_contact]
        }
    }

    # devices and the rings around them
    set result_devices {}
    set well_covers [dict create]
    foreach type [dict keys $device_rings] {
        set wanted [dict get $device_rings $type]
        foreach rect [rings::rects $layout $type] {
            lassign $rect x0 y0
            set well {}
            set index 0
            foreach area $wells {
                lassign $area wx0 wy0 wx1 wy1
                if {$wx0 <= $x0 && $x0 < $wx1 && $wy0 <= $y0 && $y0 < $wy1} { set well [dict get $well_of $index]; break }
                incr index
            }
            set around {}
            set index 0
            foreach ring $rings {
                lassign $ring kind members enclosure point has_contact
                if {$kind eq $wanted && $has_contact && [rings::encloses $enclosure $x0 $y0]} {
                    set in_well 1
                    if {$wanted eq "ntap" && $well eq ""} {
                        set in_well 0
                    } elseif {$wanted eq "ntap"} {
                        if {![dict exists $well_covers $index,$well]} {
                            dict set well_covers $index,$well [rings::covered $members [dict get $well_rects $well]]
                        }
                        set in_well [dict get $well_covers $index,$well]
                    }
                    if {$in_well} { lappend around $index }
                }
                incr index
            }
            lappend result_devices [list $type $rect $around]
        }
    }
    set summary {}
    foreach ring $rings {
        lassign $ring kind members enclosure point has_contact
        lappend summary [list $kind $point $has_contact]
    }
    dict create rings $summary devices $result_devices unknown $unknown
}

# Compares the analysis, with a net name per ring, against the declaration.
# Returns a list of problems; an empty list passes.
proc rings::judge {analysis nets declared {unit_um 0.005}} {
    set problems {}
    foreach item $declared {
        if {[llength $item] != 3 || [lindex $item 0] ni {ptap ntap}
                || ![string is integer -strict [lindex $item 2]] || [lindex $item 2] < 1} {
            return [list "declaration '$item' is not {ptap|ntap NET COUNT}"]
        }
    }
    foreach item [dict get $analysis unknown] {
        lassign $item type rect
        set where [format "%.3f, %.3f" [expr {[lindex $rect 0] * $unit_um}] [expr {[lindex $rect 1] * $unit_um}]]
        lappend problems "$type at ($where) um has no ring rule"
    }
    set found [dict create]
    set index 0
    foreach ring [dict get $analysis rings] {
        lassign $ring kind point has_contact
        set net [lindex $nets $index]
        if {!$has_contact} {
            lappend problems "$kind ring on $net has no contact"
        } else {
            dict incr found [list $kind $net]
        }
        incr index
    }
    set expected [dict create]
    foreach item $declared {
        lassign $item kind net count
        dict incr expected [list $kind $net] $count
    }
    foreach key [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        set want [expr {[dict exists $expected $key] ? [dict get $expected $key] : 0}]
        set have [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        if {$want != $have} {
            lassign $key kind net
            lappend problems "$kind ring on $net: declared $want, found $have"
        }
    }
    # the first three loose devices are named, the rest counted
    set loose 0
    foreach device [dict get $analysis devices] {
        lassign $device type rect around
        if {[llength $around] > 0} { continue }
        if {[incr loose] > 3} { continue }
        set kind [expr {$type eq "nmos" ? "p-tap" : "n-tap in its own n-well"}]
        set where [format "%.3f, %.3f" [expr {[lindex $rect 0] * $unit_um}] [expr {[lindex $rect 1] * $unit_um}]]
        lappend problems "$type at ($where) um lies in no closed $kind ring"
    }
    if {$loose == 4} {
        lappend problems "1 more device lies in no closed ring of its kind"
    } elseif {$loose > 4} {
        lappend problems "[expr {$loose - 3}] more devices lie in no closed ring of their kind"
    }
    return $problems
}
