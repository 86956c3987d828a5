# ============================================================================
#  switch.test  Parameter limits and ports of the switch and gate generators
# ============================================================================

source [file join $root lib yc_switch.tcl]

proc switch_result {generator arguments} {
    if {[catch {${generator}_shapes {*}$arguments} message]} {
        return [list rejected $message]
    }
    return accepted
}

proc switch_labels {generator arguments kind} {
    set names {}
    foreach entry [${generator}_shapes {*}$arguments] {
        if {[lindex $entry 0] eq $kind} { lappend names [lindex $entry 1] }
    }
    return $names
}

# ----------------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------------
# Each row: generator, other parameters, the parameter, a value just inside,
# a value just outside, and the message expected for the outside value.

set tg     {kind tg}
set single {kind n}
set pmos   {kind p}
set inv    {function inv}
set nand2  {function nand2}

foreach {generator base name inside outside message} {
    yc_switch tg     kind           p     cmos   "yc_switch: parameter kind = 'cmos' is not tg, n or p"
    yc_switch tg     wn             1.16  1.155  "yc_switch: parameter wn = 1.155 um is outside 1.16 to 20.0 um"
    yc_switch single wn             20.0  20.005 "yc_switch: parameter wn = 20.005 um is outside 1.16 to 20.0 um"
    yc_switch tg     wn             2.005 2.002  "yc_switch: parameter wn = 2.002 um is not a multiple of 0.005 um"
    yc_switch single wn             2.0   wide   "yc_switch: parameter wn = 'wide' is not a number*"
    yc_switch tg     fingers_n      2     0      "yc_switch: parameter fingers_n = 0 is outside 2 to 64"
    yc_switch single fingers_n      64    66     "yc_switch: parameter fingers_n = 66 is outside 2 to 64"
    yc_switch single fingers_n      4     3      "yc_switch: parameter fingers_n = 3 is odd (two-finger units)"
    yc_switch tg     fingers_n      4     4.0    "yc_switch: parameter fingers_n = '4.0' is not an integer*"
    yc_switch tg     wp             1.16  1.155  "yc_switch: parameter wp = 1.155 um is outside 1.16 to 20.0 um"
    yc_switch pmos   wp             20.0  20.005 "yc_switch: parameter wp = 20.005 um is outside 1.16 to 20.0 um"
    yc_switch pmos   wp             3.995 3.999  "yc_switch: parameter wp = 3.999 um is not a multiple of 0.005 um"
    yc_switch tg     fingers_p      2     0      "yc_switch: parameter fingers_p = 0 is outside 2 to 64"
    yc_switch pmos   fingers_p      64    66     "yc_switch: parameter fingers_p = 66 is outside 2 to 64"
    yc_switch pmos   fingers_p      6     7      "yc_switch: parameter fingers_p = 7 is odd (two-finger units)"
    yc_switch tg     l              0.3   0.295  "yc_switch: parameter l = 0.295 um is outside 0.3 to 10.0 um"
    yc_switch single l              10.0  10.005 "yc_switch: parameter l = 10.005 um is outside 0.3 to 10.0 um"
    yc_switch tg     driver_wn      1.16  1.155  "yc_switch: parameter driver_wn = 1.155 um is outside 1.16 to 20.0 um"
    yc_switch single driver_wn      20.0  20.005 "yc_switch: parameter driver_wn = 20.005 um is outside 1.16 to 20.0 um"
    yc_switch pmos   driver_wp      1.16  1.155  "yc_switch: parameter driver_wp = 1.155 um is outside 1.16 to 20.0 um"
    yc_switch tg     driver_wp      20.0  20.005 "yc_switch: parameter driver_wp = 20.005 um is outside 1.16 to 20.0 um"
    yc_switch tg     driver_fingers 2     0      "yc_switch: parameter driver_fingers = 0 is outside 2 to 16"
    yc_switch single driver_fingers 16    18     "yc_switch: parameter driver_fingers = 18 is outside 2 to 16"
    yc_switch pmos   driver_fingers 4     5      "yc_switch: parameter driver_fingers = 5 is odd (two-finger units)"
    yc_switch tg     ring           0.5   0.495  "yc_switch: parameter ring = 0.495 um is outside 0.5 to 2.0 um"
    yc_switch tg     ring           2.0   2.005  "yc_switch: parameter ring = 2.005 um is outside 0.5 to 2.0 um"
    yc_gate   inv    function       nor2  and2   "yc_gate: parameter function = 'and2' is not inv, nand2 or nor2"
    yc_gate   inv    wn             1.16  1.155  "yc_gate: parameter wn = 1.155 um is outside 1.16 to 20.0 um"
    yc_gate   nand2  wn             20.0  20.005 "yc_gate: parameter wn = 20.005 um is outside 1.16 to 20.0 um"
    yc_gate   nand2  wp             1.16  1.155  "yc_gate: parameter wp = 1.155 um is outside 1.16 to 20.0 um"
    yc_gate   inv    wp             20.0  20.005 "yc_gate: parameter wp = 20.005 um is outside 1.16 to 20.0 um"
    yc_gate   inv    wp             4.005 4.001  "yc_gate: parameter wp = 4.001 um is not a multiple of 0.005 um"
    yc_gate   nand2  l              0.3   0.295  "yc_gate: parameter l = 0.295 um is outside 0.3 to 10.0 um"
    yc_gate   inv    l              10.0  10.005 "yc_gate: parameter l = 10.005 um is outside 0.3 to 10.0 um"
    yc_gate   inv    fingers        2     0      "yc_gate: parameter fingers = 0 is outside 2 to 16"
    yc_gate   nand2  fingers        16    18     "yc_gate: parameter fingers = 18 is outside 2 to 16"
    yc_gate   inv    fingers        4     3      "yc_gate: parameter fingers = 3 is odd (two-finger units)"
    yc_gate   inv    fingers        2     two    "yc_gate: parameter fingers = 'two' is not an integer*"
    yc_gate   nand2  ring           0.5   0.495  "yc_gate: parameter ring = 0.495 um is outside 0.5 to 2.0 um"
    yc_gate   inv    ring           2.0   2.005  "yc_gate: parameter ring = 2.005 um is outside 0.5 to 2.0 um"
} {
    set arguments [set $base]
    test $generator-$base-$name-$outside "$generator $name = $outside ($base)" -body {
        set good [switch_result $generator [list {*}$arguments $name $inside]]
        lassign [switch_result $generator [list {*}$arguments $name $outside]] verdict said
        list $good $verdict [string match $message $said]
    } -result {accepted rejected 1}
}

test yc_switch-unused-sizes "a single switch reads only its own device sizes" -body {
    list [switch_result yc_switch {kind n wp 0.5 fingers_p 3}] [switch_result yc_switch {kind p wn 0.5 fingers_n 3}]
} -result {accepted accepted}

test yc_switch-kit-minimum-l "the kit's 0.13 um is below the row generator's 0.3 um" -body {
    lindex [switch_result yc_switch {kind p l 0.13}] 1
} -result "yc_switch: parameter l = 0.13 um is outside 0.3 to 10.0 um"

test yc_switch-missing "an empty size is refused with its range" -body {
    lindex [switch_result yc_switch {wn {}}] 1
} -result "yc_switch: parameter wn is missing (allowed 1.16 to 20.0 um)"

test yc_switch-unknown "unknown parameter" -body {
    string match "yc_switch: unknown parameter w (known: kind, *" [lindex [switch_result yc_switch {w 2.0}] 1]
} -result 1

test yc_gate-odd-arguments "parameter without a value" -body {
    string match "*name value pairs*" [lindex [switch_result yc_gate {function}] 1]
} -result 1

# ----------------------------------------------------------------------------
#  Rows and ports
# ----------------------------------------------------------------------------

test yc_switch-rows-tg "tg: NMOS gate on EN, PMOS gate on ENB from the inverter" -body {
    yc::switch::rows tg 3.0 4 4.0 2 0.3 2.0 4.0 2
} -result {{{0.3 2.0 {{EN VSS ENB top}}} {0.3 3.0 {{EN A B top} {EN A B top}}}} {{0.3 4.0 {{EN VDD ENB top}}} {0.3 4.0 {{ENB A B top}}}}}

test yc_switch-rows-n "n: the NMOS gate is EN through two inverters" -body {
    yc::switch::rows n 2.0 2 0 0 0.5 1.5 3.0 2
} -result {{{0.3 1.5 {{EN VSS ENB top}}} {0.3 1.5 {{ENB VSS ENBUF top}}} {0.5 2.0 {{ENBUF A B top}}}} {{0.3 3.0 {{EN VDD ENB top}}} {0.3 3.0 {{ENB VDD ENBUF top}}}}}

test yc_switch-rows-p "p: the PMOS gate is ENB, the NMOS half holds only the inverter" -body {
    yc::switch::rows p 0 0 4.0 2 0.3 2.0 4.0 4
} -result {{{0.3 2.0 {{EN VSS ENB top} {EN VSS ENB top}}}} {{0.3 4.0 {{EN VDD ENB top} {EN VDD ENB top}}} {0.3 4.0 {{ENB A B top}}}}}

test yc_switch-ports "every kind has the ports A B EN VDD VSS in order" -body {
    lmap kind {tg n p} { switch_labels yc_switch [list kind $kind] label }
} -result {{A B EN VDD VSS} {A B EN VDD VSS} {A B EN VDD VSS}}

test yc_switch-inner "inner nets are labelled but are not ports" -body {
    lmap kind {tg n p} { switch_labels yc_switch [list kind $kind] text }
} -result {ENB {ENB ENBUF} ENB}

test yc_gate-ports "gate ports in order" -body {
    lmap function {inv nand2 nor2} { switch_labels yc_gate [list function $function] label }
} -result {{A Y VDD VSS} {A B Y VDD VSS} {A B Y VDD VSS}}

test yc_gate-series-node "NAND2 and NOR2 label their series node X" -body {
    lmap function {inv nand2 nor2} { switch_labels yc_gate [list function $function] text }
} -result {{} X X}

# ----------------------------------------------------------------------------
#  Free rows
# ----------------------------------------------------------------------------

set two_rows {{0.3 2.0 {{EN VSS ENB top}}} {0.3 2.0 {{EN A B top}}}}

foreach {name arguments message} [list \
    type        [list type nfet rows $two_rows]                        "yc_fetrows: parameter type = 'nfet' is not nmos or pmos" \
    net         [list net 1V rows $two_rows]                           "yc_fetrows: parameter net = '1V' is not a plain net name*" \
    ring        [list ring 0.495 rows $two_rows]                       "yc_fetrows: parameter ring = 0.495 um is outside 0.5 to 2.0 um" \
    empty       {rows {}}                                              "yc_fetrows: parameter rows is empty" \
    short-row   {rows {{0.3 2.0}}}                                     "yc_fetrows: row 1 '0.3 2.0' is not {l w units}" \
    side        {rows {{0.3 2.0 {{EN VSS ENB left}}}}}                 "yc_fetrows: row 1 unit 'EN VSS ENB left' is not*" \
    row-l       {rows {{0.295 2.0 {{EN VSS ENB top}}}}}                "yc_fetrows: parameter row 1 l = 0.295 um is outside 0.3 to 10.0 um" \
    row-w       {rows {{0.3 2.0 {{EN VSS ENB top}}} {0.3 1.155 {{EN A B top}}}}} \
                                                                       "yc_fetrows: parameter row 2 w = 1.155 um is outside 1.16 to 20.0 um" \
    row-w-three {rows {{0.3 1.575 {{A VSS X top} {B Y X top}}}}}       "yc_fetrows: parameter row 1 w = 1.575 um is outside 1.58 to 20.0 um" \
    ring-upper  {rows {{0.3 2.0 {{EN A B top}}} {0.3 2.0 {{EN VSS ENB top}}}}} \
                                                                       "yc_fetrows: the ring net VSS is a source or drain, so the first row must*" \
    ring-middle {rows {{0.3 2.0 {{EN ENB VSS top}}}}}                  "yc_fetrows: the ring net VSS is a source or drain, so the first row must*" \
    ring-bottom {rows {{0.3 2.0 {{EN VSS ENB bottom}}}}}               "yc_fetrows: the ring net VSS is a source or drain, so the first row must*" \
] {
    test yc_fetrows-$name "yc_fetrows refuses $name" -body {
        lassign [switch_result yc_fetrows $arguments] verdict said
        list $verdict [string match $message $said]
    } -result {rejected 1}
}

test yc_fetrows-accepted "the ring net may recur in upper rows once the first row opens with it" -body {
    list [switch_result yc_fetrows [list rows $two_rows]] \
         [switch_result yc_fetrows {rows {{0.3 1.58 {{A VSS X top} {B Y X top}}}}}] \
         [switch_result yc_fetrows {rows {{0.3 2.0 {{A VSS Y top}}} {0.3 2.0 {{B VSS Y top}}}}}] \
         [switch_result yc_fetrows {rows {{0.3 2.0 {{EN A B bottom}}}}}]
} -result {accepted accepted accepted accepted}

test yc_fetrows-ports "every net is a port, in strap order" -body {
    switch_labels yc_fetrows [list rows $two_rows] label
} -result {VSS ENB EN A B}
