# ============================================================================
#  yc_mdac3.tcl  Fully differential 3-bit MDAC stage, laid out whole
# ============================================================================

source [file join [file dirname [info script]] yc_caparray.tcl]
source [file join [file dirname [info script]] yc_ota.tcl]
source [file join [file dirname [info script]] yc_cmfb.tcl]
source [file join [file dirname [info script]] yc_bank.tcl]

# ----------------------------------------------------------------------------
#  Floor plan, nm, in the frame of the array
# ----------------------------------------------------------------------------
# The P bank, the op-amp and the CMFB stand in one row above the array with
# their pins facing down into the P channel, and the N bank stands below the
# array, drawn as the mirror image of the P bank.  Each summing node runs
# along its edge of the array on Metal5 over a Metal4 floor, between two
# Metal5 guard lines, all on VCM.  The nets shared by the two banks run down
# the left side of the array on Metal3, under both floors.

namespace eval yc::mdac {
    variable array_args {w 8.0 l 8.0 shield VCM columns 12}
    variable bank_x    -165000
    variable ota_x      131000
    variable cmfb_x     336000
    variable line          210
    variable half          105
    variable endcap         50
    variable landing       400
    variable pitch         500
    variable bundle_x    -8000
    variable bundle_pitch  700
    variable riser_x    129600
    variable first_track  3500
    variable row_space     600
    variable guard_tie    8000
    variable pin_via       155

    # bank pins, um in the bank's own frame, placed under its blocks and
    # clear of every line that arrives from below
    variable bank_pins {
        B7 10.0 D7 11.0 VIN 12.0 VREFP 13.0 VREFN 14.0 VCMI 15.0 PH1E 16.0 CAL 17.0 VDD 18.0 VSS 19.0
        B5 40.0 D5 41.0  B3 70.0 D3 71.0  B1 100.0 D1 101.0
        CF 131.0 VOUT 132.0 VCM 133.0 PH1 134.0 PH2 135.0
        B2 162.0 D2 163.0  B4 192.0 D4 193.0  B6 224.0 D6 225.0  B8 252.5 D8 253.5
        SUM 285.0
    }

    # nets that the two banks share, in the order of the lines down the
    # left side, nearest the array first; PH2 also drives AGG
    variable bundle {PH2 PH1 PH1E CAL VCM VCMI VREFP VREFN VDD VSS D1 D2 D3 D4 D5 D6 D7 D8}

    # track order of the channels, nearest the array first
    variable shared_tracks {B1 B2 B3 B4 B5 B6 B7 B8 CF VIN PH2 PH1 PH1E CAL VCM VCMI VREFP VREFN
                            VDD VSS D1 D2 D3 D4 D5 D6 D7 D8 VOUT}
    variable p_tracks {VOUTN VBP CMFB CMC IBIAS}
}

# ----------------------------------------------------------------------------
#  Shape helpers
# ----------------------------------------------------------------------------

proc yc::mdac::hline {layer x0 x1 y} {
    variable half
    variable endcap
    list $layer [list [expr {min($x0, $x1) - $half - $endcap}] [expr {$y - $half}] \
                      [expr {max($x0, $x1) + $half + $endcap}] [expr {$y + $half}]]
}

proc yc::mdac::vline {layer x y0 y1} {
    variable half
    variable endcap
    list $layer [list [expr {$x - $half}] [expr {min($y0, $y1) - $half - $endcap}] \
                      [expr {$x + $half}] [expr {max($y0, $y1) + $half + $endcap}]]
}

proc yc::mdac::via {layer x y} {
    variable line
    list $layer [yc::centred $x $y $line $line]
}

# Metal3 up to Metal5 at one point
proc yc::mdac::stack35 {x y} {
    variable landing
    list [yc::mdac::via via3 $x $y] [list m4 [yc::centred $x $y $landing $landing]] [yc::mdac::via via4 $x $y]
}

proc yc::mdac::mirror {shapes axis} {
    lmap entry $shapes {
        set rect [lindex $entry end]
        lassign $rect x0 y0 x1 y1
        lset entry end [list $x0 [expr {$axis - $y1}] $x1 [expr {$axis - $y0}]]
        set entry
    }
}

# ----------------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------------

proc yc::mdac::ports_of {shapes} {
    set ports [dict create]
    foreach entry $shapes {
        if {[lindex $entry 0] eq "label"} {
            lassign $entry - name layer rect
            dict set ports $name $rect
        }
    }
    return $ports
}

# Pin centres {net x} in the array frame, and the y of the pin edge, of a
# cell whose own origin is placed at dx
proc yc::mdac::pins_of {shapes dx} {
    set result {}
    set edge {}
    foreach entry $shapes {
        if {[lindex $entry 0] ne "label" || [lindex $entry 2] ne "m5"} { continue }
        lassign $entry - name layer rect
        lassign $rect x0 y0 x1 y1
        lappend result $name [expr {($x0 + $x1) / 2 + $dx}]
        set edge $y0
    }
    list $result $edge
}

# ----------------------------------------------------------------------------
#  Summing zone
# ----------------------------------------------------------------------------
# Floor on Metal4 from the array edge e, bus and guards on Metal5, the guards
# a micrometre from the bus to keep its capacitance low.  The floor also
# extends to x = reach, where a strip over a riser must meet it.  Each top plate
# climbs from its Metal3 exit to the bus through a hole in the floor, as do
# the shielded drops from the row above.

proc yc::mdac::sum_zone {e x0 x1 climbs tie {reach 0}} {
    variable guard_tie
    set bus [expr {$e + 1500}]
    set shapes {}
    set floor [list [expr {min($x0, $tie) - 1000}] $e [expr {max($x1, $reach) + 1000}] [expr {$e + 3000}]]
    set holes [lmap x $climbs { yc::centred $x $bus 840 840 }]
    lappend shapes {*}[yc::mdac::cut m4 $floor $holes]
    lappend shapes [yc::mdac::hline m5 $x0 $x1 $bus]

    # guards, tied to the floor away from every climb
    set left [expr {$x0 - 800}]
    set right [expr {$x1 + 800}]
    foreach y [list [expr {$e + 300}] [expr {$e + 2700}]] {
        lappend shapes [yc::mdac::hline m5 $left $right $y]
        for {set x $left} {$x <= $right} {incr x $guard_tie} {
            set clear 1
            foreach other $climbs {
                if {abs($other - $x) < 1500} { set clear 0 }
            }
            if {$clear} { lappend shapes [yc::mdac::via via4 $x $y] }
        }
    }
    foreach x $climbs {
        lappend shapes {*}[yc::mdac::stack35 $x $bus]
    }
    return $shapes
}

# Metal3 exits of the top plates, up to the bus
proc yc::mdac::top_exits {e tops} {
    set bus [expr {$e + 1500}]
    lmap x $tops {
        list m3 [list [expr {$x - 250}] [expr {$e - 200}] [expr {$x + 250}] [expr {$bus + 155}]]
    }
}

# A pin of the row above, taken down to the bus on Metal3 under a Metal4
# strip on VCM, which meets the floor.  Tracks cross it only above the strip.
proc yc::mdac::shielded_drop {x e row_y} {
    variable pin_via
    variable landing
    set top [expr {$row_y + $pin_via}]
    set shapes [list [yc::mdac::via via4 $x $top] [list m4 [yc::centred $x $top $landing $landing]] \
                     [yc::mdac::via via3 $x $top] [yc::mdac::vline m3 $x [expr {$e + 1500}] $top]]
    lappend shapes [yc::mdac::strip $x $e $row_y]
}

proc yc::mdac::strip {x e row_y} {
    variable pin_via
    variable landing
    list m4 [list [expr {$x - 300}] [expr {$e + 2900}] [expr {$x + 300}] \
                  [expr {$row_y + $pin_via - $landing / 2 - 250}]]
}

# A rectangle less some holes, as a list of shapes
proc yc::mdac::cut {layer rect holes} {
    lassign $rect x0 y0 x1 y1
    set shapes {}
    set start $x0
    foreach hole [lsort -integer -index 0 $holes] {
        lassign $hole hx0 hy0 hx1 hy1
        if {$hx0 > $start} { lappend shapes [list $layer [list $start $y0 $hx0 $y1]] }
        if {$hy0 > $y0} { lappend shapes [list $layer [list $hx0 $y0 $hx1 $hy0]] }
        if {$hy1 < $y1} { lappend shapes [list $layer [list $hx0 $hy1 $hx1 $y1]] }
        set start $hx1
    }
    lappend shapes [list $layer [list $start $y0 $x1 $y1]]
    return $shapes
}

# ----------------------------------------------------------------------------
#  Channel router
# ----------------------------------------------------------------------------
# One Metal5 track per net, in the order given.  A pin of the row above is a
# Metal5 drop that ends at row_y; a Metal4 line joins it to the track.  A
# point from below is a Metal3 line, drawn by the caller, that ends on the
# track with a stacked via.

proc yc::mdac::channel {order y0 row_y points} {
    variable pitch
    variable pin_via
    set shapes {}
    set tracks [dict create]
    set index 0
    foreach net $order {
        if {![dict exists $points $net]} {
            yc::fail yc_mdac3 "channel net $net has no pin"
        }
        set y [expr {$y0 + $index * $pitch}]
        dict set tracks $net $y
        set xs {}
        foreach point [dict get $points $net] {
            lassign $point kind x
            lappend xs $x
            if {$kind eq "top"} {
                lappend shapes [yc::mdac::vline m4 $x $y [expr {$row_y + $pin_via}]] \
                               [yc::mdac::via via4 $x $y] [yc::mdac::via via4 $x [expr {$row_y + $pin_via}]]
            } else {
                lappend shapes {*}[yc::mdac::stack35 $x $y]
            }
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$high - $low < 1000} { set high [expr {$low + 1000}] }
        lappend shapes [yc::mdac::hline m5 $low $high $y]
        incr index
    }
    list $shapes $tracks
}

proc yc::mdac::row_y {count} {
    variable pitch
    variable row_space
    variable first_track
    expr {$first_track + ($count - 1) * $pitch + $row_space}
}

# ----------------------------------------------------------------------------
#  Plan
# ----------------------------------------------------------------------------
# Returns a dict: cells, the {name x y} origins of the placed cells; shapes,
# the wiring of the top cell; labels, its {kind name layer rect} entries.

proc yc::mdac::plan {} {
    variable array_args
    variable bank_x
    variable cmfb_x
    variable ota_x
    variable bundle
    variable bundle_x
    variable bundle_pitch
    variable riser_x
    variable first_track
    variable shared_tracks
    variable p_tracks
    variable half
    variable pin_via

    # array edges and exits
    set array [yc_caparray_shapes {*}$array_args]
    set array_ports [yc::mdac::ports_of $array]
    lassign [yc::fet::extent $array] ax0 ay0 ax1 ay1
    set e $ay1
    set axis [expr {$ay0 + $ay1}]
    foreach side {P N} {
        set tops($side) {}
        for {set k 1} {$k <= 10} {incr k} {
            lassign [dict get $array_ports TOP_$side$k] x0
            lappend tops($side) [expr {$x0 + 250}]
            lassign [dict get $array_ports BOT_$side$k] x0
            set bottom($side$k) [expr {$x0 + 250}]
        }
    }

    # cells and their pins
    variable bank_pins
    lassign [yc::mdac::pins_of [yc_bank_shapes side P pins $bank_pins] $bank_x] bank bank_edge
    lassign [yc::mdac::pins_of [yc_cmfb_shapes] $cmfb_x] cmfb cmfb_edge
    lassign [yc::mdac::pins_of [yc_ota_shapes] $ota_x] ota ota_edge
    set bundle_at [dict create]
    set index 0
    foreach net $bundle {
        dict set bundle_at $net [expr {$bundle_x - $index * $bundle_pitch}]
        incr index
    }

    # channel points, P and N alike for the bank's own nets
    set p_order [concat $shared_tracks $p_tracks]
    foreach side {P N} {
        set points($side) [dict create]
        for {set k 1} {$k <= 8} {incr k} {
            dict lappend points($side) B$k [list top [dict get $bank B$k]] [list bottom $bottom($side$k)]
        }
        dict lappend points($side) CF [list top [dict get $bank CF]] [list bottom $bottom(${side}9)] \
                                      [list bottom $bottom(${side}10)]
        dict lappend points($side) VIN [list top [dict get $bank VIN]]
        foreach net $bundle {
            dict lappend points($side) $net [list top [dict get $bank $net]] [list bottom [dict get $bundle_at $net]]
        }
    }
    dict lappend points(P) VOUT [list top [dict get $bank VOUT]] [list top [dict get $cmfb OUTP]] \
                                [list top [dict get $ota OUTP]]
    dict lappend points(N) VOUT [list top [dict get $bank VOUT]] [list bottom $riser_x]
    dict lappend points(P) VOUTN [list bottom $riser_x] [list top [dict get $cmfb OUTN]] [list top [dict get $ota OUTN]]
    foreach net {VCM PH1 PH2 VDD VSS} {
        dict lappend points(P) $net [list top [dict get $cmfb $net]]
    }
    foreach net {VDD VSS} {
        dict lappend points(P) $net [list top [dict get $ota $net]]
    }
    dict lappend points(P) PH1 [list top [dict get $ota RST]]
    dict lappend points(P) VBP [list top [dict get $cmfb VBP]] [list top [dict get $ota VBP]]
    dict lappend points(P) CMFB [list top [dict get $cmfb CMFB]] [list top [dict get $ota CMFB]]
    dict lappend points(P) CMC [list top [dict get $ota CMC_OUT]] [list top [dict get $ota CMC_IN]]
    dict lappend points(P) IBIAS [list top [dict get $ota IBIAS]]

    # channels; the N side is drawn as the P side and mirrored
    set y0 [expr {$e + $first_track}]
    set row(P) [expr {$e + [yc::mdac::row_y [llength $p_order]]}]
    set row(N) [expr {$e + [yc::mdac::row_y [llength $shared_tracks]]}]
    lassign [yc::mdac::channel $p_order $y0 $row(P) $points(P)] channel(P) track(P)
    lassign [yc::mdac::channel $shared_tracks $y0 $row(N) $points(N)] channel(N) track(N)

    # summing zones; the P bus ends at the op-amp's INN, the N bus below its
    # INP, where it rises to the pin
    set sum_x [dict get $bank SUM]
    set inn_x [dict get $ota INN]
    set inp_x [dict get $ota INP]
    set low [tcl::mathfunc::min {*}$tops(P)]
    set tie [dict get $bundle_at VCM]
    set zone(P) [yc::mdac::sum_zone $e $low $inn_x [concat $tops(P) $sum_x $inn_x] $tie $inp_x]
    set zone(N) [yc::mdac::sum_zone $e $low $inp_x [concat $tops(N) $sum_x $inp_x] $tie]
    foreach side {P N} {
        lappend zone($side) {*}[yc::mdac::top_exits $e $tops($side)] \
                            {*}[yc::mdac::shielded_drop $sum_x $e $row($side)]
    }
    lappend zone(P) {*}[yc::mdac::shielded_drop $inn_x $e $row(P)]
    set bus [expr {$e + 1500}]

    # the floors, and through them the array's shield, hang on the VCM line
    foreach side {P N} {
        lappend zone($side) [yc::mdac::via via3 $tie [expr {$e + 300}]]
    }

    # bottom-plate and Cf exits up to their tracks
    foreach side {P N} {
        set rises($side) {}
        for {set k 1} {$k <= 10} {incr k} {
            set net [expr {$k <= 8 ? "B$k" : "CF"}]
            set x $bottom($side$k)
            lappend rises($side) [list m3 [list [expr {$x - 250}] [expr {$e - 200}] [expr {$x + 250}] \
                                                [expr {[dict get $track($side) $net] + 155}]]]
        }
    }

    # shapes of the P frame, then the N side mirrored
    set shapes [concat $channel(P) $zone(P) $rises(P)]
    lappend shapes {*}[yc::mdac::mirror [concat $channel(N) $zone(N) $rises(N)] $axis]

    # lines between the frames: the shared nets, VOUTN and SUMN
    foreach net $bundle {
        set x [dict get $bundle_at $net]
        lappend shapes [yc::mdac::vline m3 $x [expr {$axis - [dict get $track(N) $net]}] [dict get $track(P) $net]]
    }
    lappend shapes [yc::mdac::vline m3 $riser_x [expr {$axis - [dict get $track(N) VOUT]}] [dict get $track(P) VOUTN]]
    set n_bus [expr {$axis - $bus}]
    lappend shapes [yc::mdac::vline m3 $inp_x $n_bus [expr {$row(P) + $pin_via}]] \
                   {*}[yc::mdac::stack35 $inp_x [expr {$row(P) + $pin_via}]] \
                   [yc::mdac::strip $inp_x $e $row(P)]

    # AGG from the PH2 line
    set agg_x [dict get $bundle_at PH2]
    set agg_y [expr {$axis / 2}]
    lappend shapes {*}[yc::mdac::stack35 $agg_x $agg_y] \
                   [list m5 [list [expr {$agg_x - $half - 50}] [expr {$agg_y - $half}] [expr {$ax0 + 400}] [expr {$agg_y + $half}]]]

    # labels: ports on their tracks, inner nets that the benches read
    set labels {}
    set names {VINP {P VIN} VINN {N VIN} VOUTP {P VOUT} VOUTN {P VOUTN} VREFP {P VREFP} VREFN {P VREFN}
               VCM {P VCM} VCMI {P VCMI} IBIAS {P IBIAS} PH1 {P PH1} PH1E {P PH1E} PH2 {P PH2}
               D1 {P D1} D2 {P D2} D3 {P D3} D4 {P D4} D5 {P D5} D6 {P D6} D7 {P D7} D8 {P D8}
               CAL {P CAL} VDD {P VDD} VSS {P VSS}}
    dict for {name where} $names {
        lassign $where side net
        lappend labels [yc::mdac::track_label label $name $side $net $points($side) $track($side) $axis]
    }
    foreach {name net} {CMFB CMFB VBP VBP CMC CMC} {
        lappend labels [yc::mdac::track_label text $name P $net $points(P) $track(P) $axis]
    }
    foreach side {P N} {
        for {set k 1} {$k <= 8} {incr k} {
            lappend labels [yc::mdac::track_label text B$side$k $side B$k $points($side) $track($side) $axis]
        }
        lappend labels [yc::mdac::track_label text CF$side $side CF $points($side) $track($side) $axis]
    }
    set label_x [expr {$low + 3000}]
    lappend labels [list text SUMP m5 [yc::centred $label_x $bus 210 210]] \
                   [list text SUMN m5 [yc::centred $label_x $n_bus 210 210]]

    set cells [list [list yc_caparray 0 0] \
                    [list bank_p $bank_x [expr {$row(P) - $bank_edge}]] \
                    [list bank_n $bank_x [expr {$axis - $row(N) + $bank_edge}]] \
                    [list yc_cmfb $cmfb_x [expr {$row(P) - $cmfb_edge}]] \
                    [list yc_ota $ota_x [expr {$row(P) - $ota_edge}]]]
    dict create cells $cells shapes $shapes labels $labels bank_pins $bank_pins
}

# Label square at the left end of a net's track
proc yc::mdac::track_label {kind name side net points tracks axis} {
    set x [tcl::mathfunc::min {*}[lmap point [dict get $points $net] { lindex $point 1 }]]
    set y [dict get $tracks $net]
    if {$side eq "N"} { set y [expr {$axis - $y}] }
    list $kind $name m5 [yc::centred $x $y 210 210]
}

# ----------------------------------------------------------------------------
#  Cell generator, run in Magic
# ----------------------------------------------------------------------------
# The banks become subcells of their own; the array, the op-amp and the CMFB
# are the library cells, read from the folder where they were built.

proc yc::mdac::corner {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x0 y0
    box values 0 0 1um 1um
    set nm [expr {1000.0 / [lindex [box values] 2]}]
    list [expr {round($x0 * $nm)}] [expr {round($y0 * $nm)}]
}

proc yc_mdac3 {args} {
    yc::parse_args yc_mdac3 {} $args
    set top [cellname list self]
    set plan [yc::mdac::plan]
    set bank_pins [dict get $plan bank_pins]

    # banks
    foreach {cell side mirrored} {yc_mdac3_bank_p P 0 yc_mdac3_bank_n N 1} {
        # a bank left from an earlier build would be painted over
        file delete -force $cell.mag
        load $cell -silent
        set shapes [yc_bank_shapes side $side pins $bank_pins]
        if {$mirrored} { set shapes [yc::mdac::mirror $shapes 0] }
        yc::paint_shapes $shapes
        save $cell
    }

    # placed cells, by the lower-left corner of their bounding boxes
    set corners [dict create]
    foreach {cell} {yc_caparray yc_mdac3_bank_p yc_mdac3_bank_n yc_cmfb yc_ota} {
        dict set corners $cell [yc::mdac::corner $cell]
    }
    load $top -silent
    set names {yc_caparray xarray bank_p xbank_p bank_n xbank_n yc_cmfb xcmfb yc_ota xota}
    foreach item [dict get $plan cells] {
        lassign $item key x y
        set cell [dict get {yc_caparray yc_caparray bank_p yc_mdac3_bank_p bank_n yc_mdac3_bank_n
                            yc_cmfb yc_cmfb yc_ota yc_ota} $key]
        lassign [dict get $corners $cell] cx cy
        box values [yc::um [expr {$x + $cx}]] [yc::um [expr {$y + $cy}]] \
                   [yc::um [expr {$x + $cx}]] [yc::um [expr {$y + $cy}]]
        getcell $cell
        identify [dict get $names $key]
        select clear
    }

    # wiring and labels
    yc::paint_shapes [concat [dict get $plan shapes] [dict get $plan labels]]
}
