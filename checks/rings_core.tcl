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

# ----------------------------------------------------------------------------
#  Compressed grid
# ----------------------------------------------------------------------------
# Every edge of every rectangle of interest becomes a grid line, so a gap of a
# single database unit still shows as a column of empty cells.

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

# Connected groups of covered cells, four-neighbour
proc rings::components {cells} {
    set seen [dict create]
    set groups {}
    dict for {start -} $cells {
        if {[dict exists $seen $start]} { continue }
        set group [dict create]
        set stack [list $start]
        dict set seen $start 1
        while {[llength $stack]} {
            set cell [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            dict set group $cell 1
            lassign [split $cell ,] i j
            foreach next [list [expr {$i + 1}],$j [expr {$i - 1}],$j $i,[expr {$j + 1}] $i,[expr {$j - 1}]] {
                if {[dict exists $cells $next] && ![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend stack $next
                }
            }
        }
        lappend groups $group
    }
    return $groups
}

# Cells that the outside reaches without crossing the wall
proc rings::outside {grid wall} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set reached [dict create 0,0 1]
    set stack [list 0,0]
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign [split $cell ,] i j
        foreach {a b} [list [expr {$i + 1}] $j [expr {$i - 1}] $j $i [expr {$j + 1}] $i [expr {$j - 1}]] {
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { continue }
            set next $a,$b
            if {[dict exists $reached $next] || [dict exists $wall $next]} { continue }
            dict set reached $next 1
            lappend stack $next
        }
    }
    return $reached
}

proc rings::cell_of {grid x y} {
    set i [expr {[lsearch -integer -sorted -bisect [dict get $grid xs] $x]}]
    set j [expr {[lsearch -integer -sorted -bisect [dict get $grid ys] $y]}]
    return $i,$j
}

# ----------------------------------------------------------------------------
#  Analysis
# ----------------------------------------------------------------------------
# Returns a dict: rings (list of {kind point has_contact}), devices (list of
# {type rect enclosing_ring_indices}) and unknown (list of {type first_rect}).

proc rings::analyse {layout} {
    variable tap_types
    variable tap_contacts
    variable metal1_types
    variable device_rings
    variable ringless_types
    set metal1 [rings::rects $layout $metal1_types]
    set pure_metal1 [rings::rects $layout metal1]
    set wells [rings::rects $layout nwell]

    set walls [dict create]
    set contacts [dict create]
    set points [dict create]
    foreach kind {ptap ntap} {
        set pieces {}
        foreach tap [rings::rects $layout [dict get $tap_types $kind]] {
            foreach metal $metal1 {
                set piece [rings::intersect $tap $metal]
                if {$piece ne ""} { lappend pieces $piece }
            }
        }
        dict set walls $kind $pieces
        dict set contacts $kind [rings::rects $layout [dict get $tap_contacts $kind]]
    }

    # types without a rule
    set known [concat [dict keys $device_rings] $ringless_types $metal1_types {*}[dict values $tap_types]]
    set unknown {}
    foreach type [lsort [dict keys $layout]] {
        if {$type ni $known && [llength [dict get $layout $type]]} {
            lappend unknown [list $type [lindex [dict get $layout $type] 0]]
        }
    }

    set devices {}
    foreach type [dict keys $device_rings] {
        foreach rect [rings::rects $layout $type] { lappend devices [list $type $rect] }
    }
    set everything [list $wells {*}[dict values $walls] {*}[dict values $contacts]]
    foreach device $devices { lappend everything [list [lindex $device 1]] }
    if {[llength [concat {*}$everything]] == 0} {
        return [dict create rings {} devices {} unknown $unknown]
    }
    set grid [rings::grid $everything]
    set well_groups [rings::components [rings::cover $grid $wells]]

    # closed rings
    set rings {}
    foreach kind {ptap ntap} {
        set contact_cells [rings::cover $grid [dict get $contacts $kind]]
        foreach group [rings::components [rings::cover $grid [dict get $walls $kind]]] {
            set reached [rings::outside $grid $group]
            set inside [expr {[dict get $grid nx] * [dict get $grid ny] - [dict size $reached] - [dict size $group]}]
            if {$inside <= 0} { continue }
            set has_contact 0
            dict for {cell -} $group {
                if {[dict exists $contact_cells $cell]} { set has_contact 1; break }
            }
            # a Metal1 point on the ring, for the net name
            set point {}
            foreach tap [rings::rects $layout [lindex [dict get $tap_types $kind] 0]] {
                foreach metal $pure_metal1 {
                    set piece [rings::intersect $tap $metal]
                    if {$piece eq ""} { continue }
                    lassign $piece x0 y0 x1 y1
                    set cell [rings::cell_of $grid $x0 $y0]
                    if {[dict exists $group $cell]} {
                        set point [list $x0 $y0 [expr {min($x1, $x0 + 1)}] [expr {min($y1, $y0 + 1)}]]
                        break
                    }
                }
                if {$point ne ""} { break }
            }
            lappend rings [list $kind $group $reached $point $has_contact]
        }
    }

    # devices and the rings around them
    set result_devices {}
    foreach device $devices {
        lassign $device type rect
        lassign $rect x0 y0
        set cell [rings::cell_of $grid $x0 $y0]
        set well_group {}
        foreach group $well_groups {
            if {[dict exists $group $cell]} { set well_group $group; break }
        }
        set around {}
        set index 0
        foreach ring $rings {
            lassign $ring kind group reached point has_contact
            set wanted [dict get $device_rings $type]
            if {$kind eq $wanted && $has_contact && ![dict exists $reached $cell] && ![dict exists $group $cell]} {
                set in_well 1
                if {$wanted eq "ntap"} {
                    dict for {ring_cell -} $group {
                        if {$well_group eq "" || ![dict exists $well_group $ring_cell]} { set in_well 0; break }
                    }
                }
                if {$in_well} { lappend around $index }
            }
            incr index
        }
        lappend result_devices [list $type $rect $around]
    }
    set summary {}
    foreach ring $rings {
        lassign $ring kind group reached point has_contact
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
