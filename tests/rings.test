# ============================================================================
#  rings.test  Guard-ring check on drawn cases and built cells
# ============================================================================

source [file join $root checks rings_core.tcl]

set magic_rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# ----------------------------------------------------------------------------
#  Analysis on hand-made rectangles
# ----------------------------------------------------------------------------
# A 10 x 10 ring of width 1 with a contact on its left side, Metal1 over it,
# and one NMOS gate in the middle.

proc square_ring {tap contact {gap 0}} {
    set sides [list {0 0 10 1} {0 9 10 10} {0 1 1 9} [list 9 1 10 [expr {9 - $gap}]]]
    if {$gap} { lappend sides [list 9 [expr {9 - $gap + 1}] 10 9] }
    dict create $tap $sides metal1 {{0 0 10 10}} $contact {{0 4 1 5}}
}

proc judged {layout declared nets} {
    rings::judge [rings::analyse $layout] $nets $declared 1.0
}

test rings-closed "closed p-tap ring around an NMOS" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {}

test rings-gap "a one-unit gap opens the ring" -body {
    set layout [square_ring psubdiff psubdiffcont 1]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} {}
} -result {{ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-metal-gap "Metal1 missing over one side opens the ring" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout metal1 {{0 0 10 1} {0 9 10 10} {0 1 1 9}}
    dict set layout nmos {{4 4 6 6}}
    llength [judged $layout {{ptap VSS 1}} {}]
} -result 2

test rings-wrong-kind "n-tap ring around an NMOS" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{ntap ring on VSS: declared 0, found 1} {ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-no-contact "a ring without a contact is no ring" -body {
    set layout [square_ring psubdiff none]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{ptap ring on VSS has no contact} {ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-pmos-well "PMOS ring outside the device's own n-well" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout pmos {{4 4 6 6}}
    dict set layout nwell {{2 2 8 8}}
    lindex [judged $layout {{ntap VDD 1}} VDD] end
} -result {pmos at (4.000, 4.000) um lies in no closed n-tap in its own n-well ring}

test rings-pmos-ok "PMOS inside an n-tap ring in its n-well" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout pmos {{4 4 6 6}}
    dict set layout nwell {{-1 -1 11 11}}
    judged $layout {{ntap VDD 1}} VDD
} -result {}

test rings-two "two devices, the second outside every ring" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{4 4 6 6} {20 4 22 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{nmos at (20.000, 4.000) um lies in no closed p-tap ring}}

test rings-empty "no transistors and no ring" -body {
    judged [dict create metal1 {{0 0 5 5}}] {} {}
} -result {}

test rings-declaration "a garbled declaration fails" -body {
    judged [dict create metal1 {{0 0 5 5}}] {{ptap VSS one}} {}
} -result {{declaration 'ptap VSS one' is not {ptap|ntap NET COUNT}}}

# ----------------------------------------------------------------------------
#  Magic on drawn cases
# ----------------------------------------------------------------------------

set case_folder [file join $root build test_rings]
file delete -force $case_folder
exec env RINGS_CASES=$case_folder magic -dnull -noconsole -rcfile $magic_rc \
    [file join $root tests cases rings_cases.tcl] </dev/null >/dev/null 2>@1

proc ring_check {layout declared} {
    global magic_rc root
    set status [catch {exec env RINGS_LAYOUT=$layout RINGS_DECLARED=$declared magic -dnull -noconsole \
        -rcfile $magic_rc [file join $root checks rings.tcl] </dev/null 2>@1} output]
    list $status [lsearch -all -inline -regexp [split $output \n] {^rings: }]
}

foreach {name expected} {
    ring_ok          {0 {rings: ring_ok: pass}}
    no_devices       {0 {rings: no_devices: pass}}
    ring_deleted     {1 {rings: ring_deleted: FAIL: ptap ring on VSS: declared 1, found 0}}
    ring_wrong_kind  {1 {rings: ring_wrong_kind: FAIL: ptap ring on VSS: declared 1, found 0}}
    ring_gap         {1 {rings: ring_gap: FAIL: ptap ring on VSS: declared 1, found 0}}
    unreadable       {1 {rings: unreadable: FAIL: layout '*' is not a Magic ihp-sg13g2 cell}}
    missing          {1 {rings: missing: FAIL: layout '*' is missing or unreadable}}
} {
    test rings-case-$name "ring check on case $name" -body {
        lassign [ring_check [file join $case_folder $name.mag] [file join $case_folder $name.rings]] status lines
        lassign $expected want_status want_line
        list [expr {$status == $want_status}] [expr {[lsearch -glob $lines $want_line] >= 0}]
    } -result {1 1}
}

test rings-case-no-declaration "a missing declaration fails" -body {
    lassign [ring_check [file join $case_folder ring_ok.mag] [file join $case_folder none.rings]] status lines
    list $status [string match "*ring declaration * is missing or unreadable" [lindex $lines 0]]
} -result {1 1}

test rings-no-cells "the script fails when no cell is named" -body {
    list [catch {exec bash [file join $root scripts rings.sh]} output] [string match "usage:*" $output]
} -result {1 1}

test rings-built "every built cell passes" -body {
    set status [catch {exec make -s -C $root rings} output]
    puts $output
    set status
} -result 0
