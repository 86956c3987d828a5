# ============================================================================
#  generator.test  Parameter limits of the capacitor generators
# ============================================================================

source [file join $root lib yc_caparray.tcl]

proc rejects {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return rejected
}

proc accepts {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "rejected: $message"
    }
    return accepted
}

# ----------------------------------------------------------------------------
#  Unit size
# ----------------------------------------------------------------------------

foreach cell {yc_capunit yc_caparray} {
    foreach name {w l} {
        test $cell-$name-min "$cell $name at its lower limit" -body {
            accepts {${cell}_shapes $name 5.0}
        } -result accepted
        test $cell-$name-below "$cell $name one step below its lower limit" -body {
            rejects {${cell}_shapes $name 4.99} "*parameter $name = 4.99 um is outside 5.0 to 30.0 um"
        } -result rejected
        test $cell-$name-max "$cell $name at its upper limit" -body {
            accepts {${cell}_shapes $name 30.0}
        } -result accepted
        test $cell-$name-above "$cell $name one step above its upper limit" -body {
            rejects {${cell}_shapes $name 30.01} "*parameter $name = 30.01 um is outside*"
        } -result rejected
        test $cell-$name-grid "$cell $name off its 10 nm grid" -body {
            rejects {${cell}_shapes $name 8.005} "*parameter $name = 8.005 um is not a multiple of 0.01 um"
        } -result rejected
        test $cell-$name-text "$cell $name not a number" -body {
            rejects {${cell}_shapes $name eight} "*parameter $name = 'eight' is not a number*"
        } -result rejected
        test $cell-$name-missing "$cell $name given empty" -body {
            rejects {${cell}_shapes $name {}} "*parameter $name is missing*"
        } -result rejected
    }

    test $cell-shield-empty "$cell shield net empty" -body {
        rejects {${cell}_shapes shield {}} "*parameter shield is empty*"
    } -result rejected
    test $cell-shield-bad "$cell shield net not a plain name" -body {
        rejects {${cell}_shapes shield 1VCM} "*parameter shield = '1VCM' is not a plain net name*"
    } -result rejected
    test $cell-unknown "$cell unknown parameter" -body {
        rejects {${cell}_shapes width 8.0} "*unknown parameter width*"
    } -result rejected
    test $cell-odd-arguments "$cell parameter without a value" -body {
        rejects {${cell}_shapes w} "*name value pairs*"
    } -result rejected
}

test yc_capunit-shield-port "unit shield named like a plate port" -body {
    rejects {yc_capunit_shapes shield TOP} "*clashes with a plate port"
} -result rejected

test yc_caparray-shield-port "array shield named like an array port" -body {
    rejects {yc_caparray_shapes shield AGG} "*clashes with an array port"
} -result rejected

test yc_capunit-largest "unit at the largest size both ways" -body {
    accepts {yc_capunit_shapes w 30.0 l 30.0}
} -result accepted
test yc_caparray-largest "array at the largest unit and column count" -body {
    accepts {yc_caparray_shapes w 30.0 l 30.0 columns 22}
} -result accepted

# ----------------------------------------------------------------------------
#  Metal5 wall and slits across the size range
# ----------------------------------------------------------------------------

proc side_height {boxes name} {
    lassign [lindex [dict get $boxes $name] 0] - y0 - y1
    expr {$y1 - $y0}
}

proc units_at {w l places} {
    lmap place $places {
        lassign $place cx cy
        dict create cx $cx cy $cy fx 1 fy 1 kind active
    }
}

test yc_capunit-m5-narrow "plate 10.0 um wide keeps the 0.24 um Metal5 space" -body {
    yc::unit::m5_inset 8800 8800
} -result 240
test yc_capunit-m5-wide "plate 10.01 um wide takes the 0.6 um Metal5 space" -body {
    yc::unit::m5_inset 8810 8810
} -result 600
test yc_capunit-m5-orders "narrow side decides, in both orders" -body {
    list [yc::unit::m5_inset 8800 30000] [yc::unit::m5_inset 30000 8800] \
         [yc::unit::m5_inset 8810 30000] [yc::unit::m5_inset 30000 8810]
} -result {240 240 600 600}
test yc_capunit-m5-walls "Metal5 wall and via strip widths, 8.0 um and 12.52 um x 11.8 um" -body {
    set small [yc::unit::boxes 8000 8000]
    set large [yc::unit::boxes 12520 11800]
    list [side_height $small m5band] [side_height $small strip] \
         [side_height $large m5band] [side_height $large strip]
} -result {1420 720 700 600}

test yc_capunit-slit-sheet "single unit sheet of 30.0 um takes no slits, 30.01 um does" -body {
    set one [units_at 0 0 {{0 0}}]
    list [yc::unit::slitted 25000 25000 $one] [yc::unit::slitted 25010 25010 $one]
} -result {0 1}
test yc_capunit-slit-orders "slits need a sheet over 30 um both ways, in both orders" -body {
    set one [units_at 0 0 {{0 0}}]
    list [yc::unit::slitted 25000 30000 $one] [yc::unit::slitted 30000 25000 $one] \
         [yc::unit::slitted 25010 30000 $one] [yc::unit::slitted 30000 25010 $one]
} -result {0 0 1 1}
test yc_capunit-slit-touch "units that touch form one sheet, 1 nm apart they do not" -body {
    # 20 um units have 25 um outer boxes
    set joined [units_at 0 0 {{0 0} {25000 0} {0 25000} {25000 25000}}]
    set apart [units_at 0 0 {{0 0} {25001 0} {0 25001} {25001 25001}}]
    list [yc::unit::slitted 20000 20000 $joined] [yc::unit::slitted 20000 20000 $apart]
} -result {{1 1 1 1} {0 0 0 0}}
test yc_capunit-slit-groups "two array rows take slits at 10.96 um, not at 10.95 um" -body {
    # two rows of three at the array pitch, and one unit far away
    set result {}
    foreach l {10950 10960} {
        set py [yc::unit::pitch $l]
        set px [yc::unit::pitch 8000]
        set places [list [list 0 0] [list $px 0] [list [expr {2 * $px}] 0] \
                         [list 0 $py] [list $px $py] [list [expr {2 * $px}] $py] {0 100000}]
        lappend result [yc::unit::slitted 8000 $l [units_at 0 0 $places]]
    }
    set result
} -result {{0 0 0 0 0 0 0} {1 1 1 1 1 1 0}}

test yc_capunit-slits-largest "slits of the 30 um unit" -body {
    yc::unit::slits 30000 30000
} -result {m1 {{-9675 -10000 -6875 10000} {6875 -10000 9675 10000}} m4 {{-10000 -9675 10000 -6875} {-10000 6875 10000 9675}} m7 {{-10000 -9675 10000 -6875} {-10000 6875 10000 9675}}}
test yc_capunit-slits-rows "one slit row up to a 25.0 um pitch, two past it" -body {
    list [llength [dict get [yc::unit::slits 21900 21900] m4]] \
         [llength [dict get [yc::unit::slits 21910 21910] m4]] \
         [llength [dict get [yc::unit::slits 21900 21910] m1]] \
         [llength [dict get [yc::unit::slits 21910 21900] m1]]
} -result {1 2 1 2}
test yc_capunit-slits-short "slits of a 5 um wide unit stop 0.4 um inside the MIM" -body {
    dict get [yc::unit::slits 5000 12000] m4
} -result {{-2100 -1400 2100 1400}}

# ----------------------------------------------------------------------------
#  Columns and aggressor layers
# ----------------------------------------------------------------------------

test yc_caparray-columns-min "columns at the lower limit" -body {
    accepts {yc_caparray_shapes columns 6}
} -result accepted
test yc_caparray-columns-below "columns one pair below the lower limit" -body {
    rejects {yc_caparray_shapes columns 4} "*parameter columns = 4 is outside 6 to 22"
} -result rejected
test yc_caparray-columns-max "columns at the upper limit" -body {
    accepts {yc_caparray_shapes columns 22}
} -result accepted
test yc_caparray-columns-above "columns one pair above the upper limit" -body {
    rejects {yc_caparray_shapes columns 24} "*parameter columns = 24 is outside 6 to 22"
} -result rejected
test yc_caparray-columns-odd "odd columns" -body {
    rejects {yc_caparray_shapes columns 11} "*parameter columns = 11 is odd*"
} -result rejected
test yc_caparray-columns-text "columns not an integer" -body {
    rejects {yc_caparray_shapes columns 12.5} "*parameter columns = '12.5' is not an integer*"
} -result rejected
test yc_caparray-agg-one "aggressor on Metal5 alone" -body {
    accepts {yc_caparray_shapes agg metal5}
} -result accepted
test yc_caparray-agg-empty "aggressor layers empty" -body {
    rejects {yc_caparray_shapes agg {}} "*parameter agg is empty*"
} -result rejected
test yc_caparray-agg-wrong "aggressor on a layer not allowed" -body {
    rejects {yc_caparray_shapes agg {metal5 metal4}} "*parameter agg holds 'metal4'*"
} -result rejected
test yc_caparray-agg-twice "aggressor layer named twice" -body {
    rejects {yc_caparray_shapes agg {metal6 metal6}} "*names a layer twice"
} -result rejected

# ----------------------------------------------------------------------------
#  Position map
# ----------------------------------------------------------------------------

set ring [lrepeat 12 D]
set upper {D P7 P5 P3 P1 P9 P10 P2 P4 P6 P8 D}
set lower {D N7 N5 N3 N1 N9 N10 N2 N4 N6 N8 D}

test yc_caparray-map-default "default map is common-centroid with Cf central" -body {
    yc::array::default_map 12
} -result [list $ring $upper $lower $ring]

test yc_caparray-map-explicit "explicit default map" -body {
    accepts {yc_caparray_shapes map [list $ring $upper $lower $ring]}
} -result accepted

test yc_caparray-map-ring "active unit moved into the dummy ring" -body {
    set moved_ring [lreplace $ring 3 3 P3]
    set moved_upper [lreplace $upper 3 3 D]
    accepts {yc_caparray_shapes map [list $moved_ring $moved_upper $lower $ring]}
} -result accepted

test yc_caparray-map-missing "map with a unit missing" -body {
    rejects {yc_caparray_shapes map [list $ring [lreplace $upper 4 4 D] $lower $ring]} \
        "*parameter map has no position for unit P1"
} -result rejected

test yc_caparray-map-twice "map with a unit placed twice" -body {
    rejects {yc_caparray_shapes map [list [lreplace $ring 0 0 N6] $upper $lower $ring]} \
        "*parameter map places unit N6 twice*"
} -result rejected

test yc_caparray-map-unknown "map with an unknown unit" -body {
    rejects {yc_caparray_shapes map [list [lreplace $ring 0 0 Q1] $upper $lower $ring]} \
        "*position (0,0) holds 'Q1'*"
} -result rejected

test yc_caparray-map-short "map row too short" -body {
    rejects {yc_caparray_shapes map [list $ring [lrange $upper 0 10] $lower $ring]} \
        "*map row 1 has 11 positions, needs 12"
} -result rejected

test yc_caparray-map-rows "map with three rows" -body {
    rejects {yc_caparray_shapes map [list $ring $upper $lower]} "*map has 3 rows, needs 4"
} -result rejected

test yc_caparray-map-blocked "exit blocked by another active unit" -body {
    set blocked_ring [lreplace $ring 4 4 P1]
    set blocked_upper [lreplace $upper 4 5 P9 D]
    rejects {yc_caparray_shapes map [list $blocked_ring $blocked_upper $lower $ring]} \
        "*blocks the exit of unit P9 at (1,4) with unit P1"
} -result rejected

# ----------------------------------------------------------------------------
#  Transistor generators
# ----------------------------------------------------------------------------
# Each row: generator, parameter, a value just inside, a value just outside,
# and the message expected for the outside value.

source [file join $root lib yc_diffpair.tcl]
source [file join $root lib yc_mirror.tcl]
source [file join $root lib yc_guardring.tcl]

foreach {generator name inside outside message} {
    yc_diffpair  w          1.58  1.575 "*parameter w = 1.575 um is outside 1.58 to 20.0 um"
    yc_diffpair  w          20.0  20.005 "*parameter w = 20.005 um is outside 1.58 to 20.0 um"
    yc_diffpair  l          0.3   0.295 "*parameter l = 0.295 um is outside 0.3 to 10.0 um"
    yc_diffpair  l          10.0  10.005 "*parameter l = 10.005 um is outside 0.3 to 10.0 um"
    yc_diffpair  fingers    8     0     "*parameter fingers = 0 is outside 4 to 64"
    yc_diffpair  fingers    64    72    "*parameter fingers = 72 is outside 4 to 64"
    yc_diffpair  fingers    16    12    "*parameter fingers = 12 is not a multiple of 8*"
    yc_diffpair  pattern    ab    abab  "*parameter pattern = 'abab' is not abba or ab"
    yc_diffpair  type       nmos  nfet  "*parameter type = 'nfet' is not nmos or pmos"
    yc_diffpair  ring       2.0   2.005 "*parameter ring = 2.005 um is outside 0.5 to 2.0 um"
    yc_mirror    w          1.58  1.575 "*parameter w = 1.575 um is outside 1.58 to 20.0 um"
    yc_mirror    cascode_w  2.0   1.995 "*parameter cascode_w = 1.995 um is outside 2.0 to 20.0 um"
    yc_mirror    cascode_l  0.3   0.295 "*parameter cascode_l = 0.295 um is outside 0.3 to 10.0 um"
    yc_mirror    cascode_w  20.0  20.005 "*parameter cascode_w = 20.005 um is outside 2.0 to 20.0 um"
    yc_mirror    ratio      16    17    "*parameter ratio = 17 is outside 1 to 16"
    yc_mirror    ratio      2     0     "*parameter ratio = 0 is outside 1 to 16"
    yc_mirror    reference  4     5     "*parameter reference = 5 is outside 1 to 4"
    yc_mirror    ratio      4     5     "*gives an even row with an odd reference count*"
    yc_guardring width      2.0   1.995 "*parameter width = 1.995 um is outside 2.0 to 200.0 um"
    yc_guardring height     200.0 200.005 "*parameter height = 200.005 um is outside 2.0 to 200.0 um"
    yc_guardring kind       ntap  nwell "*parameter kind = 'nwell' is not ptap or ntap"
    yc_guardring units      32    33    "*parameter units = 33 is outside 0 to 32"
    yc_guardring cap_l      0.3   0.295 "*parameter cap_l = 0.295 um is outside 0.3 to 10.0 um"
    yc_guardring net        VDD   {}    "*parameter net is empty*"
    yc_guardring net        VDD   C     "*clashes with the capacitor port"
} {
    test $generator-$name-$outside "$generator $name = $outside" -body {
        list [accepts {${generator}_shapes $name $inside}] [rejects {${generator}_shapes $name $outside} $message]
    } -result {accepted rejected}
}

test yc_mirror-order "reference units sit symmetric about the centre" -body {
    list [yc::mirror::order 2 10] [yc::mirror::order 1 4]
} -result {{O O R O O O O O O R O O} {O O R O O}}
