# ============================================================================
#  yc_fet.tcl  Transistor rows, straps, guard rings and tap rows
# ============================================================================

source [file join [file dirname [info script]] yc_geom.tcl]

# ----------------------------------------------------------------------------
#  Rules, nm
# ----------------------------------------------------------------------------
# The source/drain contact column is held 0.27 um inside the diffusion, so the
# gate pads and buses just outside the diffusion keep Metal1 space from it.

namespace eval yc::fet {
    variable contact        160
    variable contact_gate   110
    variable region         380
    variable strip          210
    variable contact_inset  265
    variable strip_inset    215
    variable poly_end       180
    variable pad_centre     220
    variable poly_reach     370
    variable pad            260
    variable via            210
    variable endcap          50
    variable track_pitch    420
    variable row_gap       1000
    variable island_gap     300
    variable strap_offset   800
    variable strap_pitch    500
    variable ring_clear    1000
    variable well_enclosure 240
    variable min_l          300
    variable max_l        10000
    variable min_w         1000
    variable max_w        20000
    variable lu_reach     20000
    variable lu_margin      500
    variable tap_start      400
}

# Narrowest row that holds its Metal2 tracks over the diffusion, in um
proc yc::fet::min_w {tracks} {
    variable strip_inset
    variable endcap
    variable via
    variable track_pitch
    expr {(2 * ($strip_inset + $endcap) + $via + ($tracks - 1) * $track_pitch) / 1000.0}
}

proc yc::fet::check_type {cell type} {
    if {$type ni {nmos pmos}} {
        yc::fail $cell "parameter type = '$type' is not nmos or pmos"
    }
    return $type
}

proc yc::fet::layers {type} {
    if {$type eq "nmos"} {
        return {diff ndiff contact ndc tap psd tapcontact psc}
    }
    return {diff pdiff contact pdc tap nsd tapcontact nsc}
}

# ----------------------------------------------------------------------------
#  Row of two-finger units
# ----------------------------------------------------------------------------
# A unit is {gate outer middle side}: outer region, finger, middle region,
# finger, outer region, gates contacted on side top or bottom.  Neighbouring
# units share their outer region when its net agrees, or else the diffusion
# breaks.  A dummy finger at each end has gate, and both regions, on the net
# of the outer region next to it, so it is off.

proc yc::fet::tokens {units} {
    set tokens {}
    set first [lindex $units 0 1]
    lappend tokens [list region $first] [list finger $first top dummy]
    foreach unit $units {
        lassign $unit gate outer middle side
        set last [lindex $tokens end]
        if {[lindex $last 0] eq "region" && [lindex $last 1] ne $outer} {
            lappend tokens [list break] [list region $outer]
        } elseif {[lindex $last 0] ne "region"} {
            lappend tokens [list region $outer]
        }
        lappend tokens [list finger $gate $side device] [list region $middle] \
            [list finger $gate $side device] [list region $outer]
    }
    set last_net [lindex $tokens end 1]
    lappend tokens [list finger $last_net top dummy] [list region $last_net]
    return $tokens
}

# Returns a dict: shapes, width, tracks (net -> {y right}), buses (list of
# {net y left}) and the S/D net order.
proc yc::fet::row {type l w units} {
    variable contact
    variable contact_gate
    variable region
    variable strip
    variable contact_inset
    variable strip_inset
    variable poly_end
    variable pad_centre
    variable poly_reach
    variable pad
    variable via
    variable endcap
    variable track_pitch
    variable island_gap
    array set layer [yc::fet::layers $type]

    set shapes {}
    set x 0
    set island_start 0
    set regions {}
    set fingers {}
    foreach token [yc::fet::tokens $units] {
        switch -- [lindex $token 0] {
            region {
                lappend regions [list [lindex $token 1] $x]
                incr x $region
            }
            finger {
                lappend fingers [list {*}[lrange $token 1 end] $x [llength $regions]]
                incr x $l
            }
            break {
                lappend shapes [list $layer(diff) [list $island_start 0 $x $w]]
                incr x $island_gap
                set island_start $x
            }
        }
    }
    lappend shapes [list $layer(diff) [list $island_start 0 $x $w]]
    set width $x

    # source and drain columns
    set nets {}
    foreach item $regions {
        lassign $item net rx
        if {$net ni $nets} { lappend nets $net }
        lappend shapes [list $layer(contact) [list [expr {$rx + $contact_gate}] $contact_inset \
                                                   [expr {$rx + $contact_gate + $contact}] [expr {$w - $contact_inset}]]]
        lappend shapes [list m1 [list [expr {$rx + ($region - $strip) / 2}] $strip_inset \
                                      [expr {$rx + ($region + $strip) / 2}] [expr {$w - $strip_inset}]]]
    }
    if {2 * ($strip_inset + $endcap) + $via + ([llength $nets] - 1) * $track_pitch > $w} {
        error "yc::fet::row: w = [expr {$w / 1000.0}] um has no room for [llength $nets] Metal2 tracks"
    }

    # Metal2 tracks over the diffusion, one per net
    set tracks [dict create]
    set index 0
    foreach net $nets {
        set y [expr {$strip_inset + $endcap + $via / 2 + $index * $track_pitch}]
        set right 0
        foreach item $regions {
            lassign $item region_net rx
            if {$region_net ne $net} { continue }
            set cx [expr {$rx + $region / 2}]
            lappend shapes [list via1 [yc::centred $cx $y $via $via]]
            set right [expr {max($right, $cx + $via / 2)}]
        }
        dict set tracks $net [list $y $right]
        incr index
    }

    # gates, pads and buses
    set bus_ends [dict create]
    foreach item $fingers {
        lassign $item net side kind gx region_count
        set cx [expr {$gx + $l / 2}]
        if {$side eq "top"} {
            lappend shapes [list poly [list $gx [expr {-$poly_end}] [expr {$gx + $l}] [expr {$w + $poly_reach}]]]
            set py [expr {$w + $pad_centre}]
        } else {
            lappend shapes [list poly [list $gx [expr {-$poly_reach}] [expr {$gx + $l}] [expr {$w + $poly_end}]]]
            set py [expr {-$pad_centre}]
        }
        lappend shapes [list pc [yc::centred $cx $py $contact $contact]]
        lappend shapes [list m1 [yc::centred $cx $py $pad $pad]]
        if {$kind eq "dummy"} {
            # tie the dummy gate to its outer region
            set outer [expr {$region_count == 1 ? [lindex $regions 0 1] : [lindex $regions end 1]}]
            set sx0 [expr {$outer + ($region - $strip) / 2}]
            set sx1 [expr {$outer + ($region + $strip) / 2}]
            lappend shapes [list m1 [list $sx0 [expr {$w - $strip_inset - $strip}] $sx1 [expr {$py + $pad / 2}]]]
            lappend shapes [list m1 [yc::rect $sx0 [expr {$py - $pad / 2}] $cx [expr {$py + $pad / 2}]]]
            continue
        }
        set key [list $net $side $py]
        if {[dict exists $bus_ends $key]} {
            lassign [dict get $bus_ends $key] x0 x1
            dict set bus_ends $key [list [expr {min($x0, $cx)}] [expr {max($x1, $cx)}]]
        } else {
            dict set bus_ends $key [list $cx $cx]
        }
    }
    set buses {}
    dict for {key ends} $bus_ends {
        lassign $key net side py
        lassign $ends x0 x1
        set half [expr {$pad / 2}]
        lappend shapes [list m1 [list [expr {$x0 - $via / 2 - $endcap}] [expr {$py - $half}] [expr {$x1 + $half}] [expr {$py + $half}]]]
        lappend shapes [list via1 [yc::centred $x0 $py $via $via]]
        lappend buses [list $net $py [expr {$x0 + $via / 2}]]
    }
    dict create shapes $shapes width $width tracks $tracks buses $buses nets $nets
}

# ----------------------------------------------------------------------------
#  Block of rows with Metal3 straps on the left
# ----------------------------------------------------------------------------
# rows: list of {l w units}, stacked upward.  Every net reaches its own
# vertical Metal3 strap through a Metal2 line and Via2.  taps lists the gaps
# that hold a tap row, gap k lying above row k (from 0); such a gap opens by
# the tap width and a second row gap.

proc yc::fet::stacking {rows taps tap_width} {
    variable row_gap
    set bottoms {}
    set bands {}
    set y 0
    set index 0
    foreach spec $rows {
        lappend bottoms $y
        set y [expr {$y + [lindex $spec 1] + $row_gap}]
        if {$index in $taps} {
            lappend bands [list $y [expr {$y + $tap_width}]]
            set y [expr {$y + $tap_width + $row_gap}]
        }
        incr index
    }
    dict create bottoms $bottoms bands $bands
}

proc yc::fet::block {type rows {taps {}} {tap_width 0}} {
    variable strap_offset
    variable strap_pitch
    variable via
    variable endcap
    set shapes {}
    set links {}
    foreach spec $rows y [dict get [yc::fet::stacking $rows $taps $tap_width] bottoms] {
        lassign $spec l w units
        set row [yc::fet::row $type $l $w $units]
        foreach entry [dict get $row shapes] {
            lassign $entry layer rect
            lassign $rect x0 y0 x1 y1
            lappend shapes [list $layer [list $x0 [expr {$y0 + $y}] $x1 [expr {$y1 + $y}]]]
        }
        dict for {net track} [dict get $row tracks] {
            lassign $track ty right
            lappend links [list $net [expr {$ty + $y}] $right]
        }
        foreach bus [dict get $row buses] {
            lassign $bus net by right
            lappend links [list $net [expr {$by + $y}] $right]
        }
    }

    set straps {}
    foreach link $links {
        set net [lindex $link 0]
        if {$net ni $straps} { lappend straps $net }
    }
    set strap_x [dict create]
    set index 0
    foreach net $straps {
        dict set strap_x $net [expr {-$strap_offset - $index * $strap_pitch}]
        incr index
    }
    set half [expr {$via / 2}]
    foreach net $straps {
        set sx [dict get $strap_x $net]
        set low Inf
        set high -Inf
        foreach link $links {
            lassign $link link_net ly right
            if {$link_net ne $net} { continue }
            lappend shapes [list m2 [list [expr {$sx - $half - $endcap}] [expr {$ly - $half}] [expr {$right + $endcap}] [expr {$ly + $half}]]]
            lappend shapes [list via2 [yc::centred $sx $ly $via $via]]
            set low [expr {min($low, $ly)}]
            set high [expr {max($high, $ly)}]
        }
        # a strap stays at least 1 um long, above the Metal3 minimum area
        if {$high - $low < 1000} { set high [expr {$low + 1000}] }
        lappend shapes [list m3 [list [expr {$sx - $half}] [expr {$low - $half - $endcap}] [expr {$sx + $half}] [expr {$high + $half + $endcap}]]]
        lappend shapes [list strap $net [list [expr {$sx - $half}] [expr {$low - $half}] [expr {$sx + $half}] [expr {$low + $half}]]]
    }
    return $shapes
}

# ----------------------------------------------------------------------------
#  Guard ring
# ----------------------------------------------------------------------------
# kind ptap: p+ tap in the substrate; kind ntap: n+ tap inside an n-well that
# also covers everything within.  inner is the clear box inside the ring.

proc yc::fet::tap_layers {kind} {
    expr {$kind eq "ptap" ? {psd psc} : {nsd nsc}}
}

proc yc::fet::ring {kind inner width} {
    variable contact
    variable well_enclosure
    lassign [yc::fet::tap_layers $kind] tap tapcontact
    set shapes {}
    set outer [yc::grow $inner $width]
    foreach side [yc::ring $outer $inner] {
        lappend shapes [list $tap $side] [list m1 $side]
    }
    set inset [expr {($width - $contact) / 2}]
    foreach side [yc::ring [yc::grow $inner [expr {$width - $inset}]] [yc::grow $inner $inset]] {
        lappend shapes [list $tapcontact $side]
    }
    if {$kind eq "ntap"} {
        lappend shapes [list nwell [yc::grow $outer $well_enclosure]]
    }
    return $shapes
}

# Tap row of the ring's width over the band y0 y1, from x0 into the ring's
# right side at x1, with its contact strip held clear of that side's strip.
# It is joined to the ring on one side only, so a cut ring still shows as
# open to the guard-ring check.
proc yc::fet::tap_row {kind x0 y0 x1 y1 width} {
    variable contact
    lassign [yc::fet::tap_layers $kind] tap tapcontact
    set inset [expr {($width - $contact) / 2}]
    set rect [list $x0 $y0 [expr {$x1 + $width}] $y1]
    list [list $tap $rect] [list m1 $rect] \
         [list $tapcontact [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]]
}

# ----------------------------------------------------------------------------
#  Latch-up reach
# ----------------------------------------------------------------------------
# LU.a wants every point of P+ diffusion in the n-well within 20 um of an
# n-tap, and LU.b some point of every N+ diffusion island in the substrate
# within 20 um of a p-tap.  The taps here are the ring's inner edges and the
# tap rows, so a distance is the nearer of two walls across x, or of the tap
# faces below and above in y.  A tap row goes in only where a row would
# otherwise pass 20 um less lu_margin.

# Largest distance from a point of [from, to] to the nearer of the walls low
# and high
proc yc::fet::farthest {low high from to} {
    if {2 * $from <= $low + $high && $low + $high <= 2 * $to} {
        return [expr {($high - $low) / 2.0}]
    }
    expr {max(min($from - $low, $high - $from), min($to - $low, $high - $to))}
}

# Gaps that take a tap row, lowest first.  body is the block drawn without
# tap rows, and every distance is taken in its coordinates: a tap row in gap
# k faces down from row_gap above row k and up from row_gap below row k + 1.
# Each tap row is set as high as the lowest row still out of reach allows,
# which gives the fewest.
proc yc::fet::tap_gaps {cell type rows body} {
    variable row_gap
    variable ring_clear
    variable lu_reach
    variable lu_margin
    if {[llength $rows] == 0} { error "$cell: no rows" }
    set limit [expr {$lu_reach - $lu_margin}]
    set rule [expr {$type eq "pmos" ? "LU.a" : "LU.b"}]
    array set layer [yc::fet::layers $type]
    lassign [yc::grow [yc::fet::extent $body] $ring_clear] left bottom right top

    # rows that the ring's sides leave out of reach
    set bottoms [dict get [yc::fet::stacking $rows {} 0] bottoms]
    set tops [lmap spec $rows y $bottoms { expr {$y + [lindex $spec 1]} }]
    set far {}
    set found {}
    foreach entry $body {
        lassign $entry name rect
        if {$name ne $layer(diff)} { continue }
        lassign $rect x0 y0 x1 y1
        if {$type eq "pmos"} {
            set out [expr {[yc::fet::farthest $left $right $x0 $x1] > $limit}]
        } else {
            set out [expr {min($x0 - $left, $right - $x1) > $limit}]
        }
        set index [lsearch -exact -integer $bottoms $y0]
        if {$index < 0} {
            error [format "%s: diffusion at y = %.3f um starts no row" $cell [expr {$y0 / 1000.0}]]
        }
        lappend found $index
        if {$out && $index ni $far} { lappend far $index }
    }
    for {set index 0} {$index < [llength $rows]} {incr index} {
        if {$index ni $found} { error "$cell: row [expr {$index + 1}] has no diffusion" }
    }

    # P+ wants every point in reach; an N+ island, its lower or its upper edge
    set taps {}
    set below $bottom
    set last -1
    foreach index [lsort -integer $far] {
        set y0 [lindex $bottoms $index]
        set y1 [lindex $tops $index]
        while {1} {
            if {$type eq "pmos"} {
                if {$y1 - $below <= $limit} { break }
                set lower [expr {max($y0, $below + $limit)}]
                set upper $lower
            } else {
                if {$y0 - $below <= $limit} { break }
                set lower $y0
                set upper $y1
            }
            if {$top - $upper <= $limit} { return $taps }
            set chosen -1
            for {set gap [expr {$last + 1}]} {$gap < [llength $rows] - 1} {incr gap} {
                if {$gap >= $index} {
                    set distance [expr {[lindex $tops $gap] + $row_gap - $upper}]
                } else {
                    set distance [expr {$lower - [lindex $bottoms $gap+1] + $row_gap}]
                }
                if {$distance <= $limit} { set chosen $gap }
            }
            if {$chosen < 0} {
                yc::fail $cell [format "row %d lies beyond %.1f um of every tap that a tap row can give (%s)" \
                                    [expr {$index + 1}] [expr {$limit / 1000.0}] $rule]
            }
            lappend taps $chosen
            set last $chosen
            set below [expr {[lindex $bottoms $chosen+1] - $row_gap}]
        }
    }
    return $taps
}

# Box around every shape of a list (labels and straps included)
proc yc::fet::extent {shapes} {
    set box {}
    foreach entry $shapes {
        set rect [lindex $entry end]
        if {$box eq ""} {
            set box $rect
            continue
        }
        lassign $box bx0 by0 bx1 by1
        lassign $rect x0 y0 x1 y1
        set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
    }
    return $box
}

# Block inside its ring; straps become labels, the ports among them in order
proc yc::fet::enclosed {cell type rows ports ring_net ring_width} {
    variable ring_clear
    variable tap_start
    set kind [expr {$type eq "nmos" ? "ptap" : "ntap"}]
    set body [yc::fet::block $type $rows]
    set taps [yc::fet::tap_gaps $cell $type $rows $body]
    if {[llength $taps]} {
        set body [yc::fet::block $type $rows $taps $ring_width]
    }
    set inner [yc::grow [yc::fet::extent $body] $ring_clear]
    set shapes {}
    set labels [dict create]
    foreach entry $body {
        if {[lindex $entry 0] eq "strap"} {
            dict set labels [lindex $entry 1] [lindex $entry 2]
        } else {
            lappend shapes $entry
        }
    }
    lappend shapes {*}[yc::fet::ring $kind $inner $ring_width]

    # tap rows start 0.4 um left of the rows, clear of the ring net's Metal1 drop
    foreach band [dict get [yc::fet::stacking $rows $taps $ring_width] bands] {
        lassign $band y0 y1
        lappend shapes {*}[yc::fet::tap_row $kind [expr {-$tap_start}] $y0 [lindex $inner 2] $y1 $ring_width]
    }

    # a strap on the ring net drops to Metal1 below its last link and joins the ring
    if {[dict exists $labels $ring_net]} {
        variable via
        variable endcap
        lassign [dict get $labels $ring_net] sx0 sy0 sx1 sy1
        set sx [expr {($sx0 + $sx1) / 2}]
        set ty [expr {$sy0 - 600}]
        set pad [expr {$via + 2 * $endcap}]
        lappend shapes [list m3 [list $sx0 [expr {$ty - $pad / 2}] $sx1 $sy1]]
        # 0.40 um square keeps the Metal2 island above its 0.144 um2 minimum area
        lappend shapes [list m2 [yc::centred $sx $ty 400 400]]
        lappend shapes [list via2 [yc::centred $sx $ty $via $via]]
        lappend shapes [list via1 [yc::centred $sx $ty $via $via]]
        lappend shapes [list m1 [list [expr {[lindex $inner 0] - $ring_width / 2}] [expr {$ty - $pad / 2}] \
                                      [expr {$sx + $pad / 2}] [expr {$ty + $pad / 2}]]]
    }
    lassign [yc::grow $inner $ring_width] x0 y0 x1 y1
    dict set labels $ring_net [list $x0 $y0 [expr {$x0 + $ring_width}] [expr {$y0 + $ring_width}]]
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "$cell: port $port has no strap"
        }
        set layer [expr {$port eq $ring_net ? "m1" : "m3"}]
        lappend shapes [list label $port $layer [dict get $labels $port]]
    }
    return $shapes
}
