# ============================================================================
#  assemble.test  Net maps, placement and routing of the block assembly
# ============================================================================

source [file join $root lib yc_assemble.tcl]

proc assemble_error {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# Demonstrator blocks: a mirror, a unit capacitor and a PMOS load
set mirror_call {yc_mirror type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 2 ratio 5}
set cap_call    {yc_capunit w 8.0 l 8.0 shield VCM}
set load_call   {yc_stack type pmos w 4.0 l 1.0 fingers1 8 fingers2 0}
set mirror_map  {IN IN OUT OUT CASC CASC S VSS B VSS}
set cap_map     {TOP OUT BOT VSS VCM VSS}
set load_map    {G VBP S VDD D1 OUT B VDD}
set demo_ports  {IN CASC VBP OUT VDD VSS}

proc demo_blocks {args} {
    global mirror_call cap_call load_call mirror_map cap_map load_map
    set defaults [dict create mirror_map $mirror_map cap_map $cap_map load_map $load_map \
                      mirror_place auto cap_place auto load_place {column 1} order {mirror cap load}]
    set options [dict merge $defaults $args]
    set blocks {}
    foreach name [dict get $options order] {
        lappend blocks [list $name [set ${name}_call] [dict get $options ${name}_place] [dict get $options ${name}_map]]
    }
    return $blocks
}

proc entries {shapes kind} {
    set result {}
    foreach entry $shapes {
        if {[lindex $entry 0] eq $kind} { lappend result $entry }
    }
    return $result
}

proc inside {point rect} {
    lassign $point x y
    lassign $rect x0 y0 x1 y1
    expr {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1}
}

# Via4 centres that lack Metal4 or Metal5 around them
proc loose_vias {shapes} {
    set loose {}
    foreach via [entries $shapes via4] {
        lassign [lindex $via 1] x0 y0 x1 y1
        set centre [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        foreach layer {m4 m5} {
            set found 0
            foreach metal [entries $shapes $layer] {
                if {[inside $centre [lindex $metal 1]]} { set found 1; break }
            }
            if {!$found} { lappend loose "$layer at $centre" }
        }
    }
    return $loose
}

# ----------------------------------------------------------------------------
#  Net maps
# ----------------------------------------------------------------------------

test assemble-demo "demonstrator assembles" -body {
    llength [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports]
} -match regexp -result {^[0-9]+$}

test assemble-map-unknown "a port the block does not have" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks cap_map {TOP OUT BOT VSS VCM VSS PLATE OUT}] ports $demo_ports}
} -result "yc_assemble: block cap has no port PLATE (ports: TOP, BOT, VCM)"

test assemble-map-twice "a port given twice in one block" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks load_map {G VBP S VDD D1 OUT B VDD D1 VDD}] ports $demo_ports}
} -result "yc_assemble: block load maps port D1 twice"

test assemble-map-empty "a block with no ports mapped" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks cap_map {}] ports $demo_ports}
} -result "yc_assemble: block cap has an empty port map (ports: TOP, BOT, VCM)"

test assemble-map-unmapped "a port left out of the map" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks mirror_map {IN IN OUT OUT CASC CASC S VSS}] ports $demo_ports}
} -result "yc_assemble: block mirror leaves port B unmapped"

test assemble-map-odd "a map with a port and no net" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks cap_map {TOP OUT BOT}] ports $demo_ports}
} -result "yc_assemble: block cap: port map must be port net pairs, got 'TOP OUT BOT'"

test assemble-map-net "a net that is no plain name" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks cap_map {TOP 1OUT BOT VSS VCM VSS}] ports $demo_ports}
} -result "yc_assemble: parameter cap TOP = '1OUT' is not a plain net name (a letter, then letters, digits or _)"

test assemble-no-ports "a shape list without labels" -body {
    assemble_error {yc::assemble::ports_of empty {{m1 {0 0 100 100}}}}
} -result "yc_assemble: block empty has no ports"

test assemble-label-twice "a shape list that labels one port twice" -body {
    assemble_error {yc::assemble::ports_of twin {{label A m3 {0 0 10 10}} {label A m3 {20 0 30 10}}}}
} -result "yc_assemble: block twin labels port A twice"

test assemble-ports-empty "no top-level ports" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks] ports {}}
} -result "yc_assemble: parameter ports is empty (a list of top-level nets is needed)"

test assemble-ports-twice "a top-level port named twice" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks] ports {IN OUT IN}}
} -result "yc_assemble: parameter ports names IN twice"

test assemble-ports-unknown "a top-level port no block uses" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks] ports {IN VREF}}
} -result "yc_assemble: parameter ports names VREF, which no block map uses"

# ----------------------------------------------------------------------------
#  Block entries
# ----------------------------------------------------------------------------

test assemble-blocks-empty "no blocks" -body {
    assemble_error {yc_assemble_shapes blocks {} ports {A}}
} -result "yc_assemble: parameter blocks is empty"

test assemble-entry-short "an entry without its map" -body {
    assemble_error {yc_assemble_shapes blocks [list [list cap $cap_call auto]] ports {OUT}}
} -result "yc_assemble: block entry 'cap {yc_capunit w 8.0 l 8.0 shield VCM} auto' is not {name {generator args} placement map}"

test assemble-name-twice "two blocks of one name" -body {
    assemble_error {yc_assemble_shapes blocks [list [list cap $cap_call auto $cap_map] [list cap $cap_call auto $cap_map]] ports {OUT}}
} -result "yc_assemble: block name cap is used twice"

test assemble-generator "a generator the assembly has no access rules for" -body {
    assemble_error {yc_assemble_shapes blocks [list [list array {yc_caparray} auto {VCM VCM}]] ports {VCM}}
} -result "yc_assemble: block array: generator 'yc_caparray' is not one of yc_diffpair, yc_mirror, yc_stack, yc_guardring, yc_capunit, yc_fetrows"

test assemble-generator-error "a generator error names the block" -body {
    assemble_error {yc_assemble_shapes blocks [list [list load {yc_stack fingers1 3 fingers2 0} auto {G G S S D1 D B B}]] ports {G}}
} -result "yc_assemble: block load: yc_stack: parameter fingers1 = 3 is odd (two-finger units)"

test assemble-access-rule "a label on a layer without an access rule" -body {
    assemble_error {yc::assemble::access fet odd {A {m2 {0 0 210 210}}} {A NET}}
} -result "yc_assemble: block odd: no access rule for port A on m2"

test assemble-access-strap "a strap takes a Via3 on its label, the jog 0.155 um past it" -body {
    set item [lindex [yc::assemble::access fet b {S {m3 {-905 265 -695 475}}} {S VSS}] 0]
    list [dict get $item y] [dict get $item x] [dict get $item shapes]
} -result {370 -645 {{via3 {-905 265 -695 475}}}}

test assemble-access-ring "a ring corner takes a Via1 to Via3 stack on 0.4 um landings" -body {
    set item [lindex [yc::assemble::access fet b {B {m1 {0 0 500 500}}} {B VSS}] 0]
    list [dict get $item y] [lmap shape [dict get $item shapes] { lindex $shape 0 }] [lindex [dict get $item shapes] 0 1]
} -result {250 {m2 m3 via1 via2 via3} {50 50 450 450}}

test assemble-access-shield "a shield is reached by a jog 0.5 um onto its floor" -body {
    set item [lindex [yc::assemble::access capunit c {VCM {m7 {-6500 -6500 -4500 -4500}}} {VCM VSS}] 0]
    list [dict get $item y] [dict get $item x] [dict get $item abut] [dict get $item shapes]
} -result {-5500 -6000 1 {}}

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------

test assemble-placement-word "a placement that is not auto or a column" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks cap_place {row 1}] ports $demo_ports}
} -result "yc_assemble: block cap: placement 'row 1' is not auto, {column K} or {column K Y}"

test assemble-placement-column "column just inside and just outside its range" -body {
    list [yc::assemble::check_placement b {column 15} 0] \
         [assemble_error {yc::assemble::check_placement b {column 16} 0}]
} -result {{15 auto} {yc_assemble: parameter b column = 16 is outside 0 to 15}}

test assemble-placement-y "explicit y on the 5 nm grid, and off it" -body {
    list [yc::assemble::check_placement b {column 1 20.005} 0] \
         [assemble_error {yc::assemble::check_placement b {column 1 20.002} 0}]
} -result {{1 20005} {yc_assemble: parameter b y = 20.002 um is not a multiple of 0.005 um}}

test assemble-gap "gap just inside and just outside its limits" -body {
    list [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports gap 1.8}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports gap 1.795}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports gap 50.005}]
} -result {accepted {yc_assemble: parameter gap = 1.795 um is outside 1.8 to 50.0 um} {yc_assemble: parameter gap = 50.005 um is outside 1.8 to 50.0 um}}

test assemble-stack-auto "auto blocks stack upward with the gap" -body {
    yc::assemble::stack {a b c} {{0 auto} {0 auto} {1 auto}} {1000 2000 500} 2000
} -result {{0 0} {0 3000} {1 0}}

test assemble-stack-explicit "an auto block goes above an explicit one, in both orders" -body {
    list [yc::assemble::stack {a b} {{0 10000} {0 auto}} {1000 1000} 2000] \
         [yc::assemble::stack {b a} {{0 auto} {0 10000}} {1000 1000} 2000]
} -result {{{0 10000} {0 13000}} {{0 0} {0 10000}}}

test assemble-stack-gap "blocks 1 nm short of the gap apart fail, in both orders" -body {
    list [yc::assemble::stack {a b} {{0 0} {0 3000}} {1000 1000} 2000] \
         [assemble_error {yc::assemble::stack {a b} {{0 0} {0 2999}} {1000 1000} 2000}] \
         [assemble_error {yc::assemble::stack {b a} {{0 2999} {0 0}} {1000 1000} 2000}]
} -result {{{0 0} {0 3000}} {yc_assemble: blocks a and b are closer than 2 um in column 0} {yc_assemble: blocks b and a are closer than 2 um in column 0}}

test assemble-stack-columns "blocks in different columns may share a height" -body {
    yc::assemble::stack {a b} {{0 0} {1 0}} {1000 1000} 2000
} -result {{0 0} {1 0}}

# ----------------------------------------------------------------------------
#  Plate exits
# ----------------------------------------------------------------------------
# The exit further right takes the higher jog, whatever order the labels
# come in.

proc exit_heights {ports} {
    set result {}
    foreach item [yc::assemble::access capunit cap $ports {TOP T BOT B}] {
        lappend result [dict get $item port] [dict get $item y]
    }
    lsort -stride 2 $result
}

test assemble-exits-order "plate exits in both label orders" -body {
    set top {m3 {350 6000 850 6500}}
    set bottom {m3 {1550 6000 2050 6500}}
    list [exit_heights [dict create TOP $top BOT $bottom]] [exit_heights [dict create BOT $bottom TOP $top]]
} -result {{BOT 7710 TOP 7210} {BOT 7710 TOP 7210}}

test assemble-exits-swapped "plate exits with the sides swapped" -body {
    set top {m3 {1550 6000 2050 6500}}
    set bottom {m3 {350 6000 850 6500}}
    exit_heights [dict create TOP $top BOT $bottom]
} -result {BOT 7210 TOP 7710}

# ----------------------------------------------------------------------------
#  Routes
# ----------------------------------------------------------------------------

test assemble-routes-space "routes of two nets 0.21 um apart pass, 0.205 um fail, in both orders" -body {
    set a {A m4 {0 0 1000 210}}
    set near {B m4 {0 415 1000 625}}
    set far {B m4 {0 420 1000 630}}
    list [assemble_error {yc::assemble::check_routes [list $a $far] {}}] \
         [assemble_error {yc::assemble::check_routes [list $a $near] {}}] \
         [assemble_error {yc::assemble::check_routes [list $near $a] {}}]
} -result {accepted {yc_assemble: route of A on m4 at (0.000, 0.000) um comes within 0.21 um of B} {yc_assemble: route of B on m4 at (0.000, 0.415) um comes within 0.21 um of A}}

test assemble-routes-garbled "a route with three coordinates fails" -body {
    catch {yc::assemble::check_routes {{A m4 {0 0 1000}} {B m4 {0 500 1000 710}}} {}}
} -result 1

test assemble-routes-layers "routes on different layers may cross" -body {
    assemble_error {yc::assemble::check_routes {{A m4 {0 0 1000 210}} {B m5 {0 0 210 1000}}} {}}
} -result accepted

test assemble-routes-block "a route near a block's metal fails unless it may touch that block" -body {
    set blocks [dict create cap {{m4 {2000 0 5000 3000}}}]
    list [assemble_error {yc::assemble::check_routes {{A m4 {0 0 1900 210} {}}} $blocks}] \
         [assemble_error {yc::assemble::check_routes {{A m4 {0 0 2500 210} cap}} $blocks}]
} -result {{yc_assemble: route of A on m4 at (0.000, 0.000) um comes within 0.21 um of block cap} accepted}

test assemble-routes-joined "every Via4 sits on Metal4 and Metal5, in both block orders" -body {
    list [loose_vias [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports]] \
         [loose_vias [yc_assemble_shapes blocks [demo_blocks order {load cap mirror} load_place auto cap_place {column 1}] ports $demo_ports]]
} -result {{} {}}

# Via4 count on each channel line, the Metal5 that is one line wide
proc line_spans {shapes} {
    set result {}
    foreach line [entries $shapes m5] {
        lassign [lindex $line 1] x0 y0 x1 y1
        if {$x1 - $x0 != 210} { continue }
        set count 0
        foreach via [entries $shapes via4] {
            lassign [lindex $via 1] vx0 vy0 vx1 vy1
            if {$vx0 >= $x0 && $vx1 <= $x1 && $vy0 >= $y0 && $vy1 <= $y1} { incr count }
        }
        lappend result $count
    }
    lsort -integer $result
}

test assemble-lines "line via counts, in both column orders" -body {
    # VDD 2 in one column, VSS 4 in one column, OUT 2 + trunk and 1 + trunk
    list [line_spans [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports]] \
         [line_spans [yc_assemble_shapes blocks [demo_blocks order {load mirror cap} mirror_place {column 1} cap_place auto load_place auto] ports $demo_ports]]
} -result {{2 2 3 4} {2 2 3 4}}

test assemble-trunk "the lowest jog is a trunk with one Via4 in each column, in both column orders" -body {
    set result {}
    foreach blocks [list [demo_blocks] [demo_blocks order {load mirror cap} mirror_place {column 1} cap_place auto load_place auto]] {
        set shapes [yc_assemble_shapes blocks $blocks ports $demo_ports]
        set trunk {}
        foreach jog [entries $shapes m4] {
            if {$trunk eq "" || [lindex $jog 1 1] < [lindex $trunk 1]} { set trunk [lindex $jog 1] }
        }
        set count 0
        foreach via [entries $shapes via4] {
            lassign [lindex $via 1] x0 y0 x1 y1
            if {[inside [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]] $trunk]} { incr count }
        }
        lappend result $count
    }
    set result
} -result {2 2}

# ----------------------------------------------------------------------------
#  Labels
# ----------------------------------------------------------------------------

test assemble-labels-order "ports labelled in the order given, in both orders" -body {
    list [lmap entry [entries [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports] label] { lindex $entry 1 }] \
         [lmap entry [entries [yc_assemble_shapes blocks [demo_blocks] ports [lreverse $demo_ports]] label] { lindex $entry 1 }]
} -result [list $demo_ports [lreverse $demo_ports]]

test assemble-labels-inner "nets that are not ports get plain labels" -body {
    set shapes [yc_assemble_shapes blocks [demo_blocks] ports {IN OUT VDD VSS}]
    list [lmap entry [entries $shapes label] { lindex $entry 1 }] [lmap entry [entries $shapes text] { lindex $entry 1 }]
} -result {{IN OUT VDD VSS} {CASC VBP}}

test assemble-labels-shield "a net first met at a shield is labelled on TopMetal2" -body {
    set blocks [demo_blocks order {cap mirror load} cap_map {TOP OUT BOT VSS VCM VSHIELD}]
    set shapes [yc_assemble_shapes blocks $blocks ports {VSHIELD}]
    lrange [lindex [entries $shapes label] 0] 0 2
} -result {label VSHIELD m7}

# ----------------------------------------------------------------------------
#  Shield
# ----------------------------------------------------------------------------

# Route shapes of one assembly, as {net layer rect touch}, taken from the call
# to the spacing check
proc shield_routes {blocks ports args} {
    rename yc::assemble::check_routes yc::assemble::check_routes_kept
    proc yc::assemble::check_routes {routes blocks} {
        set ::captured $routes
        yc::assemble::check_routes_kept $routes $blocks
    }
    set failed [catch {yc_assemble_shapes blocks $blocks ports $ports {*}$args} message]
    rename yc::assemble::check_routes {}
    rename yc::assemble::check_routes_kept yc::assemble::check_routes
    if {$failed} { error $message }
    return $::captured
}

# Pairs of signal lines, or of trunks, within 1 um of each other that have
# no shield route between them over their common length.  Trunks are the
# Metal4 below y = 0, where the demonstrator's blocks start.
proc unshielded {routes shield} {
    set result {}
    foreach layer {m5 m4} axis {0 1} {
        set signal {}
        set guard {}
        foreach route $routes {
            lassign $route net route_layer rect
            if {$route_layer ne $layer || ($layer eq "m4" && [lindex $rect 3] >= 0)} { continue }
            if {$net eq $shield} { lappend guard $rect } else { lappend signal [list $net $rect] }
        }
        foreach a $signal {
            foreach b $signal {
                lassign $a net_a rect_a
                lassign $b net_b rect_b
                if {$net_a eq $net_b} { continue }
                set lo_a [lindex $rect_a $axis]
                set lo_b [lindex $rect_b $axis]
                if {$lo_a >= $lo_b || $lo_b - $lo_a > 1000} { continue }
                set run_lo [expr {max([lindex $rect_a [expr {1 - $axis}]], [lindex $rect_b [expr {1 - $axis}]])}]
                set run_hi [expr {min([lindex $rect_a [expr {3 - $axis}]], [lindex $rect_b [expr {3 - $axis}]])}]
                if {$run_hi - $run_lo < 1000} { continue }
                set covered 0
                foreach rect $guard {
                    set lo [lindex $rect $axis]
                    if {$lo > $lo_a && $lo < $lo_b
                        && [lindex $rect [expr {1 - $axis}]] <= $run_lo && [lindex $rect [expr {3 - $axis}]] >= $run_hi} {
                        set covered 1
                        break
                    }
                }
                if {!$covered} { lappend result "$net_a $net_b $layer" }
            }
        }
    }
    return $result
}

test assemble-shield-slots "a shield slot on both sides of every line, in both net orders" -body {
    list [yc::assemble::slots {A B} VSS] [yc::assemble::slots {B A} VSS] [yc::assemble::slots {A B} {}] [yc::assemble::slots {} VSS]
} -result {{VSS A VSS B VSS} {VSS B VSS A VSS} {A B} VSS}

test assemble-shield-between "no two signal lines or trunks are neighbours, in both column orders" -body {
    set other [demo_blocks order {load mirror cap} mirror_place {column 1} cap_place auto load_place auto]
    list [unshielded [shield_routes [demo_blocks] $demo_ports] {}] \
         [unshielded [shield_routes [demo_blocks] $demo_ports shield VSS] VSS] \
         [unshielded [shield_routes $other $demo_ports shield VSS] VSS]
} -match regexp -result {^\{.+\} \{\} \{\}$}

test assemble-shield-joined "with a shield every Via4 sits on Metal4 and Metal5, in both column orders" -body {
    set other [demo_blocks order {load mirror cap} mirror_place {column 1} cap_place auto load_place auto]
    list [loose_vias [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield VSS]] \
         [loose_vias [yc_assemble_shapes blocks $other ports $demo_ports shield VDD]]
} -result {{} {}}

test assemble-shield-unknown "a shield net that no block map uses fails" -body {
    list [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield VREF}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield 1VSS}]
} -result {{yc_assemble: parameter shield names VREF, which no block map uses} {yc_assemble: parameter shield = '1VSS' is not a plain net name (a letter, then letters, digits or _)}}

test assemble-shield-space "a shield line moved 0.08 um toward a signal line passes, 0.085 um fails" -body {
    set routes [shield_routes [demo_blocks] $demo_ports shield VSS]

    # the first shield line with a signal line 0.5 um to its right
    set index -1
    foreach route $routes {
        incr index
        lassign $route net layer rect
        if {$net ne "VSS" || $layer ne "m5"} { continue }
        set found 0
        foreach other $routes {
            if {[lindex $other 0] ne "VSS" && [lindex $other 1] eq "m5" && [lindex $other 2 0] == [lindex $rect 0] + 500} {
                set found 1
            }
        }
        if {$found} { break }
    }
    if {!$found} { error "no shield line beside a signal line" }
    set result {}
    foreach step {80 85} {
        set moved [lreplace $routes $index $index [list VSS m5 [yc::assemble::shift $rect $step 0] {}]]
        lappend result [string map {"comes within" "within"} [assemble_error {yc::assemble::check_routes $moved {}}]]
    }
    set result
} -match regexp -result {^accepted \{yc_assemble: route of .* within 0.21 um of .*\}$}

# ----------------------------------------------------------------------------
#  Pins, trunks and guarded nets
# ----------------------------------------------------------------------------
# Pins are Metal5 drops to the lower edge.  The free places lie under the
# blocks, away from every Metal5 line, so the tests find them first.

proc free_places {shapes count} {
    set lines {}
    foreach entry $shapes {
        if {[lindex $entry 0] eq "m5"} { lappend lines [lindex $entry 1] }
    }
    lassign [yc::fet::extent $shapes] x0 - x1
    set places {}
    for {set x [expr {$x0 + 1000}]} {$x < $x1 && [llength $places] < $count} {incr x 1000} {
        set clear 1
        foreach rect $lines {
            if {$x > [lindex $rect 0] - 600 && $x < [lindex $rect 2] + 600} { set clear 0 }
        }
        if {$clear} { lappend places $x }
    }
    return $places
}

proc pin_list {nets places} {
    set pins {}
    foreach net $nets x $places { lappend pins $net [expr {$x / 1000.0}] }
    return $pins
}

test assemble-pins-drops "every pin is a Metal5 drop from its trunk to the labelled lower edge" -body {
    set trunked [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports trunks $demo_ports]
    set places [free_places $trunked 3]
    set shapes [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports pins [pin_list {IN OUT VDD} $places]]
    set edge [lindex [yc::fet::extent $shapes] 1]
    set found {}
    foreach net {IN OUT VDD} x $places {
        set label [lsearch -inline -index 1 [entries $shapes label] $net]
        set drop 0
        foreach metal [entries $shapes m5] {
            lassign [lindex $metal 1] x0 y0 x1 y1
            if {$y0 == $edge && $x0 < $x && $x < $x1 && $y1 - $y0 > 1000} { set drop 1 }
        }
        lappend found [list $net [lindex $label 2] [expr {[lindex $label 3 1] == $edge}] $drop]
    }
    list [llength $places] $found [loose_vias $shapes]
} -result {3 {{IN m5 1 1} {OUT m5 1 1} {VDD m5 1 1}} {}}

test assemble-pins-unchanged "trunks for every port leave the channels as pins find them" -body {
    set trunked [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports trunks $demo_ports]
    set places [free_places $trunked 2]
    set pinned [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports trunks $demo_ports \
                    pins [pin_list {CASC VBP} $places]]
    set lines [lambda_lines $trunked]
    expr {$lines eq [lambda_lines $pinned]}
} -setup {
    proc lambda_lines {shapes} {
        lsort [lmap entry [entries $shapes m5] { if {[lindex $entry 1 1] < 0} { continue } ; lindex $entry 1 }]
    }
} -result 1

test assemble-pins-errors "a pin of no port, two pins too close and an odd list fail" -body {
    list [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports pins {VREF 5.0}}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports pins {IN 5.0 OUT 5.995}}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports pins {IN 5.0 OUT 6.0}}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports pins {IN}}]
} -result {{yc_assemble: parameter pins names VREF, which is not a port} {yc_assemble: pins IN and OUT lie closer than 1 um} accepted {yc_assemble: parameter pins must be net x pairs, got 'IN'}}

test assemble-pins-crossing "a drop over a Metal5 line of another net fails the route check" -body {
    set drop [yc::assemble::drops IN {5000} 2000 -3000]
    set line [list OUT m5 {4800 -1000 5010 1500} ""]
    set near [list OUT m5 {5400 -1000 5610 1500} ""]
    list [assemble_error {yc::assemble::check_routes [concat $drop [list $line]] {}}] \
         [assemble_error {yc::assemble::check_routes [concat $drop [list $near]] {}}]
} -result {{yc_assemble: route of IN on m5 at (4.895, -3.000) um comes within 0.21 um of OUT} accepted}

test assemble-trunks-errors "a trunk asked for a net that is not a port fails" -body {
    assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports trunks {IN NB}}
} -result {yc_assemble: parameter trunks names NB, which is not a port}

test assemble-guard-slots "guard lines only beside guarded nets, in both orders" -body {
    list [yc::assemble::slots {A B C} VSS B] [yc::assemble::slots {B A C} VSS B] \
         [yc::assemble::slots {A B C} VSS {A C}] [yc::assemble::slots {A VSS B} VSS B]
} -result {{A VSS B VSS C} {VSS B VSS A C} {VSS A VSS B VSS C VSS} {A VSS B VSS}}

test assemble-guard-errors "a guard without a shield, or of a net no block has, fails" -body {
    list [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports guard OUT}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield VSS guard NB}] \
         [assemble_error {yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield VSS guard VSS}]
} -result {{yc_assemble: parameter guard needs a shield net} {yc_assemble: parameter guard names NB, which is no signal net of a block map} {yc_assemble: parameter guard names VSS, which is no signal net of a block map}}

test assemble-guard-beside "a guarded net has shield lines on both sides in its channel" -body {
    set shapes [yc_assemble_shapes blocks [demo_blocks] ports $demo_ports shield VSS guard OUT]
    list [loose_vias $shapes] [expr {[llength [entries $shapes m5]] > 0}]
} -result {{} 1}
