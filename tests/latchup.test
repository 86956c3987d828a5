# ============================================================================
#  latchup.test  Tap rows for LU.a and LU.b, and the boundary cells
# ============================================================================

source [file join $root lib yc_switch.tcl]

set magic_rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Tap rows of a shape list: tap rectangles beyond the ring's four sides
proc tap_rows {shapes {layer nsd}} {
    expr {[llength [lsearch -all -index 0 $shapes $layer]] - 4}
}

# Gaps chosen for rows given as {l w} in um, each row two long units
proc gaps_of {type widths} {
    set rows {}
    foreach width $widths {
        lappend rows [list 10000 [expr {round($width * 1000)}] {{G S D top} {G S D top}}]
    }
    yc::fet::tap_gaps test $type $rows [yc::fet::block $type $rows]
}

# Middle NMOS row of nine units whose outer nets alternate, so every unit is
# its own diffusion island and the middle ones lie far from the ring's sides
proc islands_row {} {
    set units {}
    for {set index 0} {$index < 9} {incr index} {
        lappend units [list M [expr {$index % 2 ? "T" : "S"}] D bottom]
    }
    list 10 2.0 $units
}

proc nmos_stack {below above} {
    set long {{G S D top} {G S D top}}
    yc_fetrows_shapes type nmos net VSS rows [list [list 10 $below $long] [islands_row] [list 10 $above $long]]
}

# ----------------------------------------------------------------------------
#  Tap-row decision
# ----------------------------------------------------------------------------
# A tap row goes in where a distance would pass 19.5 um (20 um of LU.a and
# LU.b less the 0.5 um margin).  Each pair of sets lies just inside and just
# past that point.

test latchup-short-rows "a pair of 20 um rows needs no tap row when the rows are short" -body {
    tap_rows [yc_diffpair_shapes type pmos w 20.0 l 0.3 fingers 4 pattern ab]
} -result 0

test latchup-pair "pair of two 18.125 um rows takes no tap row, of two 18.13 um rows one" -body {
    list [tap_rows [yc_diffpair_shapes type pmos w 18.125 l 7 fingers 4 pattern ab]] \
         [tap_rows [yc_diffpair_shapes type pmos w 18.13 l 7 fingers 4 pattern ab]]
} -result {0 1}

test latchup-mirror-wide-main "mirror with the wider main row: cascode 17.125 um none, 17.13 um one" -body {
    list [tap_rows [yc_mirror_shapes type pmos w 17.7 cascode_w 17.125 l 10 cascode_l 10 reference 1 ratio 2]] \
         [tap_rows [yc_mirror_shapes type pmos w 17.7 cascode_w 17.13 l 10 cascode_l 10 reference 1 ratio 2]]
} -result {0 1}

test latchup-mirror-wide-cascode "mirror with the wider cascode row: main 16.745 um none, 16.75 um one" -body {
    list [tap_rows [yc_mirror_shapes type pmos w 16.745 cascode_w 17.7 l 10 cascode_l 10 reference 1 ratio 2]] \
         [tap_rows [yc_mirror_shapes type pmos w 16.75 cascode_w 17.7 l 10 cascode_l 10 reference 1 ratio 2]]
} -result {0 1}

test latchup-switch "p switch of 20 um: driver 15.4 um none, 15.45 um one, the NMOS none" -body {
    set inside [yc_switch_shapes kind p wp 20 fingers_p 2 l 10 driver_wp 15.4 driver_fingers 2]
    set past [yc_switch_shapes kind p wp 20 fingers_p 2 l 10 driver_wp 15.45 driver_fingers 2]
    list [tap_rows $inside] [tap_rows $past] [tap_rows $past psd]
} -result {0 1 0}

test latchup-nmos-below "N+ islands over a 17.32 um row reach the ring, over 17.325 um they take a p-tap row" -body {
    list [tap_rows [nmos_stack 17.32 20.0] psd] [tap_rows [nmos_stack 17.325 20.0] psd]
} -result {0 1}

test latchup-nmos-above "N+ islands under a 17.125 um row reach the ring, under 17.13 um they take a p-tap row" -body {
    list [tap_rows [nmos_stack 20.0 17.125] psd] [tap_rows [nmos_stack 20.0 17.13] psd]
} -result {0 1}

test latchup-fewest "one tap row, in the one gap that serves both sides, in either order" -body {
    list [gaps_of pmos {10 18.9 18.9}] [gaps_of pmos {18.9 18.9 10}]
} -result {1 0}

test latchup-two "three 18.95 um rows take a tap row in each gap" -body {
    gaps_of pmos {18.95 18.95 18.95}
} -result {0 1}

test latchup-six "each of the six boundary sets takes one n-tap row and no p-tap row" -body {
    lmap shapes [list \
        [yc_diffpair_shapes type pmos w 18.65 l 10 fingers 8 pattern abba] \
        [yc_diffpair_shapes type pmos w 18.7 l 7 fingers 4 pattern ab] \
        [yc_mirror_shapes type pmos w 17.7 cascode_w 18.7 l 10 cascode_l 10 reference 1 ratio 2] \
        [yc_stack_shapes type pmos fingers1 2 w 18.7 cascode_w 17.7 l 10 cascode_l 10] \
        [yc_switch_shapes kind p wp 20 fingers_p 2 l 10 driver_wp 18.0 driver_fingers 2] \
        [yc_gate_shapes function nand2 wp 18.7 l 4 fingers 8]] {
        list [tap_rows $shapes] [expr {[tap_rows $shapes psd] > 0}]
    }
} -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0}}

# ----------------------------------------------------------------------------
#  Tap-row geometry
# ----------------------------------------------------------------------------

test latchup-geometry "the tap row sits 1 um from both rows and runs from -0.4 um into the ring's right side" -body {
    set shapes [yc_diffpair_shapes type pmos w 18.7 l 7 fingers 4 pattern ab ring 0.5]
    set ring [yc::fet::extent [lsearch -all -inline -index 0 $shapes nsd]]
    set taps {}
    foreach entry [lsearch -all -inline -index 0 $shapes nsd] {
        lassign [lindex $entry 1] x0 y0 x1 y1
        if {$x0 == -400} { lappend taps [lindex $entry 1] }
    }
    set bottoms [lsort -integer -unique [lmap entry [lsearch -all -inline -index 0 $shapes pdiff] {lindex $entry 1 1}]]
    lassign [lindex $taps 0] x0 y0 x1 y1
    list [llength $taps] $bottoms $y0 $y1 [expr {$x1 == [lindex $ring 2]}]
} -result {1 {0 21200} 19700 20200 1}

test latchup-contact "the tap row's contact strip stays 0.17 um inside it and clear of the ring's strip" -body {
    set shapes [yc_diffpair_shapes type pmos w 18.7 l 7 fingers 4 pattern ab ring 0.5]
    set ring [yc::fet::extent [lsearch -all -inline -index 0 $shapes nsd]]
    set strips [lmap entry [lsearch -all -inline -index 0 $shapes nsc] {
        if {[lindex $entry 1 0] != -230} { continue }
        lindex $entry 1
    }]
    lassign [lindex $strips 0] x0 y0 x1 y1
    list [llength $strips] $y0 $y1 [expr {[lindex $ring 2] - 500 - $x1}]
} -result {1 19870 20030 170}

# ----------------------------------------------------------------------------
#  Refused and garbled inputs
# ----------------------------------------------------------------------------

test latchup-unreachable "a row that no tap row can bring within reach fails, naming LU.a" -body {
    set rows {{10000 45000 {{G S D top} {G S D top}}}}
    list [catch {yc::fet::tap_gaps test pmos $rows [yc::fet::block pmos $rows]} message] $message
} -result {1 {test: row 1 lies beyond 19.5 um of every tap that a tap row can give (LU.a)}}

test latchup-no-rows "an empty row list fails" -body {
    list [catch {yc::fet::tap_gaps test pmos {} {}} message] $message
} -result {1 {test: no rows}}

test latchup-stray-diffusion "diffusion that starts no row fails" -body {
    set rows {{10000 5000 {{G S D top}}}}
    set body [concat [yc::fet::block pmos $rows] {{pdiff {0 777 500 1777}}}]
    list [catch {yc::fet::tap_gaps test pmos $rows $body} message] $message
} -result {1 {test: diffusion at y = 0.777 um starts no row}}

test latchup-missing-diffusion "a row without diffusion fails" -body {
    set rows {{10000 5000 {{G S D top}}} {10000 5000 {{G S D top}}}}
    set body [lsearch -all -inline -not -regexp [yc::fet::block pmos $rows] {^pdiff \{\S+ 6000 }]
    list [catch {yc::fet::tap_gaps test pmos $rows $body} message] $message
} -result {1 {test: row 2 has no diffusion}}

# ----------------------------------------------------------------------------
#  Boundary cells: guard rings and DRC
# ----------------------------------------------------------------------------
# tests/cases/latchup_cells.tcl builds the six cells into build/, and one
# signoff run judges their DRC and plants tests/cases/latchup_no_taps.patch,
# under which every one of them must fail LU.a and nothing else.

set latchup_cells {yc_lu_pair_abba yc_lu_pair_ab yc_lu_mirror yc_lu_stack yc_lu_switch yc_lu_nand2}
exec magic -dnull -noconsole -rcfile $magic_rc [file join $root tests cases latchup_cells.tcl] </dev/null >/dev/null 2>@1

test latchup-rings "the six cells pass the guard-ring check, one ring per kind" -body {
    set status [catch {exec bash [file join $root scripts rings.sh] {*}$latchup_cells} output]
    list $status [llength [regexp -all -inline -line {^rings: yc_lu_\w+: pass$} $output]]
} -result {0 6}

test latchup-drc "the six cells pass signoff's DRC, and fail LU.a alone without tap rows" -body {
    set saved [pwd]
    cd $root
    set status [catch {exec signoff run tests/cases/latchup.toml --only drc,faults -j 2 2>@1} output]
    cd $saved
    set handle [open [file join $root build signoff latchup faults no_tap_rows run.log] r]
    set planted [read $handle]
    close $handle
    set failed [regexp -all -inline -line {^[ \t]+fail (\S+)/LU\.a: } $planted]
    list $status [regexp -line {^PASS  drc +6 of 6 items passed} $output] \
         [regexp -line {^PASS  faults +1 of 1 items passed} $output] \
         [regexp -all -line {^[ \t]+fail } $planted] \
         [lsort [lmap {line cell} $failed {set cell}]]
} -result [list 0 1 1 6 [lsort $latchup_cells]]
