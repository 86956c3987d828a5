# ============================================================================
#  geometry.test  Rectangle helpers of the generators
# ============================================================================

source [file join $root lib yc_geom.tcl]

proc area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        incr total [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $total
}

test subtract-inside "cut inside a rectangle leaves a frame of four" -body {
    set pieces [yc::subtract {0 0 100 100} {{40 40 60 60}}]
    list [llength $pieces] [area $pieces]
} -result {4 9600}

test subtract-apart "cut beside a rectangle leaves it whole" -body {
    yc::subtract {0 0 100 100} {{100 0 200 100}}
} -result {{0 0 100 100}}

test subtract-cover "cut over a rectangle leaves nothing" -body {
    yc::subtract {10 10 20 20} {{0 0 100 100}}
} -result {}

test subtract-two "two cuts across a strip leave three pieces" -body {
    set pieces [yc::subtract {0 0 100 10} {{20 -5 30 15} {60 -5 70 15}}]
    list [llength $pieces] [area $pieces]
} -result {3 800}

test ring-area "ring between nested boxes" -body {
    area [yc::ring {0 0 100 100} {10 10 90 90}]
} -result 3600

test place-mirror "placing with both flips" -body {
    yc::place {1 2 3 4} 100 200 -1 -1
} -result {97 196 99 198}

test length-fine "length finer than 1 nm" -body {
    catch {yc::check_length cell w 8.0004 5 30} message
    set message
} -result {cell: parameter w = 8.0004 um is finer than 1 nm}

test touches-edge "boxes sharing an edge touch, 1 apart do not" -body {
    list [yc::touches {0 0 10 10} {10 0 20 10}] [yc::touches {0 0 10 10} {11 0 20 10}] \
         [yc::touches {10 0 20 10} {0 0 10 10}]
} -result {1 0 1}

test bound-orders "bounding box in both orders" -body {
    list [yc::bound {0 5 10 20} {-5 0 8 30}] [yc::bound {-5 0 8 30} {0 5 10 20}]
} -result {{-5 0 10 30} {-5 0 10 30}}

test snap-grid "snap to the 5 nm grid, halves away from zero" -body {
    list [yc::snap 8275.0] [yc::snap 8277.4] [yc::snap 8277.5] [yc::snap -8277.5]
} -result {8275 8275 8280 -8280}
