# ============================================================================
#  stack.test  Parameter limits and unit order of the stack generator
# ============================================================================

source [file join $root lib yc_stack.tcl]

proc stack_result {arguments} {
    if {[catch {yc_stack_shapes {*}$arguments} message]} {
        return [list rejected $message]
    }
    return accepted
}

proc stack_ports {arguments} {
    set ports {}
    foreach entry [yc_stack_shapes {*}$arguments] {
        if {[lindex $entry 0] eq "label"} { lappend ports [lindex $entry 1] }
    }
    return $ports
}

# Mean position of each side in a unit order
proc stack_centroids {order} {
    set sum(1) 0.0
    set sum(2) 0.0
    set count(1) 0
    set count(2) 0
    set index 0
    foreach side $order {
        set sum($side) [expr {$sum($side) + $index}]
        incr count($side)
        incr index
    }
    list [expr {$sum(1) / $count(1)}] [expr {$sum(2) / $count(2)}]
}

# ----------------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------------
# Each row: other parameters, the parameter, a value just inside, a value
# just outside, and the message expected for the outside value.

set two_sides      {}
set one_side       {fingers2 0}
set cascoded       {cascode_l 0.5}
set one_cascoded   {fingers2 0 cascode_l 0.5}

foreach {base name inside outside message} {
    two_sides    type      pmos  pfet   "*parameter type = 'pfet' is not nmos or pmos"
    two_sides    w         1.58  1.575  "*parameter w = 1.575 um is outside 1.58 to 20.0 um"
    one_side     w         1.16  1.155  "*parameter w = 1.155 um is outside 1.16 to 20.0 um"
    two_sides    w         20.0  20.005 "*parameter w = 20.005 um is outside 1.58 to 20.0 um"
    two_sides    w         2.005 2.002  "*parameter w = 2.002 um is not a multiple of 0.005 um"
    two_sides    w         2.0   two    "*parameter w = 'two' is not a number*"
    two_sides    l         0.3   0.295  "*parameter l = 0.295 um is outside 0.3 to 10.0 um"
    two_sides    l         10.0  10.005 "*parameter l = 10.005 um is outside 0.3 to 10.0 um"
    one_side     fingers1  2     0      "*parameter fingers1 = 0 is outside 2 to 64"
    one_side     fingers1  64    66     "*parameter fingers1 = 66 is outside 2 to 64"
    one_side     fingers1  4     3      "*parameter fingers1 = 3 is odd*"
    one_side     fingers1  4     4.0    "*parameter fingers1 = '4.0' is not an integer*"
    two_sides    fingers2  0     -2     "*parameter fingers2 = -2 is outside 0 to 64"
    two_sides    fingers2  64   66      "*parameter fingers2 = 66 is outside 0 to 64"
    two_sides    fingers2  8     5      "*parameter fingers2 = 5 is odd*"
    two_sides    gates     split both   "*parameter gates = 'both' is not common or split"
    one_side     gates     common split "*parameter gates = split needs a second side*"
    two_sides    cascode_l 0     0.295  "*parameter cascode_l = 0.295 um is outside 0.3 to 10.0 um, or 0 for no cascode row"
    two_sides    cascode_l 0.3   0.295  "*parameter cascode_l = 0.295 um is outside 0.3 to 10.0 um, or 0 for no cascode row"
    two_sides    cascode_l 10.0  10.005 "*parameter cascode_l = 10.005 um is outside 0.3 to 10.0 um, or 0 for no cascode row"
    two_sides    cascode_l 0.0   none   "*parameter cascode_l = 'none' is not a number*"
    cascoded     cascode_w 2.0   1.995  "*parameter cascode_w = 1.995 um is outside 2.0 to 20.0 um"
    one_cascoded cascode_w 1.16  1.155  "*parameter cascode_w = 1.155 um is outside 1.16 to 20.0 um"
    cascoded     cascode_w 20.0  20.005 "*parameter cascode_w = 20.005 um is outside 2.0 to 20.0 um"
    two_sides    ring      0.5   0.495  "*parameter ring = 0.495 um is outside 0.5 to 2.0 um"
    two_sides    ring      2.0   2.005  "*parameter ring = 2.005 um is outside 0.5 to 2.0 um"
} {
    set arguments [set $base]
    test yc_stack-$base-$name-$outside "yc_stack $name = $outside ($base)" -body {
        set good [stack_result [list {*}$arguments $name $inside]]
        lassign [stack_result [list {*}$arguments $name $outside]] verdict said
        list $good $verdict [string match $message $said]
    } -result {accepted rejected 1}
}

test yc_stack-cascode_w-unused "cascode_w is not read without a cascode row" -body {
    stack_result {cascode_w 1.0}
} -result accepted

test yc_stack-unknown "unknown parameter" -body {
    string match "*unknown parameter width*" [lindex [stack_result {width 2.0}] 1]
} -result 1

test yc_stack-odd-arguments "parameter without a value" -body {
    string match "*name value pairs*" [lindex [stack_result {w}] 1]
} -result 1

# ----------------------------------------------------------------------------
#  Common centroid
# ----------------------------------------------------------------------------

test yc_stack-equal-odd "equal sides of 3 units are refused, 4 units pass" -body {
    lassign [stack_result {fingers1 6 fingers2 6}] verdict message
    list $verdict [string match "*fingers2 = 6 equals fingers1 with an odd unit count*" $message] \
         [stack_result {fingers1 8 fingers2 8}]
} -result {rejected 1 accepted}

test yc_stack-unequal-odd "odd smaller side in an even row is refused, in both orders" -body {
    lassign [stack_result {fingers1 2 fingers2 6}] first message1
    lassign [stack_result {fingers1 6 fingers2 2}] second message2
    list $first $second [string match "*no common centroid*" $message1] [string match "*no common centroid*" $message2]
} -result {rejected rejected 1 1}

test yc_stack-unequal-odd-row "odd smaller side in an odd row passes, in both orders" -body {
    list [stack_result {fingers1 2 fingers2 4}] [stack_result {fingers1 4 fingers2 2}]
} -result {accepted accepted}

test yc_stack-order-equal "equal sides interleave as A B B A" -body {
    list [yc::stack::order 2 2] [yc::stack::order 4 4]
} -result {{1 2 2 1} {1 2 2 1 1 2 2 1}}

test yc_stack-order-single "one side fills the row" -body {
    yc::stack::order 3 0
} -result {1 1 1}

test yc_stack-order-unequal "smaller side centred, in both orders" -body {
    list [yc::stack::order 2 6] [yc::stack::order 6 2] [yc::stack::order 1 2] [yc::stack::order 2 1]
} -result {{2 1 2 2 2 2 1 2} {1 2 1 1 1 1 2 1} {2 1 2} {1 2 1}}

test yc_stack-centroid "both sides share a centroid over the accepted counts" -body {
    set missed {}
    foreach {first second} {2 2 4 4 16 16 1 2 2 1 2 6 6 2 3 4 4 3 2 10 10 2 5 12 12 5} {
        lassign [stack_centroids [yc::stack::order $first $second]] one two
        if {abs($one - $two) > 1e-9} { lappend missed "$first/$second" }
    }
    set missed
} -result {}

# ----------------------------------------------------------------------------
#  Ports
# ----------------------------------------------------------------------------

test yc_stack-ports-cascoded "two sides, common gate, cascode row" -body {
    stack_ports {cascode_l 0.5}
} -result {G C S D1 D2 B}

test yc_stack-ports-split "two sides, split gates, no cascode row" -body {
    stack_ports {gates split}
} -result {G1 G2 S D1 D2 B}

test yc_stack-ports-single "one side, no cascode row" -body {
    stack_ports {fingers2 0 type pmos}
} -result {G S D1 B}

test yc_stack-ports-single-cascoded "one side, cascode row" -body {
    stack_ports {fingers2 0 cascode_l 0.3 cascode_w 1.16 w 1.16}
} -result {G C S D1 B}
