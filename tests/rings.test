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
    set layout [dict create $tap $sides metal1 {{0 0 10 10}}]
    if {$contact ne ""} { dict set layout $contact {{0 4 1 5}} }
    return $layout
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
    judged $layout {{ptap VSS 1}} {}
} -result {{ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-wrong-kind "n-tap ring around an NMOS" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{ntap ring on VSS: declared 0, found 1} {ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-no-contact "a ring without a contact is no ring" -body {
    set layout [square_ring psubdiff {}]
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

# loose devices: three are named, and from the fourth on they are counted

test rings-loose-three "three loose devices, all named" -body {
    judged [dict create nmos {{20 0 22 2} {30 0 32 2} {40 0 42 2}}] {} {}
} -result {{nmos at (20.000, 0.000) um lies in no closed p-tap ring} {nmos at (30.000, 0.000) um lies in no closed p-tap ring} {nmos at (40.000, 0.000) um lies in no closed p-tap ring}}

test rings-loose-four "four loose devices, the fourth counted" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{4 4 6 6} {20 0 22 2} {30 0 32 2} {40 0 42 2} {50 0 52 2}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{nmos at (20.000, 0.000) um lies in no closed p-tap ring} {nmos at (30.000, 0.000) um lies in no closed p-tap ring} {nmos at (40.000, 0.000) um lies in no closed p-tap ring} {1 more device lies in no closed ring of its kind}}

test rings-loose-five "five loose NMOS and PMOS, two counted" -body {
    set layout [dict create nmos {{20 0 22 2} {30 0 32 2}} pmos {{40 0 42 2} {50 0 52 2} {60 0 62 2}}]
    dict set layout nwell {{39 -1 63 3}}
    judged $layout {} {}
} -result {{nmos at (20.000, 0.000) um lies in no closed p-tap ring} {nmos at (30.000, 0.000) um lies in no closed p-tap ring} {pmos at (40.000, 0.000) um lies in no closed n-tap in its own n-well ring} {2 more devices lie in no closed ring of their kind}}

# MOS types without a rule

test rings-hv-nmos "a thick-oxide NMOS inside a closed p-tap ring still fails" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{2 2 4 4}}
    dict set layout hvnmos {{6 6 8 8}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{hvnmos at (6.000, 6.000) um has no ring rule}}

test rings-hv-pmos "a thick-oxide PMOS inside a closed n-tap ring still fails" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout nwell {{-1 -1 11 11}}
    dict set layout hvpmos {{6 6 8 8}}
    judged $layout {{ntap VDD 1}} VDD
} -result {{hvpmos at (6.000, 6.000) um has no ring rule}}

test rings-hv-alone "a thick-oxide NMOS in a cell with no ring" -body {
    judged [dict create hvndiff {{0 0 4 2}} hvnmos {{1 0 2 2}}] {} {}
} -result {{hvndiff at (0.000, 0.000) um has no ring rule} {hvnmos at (1.000, 0.000) um has no ring rule}}

# Every type that identifies a device in the kit's Magic extraction, drawn
# alone: NMOS and PMOS need their rings, the MIM capacitor and the plain taps
# need nothing, and every other type fails by name.

proc kit_device_types {} {
    global env
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic]
    set canonical [dict create]
    set handle [open [file join $folder ihp-sg13g2.tech] r]
    set in_types 0
    foreach line [split [read $handle] \n] {
        if {[regexp {^types\s*$} $line]} { set in_types 1; continue }
        if {!$in_types} { continue }
        if {[regexp {^end\s*$} $line]} { break }
        if {[regexp {^\s*-?\S+\s+(\S+)\s*$} $line - names] && ![string match #* [string trim $line]]} {
            set names [split $names ,]
            foreach name $names { dict set canonical $name [lindex $names 0] }
        }
    }
    close $handle

    set types {}
    set handle [open [file join $folder ihp-sg13g2-extract.tech] r]
    foreach line [split [read $handle] \n] {
        if {![regexp {^\s*device\s+\S+\s+\S+\s+(\S+)} $line - identifiers]} { continue }
        foreach name [split $identifiers ,] {
            set name [string trimleft $name *]
            if {![dict exists $canonical $name]} { error "device type '$name' is not in the kit's type list" }
            lappend types [dict get $canonical $name]
        }
    }
    close $handle
    lsort -unique $types
}

test rings-kit-types "every device type of the kit's extraction is ringed, exempt or refused" -body {
    set types [kit_device_types]
    set wrong {}
    foreach type $types {
        set problems [judged [dict create $type {{0 0 2 2}}] {} {}]
        switch -- $type {
            nmos    { set want {{nmos at (0.000, 0.000) um lies in no closed p-tap ring}} }
            pmos    { set want {{pmos at (0.000, 0.000) um lies in no closed n-tap in its own n-well ring}} }
            mimcap - ptapdiff - ntapdiff { set want {} }
            default { set want [list "$type at (0.000, 0.000) um has no ring rule"] }
        }
        if {$problems ne $want} { lappend wrong $type $problems }
    }
    list [expr {[llength $types] > 10}] [expr {"hvnmos" in $types && "hvpmos" in $types}] $wrong
} -result {1 1 {}}

test rings-mim "a MIM capacitor alone needs no ring" -body {
    judged [dict create mimcap {{0 0 50 50}} mimcapcontact {{10 10 40 40}} metal5 {{-5 -5 55 55}} metal6 {{5 5 45 45}}] {} {}
} -result {}

test rings-empty "no transistors and no ring" -body {
    judged [dict create metal1 {{0 0 5 5}}] {} {}
} -result {}

test rings-declaration "a garbled declaration fails" -body {
    judged [dict create metal1 {{0 0 5 5}}] {{ptap VSS one}} {}
} -result {{declaration 'ptap VSS one' is not {ptap|ntap NET COUNT}}}

# contacts, corners and wells measured on the rectangles themselves

test rings-foreign-contact "an n-tap contact on a p-tap ring is no contact" -body {
    set layout [square_ring psubdiff nsubdiffcont]
    dict set layout nmos {{4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{ptap ring on VSS has no contact} {ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-corner-only "two halves that meet only at corners are no ring" -body {
    set layout [dict create psubdiff {{0 0 5 1} {0 1 1 5} {5 1 10 2} {9 2 10 10} {1 9 10 10} {1 5 2 9}} \
        metal1 {{0 0 10 10}} psubdiffcont {{0 4 1 5}} nmos {{4 4 6 6}}]
    judged $layout {{ptap VSS 1}} {}
} -result {{ptap ring on VSS: declared 1, found 0} {nmos at (4.000, 4.000) um lies in no closed p-tap ring}}

test rings-beyond "devices left of, below and far above the ring's box" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{-5 4 -4 5} {4 -5 5 -4} {4 40 5 41} {4 4 6 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{nmos at (-5.000, 4.000) um lies in no closed p-tap ring} {nmos at (4.000, -5.000) um lies in no closed p-tap ring} {nmos at (4.000, 40.000) um lies in no closed p-tap ring}}

test rings-on-wall "a gate whose corner lies on the ring is not inside it" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout nmos {{9 4 11 6}}
    judged $layout {{ptap VSS 1}} VSS
} -result {{nmos at (9.000, 4.000) um lies in no closed p-tap ring}}

test rings-nested "gates inside the inner ring and between two rings" -body {
    set layout [dict create psubdiff {{0 0 30 1} {0 29 30 30} {0 1 1 29} {29 1 30 29}
        {10 10 20 11} {10 19 20 20} {10 11 11 19} {19 11 20 19}} \
        metal1 {{0 0 30 30}} psubdiffcont {{0 4 1 5} {10 14 11 15}} nmos {{14 14 16 16} {4 4 6 6}}]
    set analysis [rings::analyse $layout]
    list [lmap device [dict get $analysis devices] {lindex $device 2}] [judged $layout {{ptap VSS 2}} {VSS VSS}]
} -result {{{0 1} 0} {}}

test rings-well-pieces "an n-well in two abutting pieces holds the ring" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout pmos {{4 4 6 6}}
    dict set layout nwell {{-1 -1 11 5} {-1 5 11 11}}
    judged $layout {{ntap VDD 1}} VDD
} -result {}

test rings-well-slot "a one-unit slot through the n-well under the ring" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout pmos {{4 4 6 6}}
    dict set layout nwell {{-1 -1 11 5} {-1 6 11 11} {2 5 8 6}}
    judged $layout {{ntap VDD 1}} VDD
} -result {{pmos at (4.000, 4.000) um lies in no closed n-tap in its own n-well ring}}

test rings-well-island "a PMOS on an n-well island apart from the ring's n-well" -body {
    set layout [square_ring nsubdiff nsubdiffcont]
    dict set layout pmos {{4 4 6 6}}
    dict set layout nwell {{-1 -1 11 2} {-1 8 11 11} {-1 2 2 8} {8 2 11 8} {3 3 7 7}}
    set island [judged $layout {{ntap VDD 1}} VDD]
    dict lappend layout nwell {2 4 3 5}
    list $island [judged $layout {{ntap VDD 1}} VDD]
} -result {{{pmos at (4.000, 4.000) um lies in no closed n-tap in its own n-well ring}} {}}

# the Metal1 point that names a ring: the first plain Metal1 part of the first tap type

test rings-name-point "the naming point follows the order of the Metal1 rectangles" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout metal1 {{5 0 10 10} {0 0 5 10}}
    set forward [lindex [dict get [rings::analyse $layout] rings] 0 1]
    dict set layout metal1 {{0 0 5 10} {5 0 10 10}}
    list $forward [lindex [dict get [rings::analyse $layout] rings] 0 1]
} -result {{5 0 6 1} {0 0 1 1}}

test rings-name-via "Via1 and the contact never name a ring" -body {
    set layout [square_ring psubdiff psubdiffcont]
    dict set layout via1 {{0 0 10 10}}
    dict set layout metal1 {{9 6 10 8}}
    lindex [dict get [rings::analyse $layout] rings] 0
} -result {ptap {9 6 10 7} 1}

# ----------------------------------------------------------------------------
#  Rectangle helpers
# ----------------------------------------------------------------------------

test rings-groups-edges "shared edges join, corners and one-unit gaps do not" -body {
    list [rings::groups {{0 0 2 2} {2 1 4 3} {4 3 6 5} {7 3 9 5} {0 2 1 4}}] \
        [rings::groups {{0 2 1 4} {7 3 9 5} {4 3 6 5} {2 1 4 3} {0 0 2 2}}]
} -result {{{0 1 4} 2 3} {{0 3 4} 1 2}}

test rings-groups-chain "a chain found from either end is one group" -body {
    set chain {{0 0 2 1} {1 1 3 2} {2 2 4 3} {3 3 5 4} {-6 0 -5 1}}
    list [rings::groups $chain] [rings::groups [lreverse $chain]]
} -result {{{0 1 2 3} 4} {0 {1 2 3 4}}}

test rings-groups-wide "a long rectangle joins one that starts far to its right" -body {
    list [rings::groups {{0 0 100 1} {50 5 51 6} {90 1 91 2}}] [rings::groups {{90 1 91 2} {50 5 51 6} {0 0 100 1}}]
} -result {{{0 2} 1} {{0 2} 1}}

test rings-groups-empty "no rectangles, no groups" -body {
    rings::groups {}
} -result {}

test rings-groups-garbled "a garbled or missing rectangle list fails" -body {
    list [catch {rings::groups {{0 0 2}}}] [catch {rings::groups {{0 0 2 x}}}] \
        [catch {rings::groups {{0 0 0 2}}}] [catch {rings::groups {{2 0 0 2}}}] [catch {rings::groups}]
} -result {1 1 1 1 1}

test rings-covered "rectangles covered by abutting pieces, in either order" -body {
    list [rings::covered {{0 0 10 4}} {{-1 -1 5 5} {5 0 11 4}}] [rings::covered {{0 0 10 4}} {{5 0 11 4} {-1 -1 5 5}}] \
        [rings::covered {{0 0 10 4} {2 4 3 5}} {{0 0 10 4} {2 4 3 5}}]
} -result {1 1 1}

test rings-covered-gap "a one-unit gap or a short piece leaves it uncovered, in either order" -body {
    list [rings::covered {{0 0 10 4}} {{0 0 5 4} {6 0 10 4}}] [rings::covered {{0 0 10 4}} {{6 0 10 4} {0 0 5 4}}] \
        [rings::covered {{0 0 10 4}} {{0 0 10 3}}] [rings::covered {{0 0 10 4}} {}] \
        [rings::covered {{0 0 10 4} {0 4 1 5}} {{0 0 10 4}}] [rings::covered {{0 4 1 5} {0 0 10 4}} {{0 0 10 4}}]
} -result {0 0 0 0 0 0}

test rings-covered-garbled "a garbled or missing rectangle fails" -body {
    list [catch {rings::covered {{0 0 10}} {{0 0 10 4}}}] [catch {rings::covered {{0 0 10 4}} {{0 0 a 4}}}] \
        [catch {rings::covered {{0 0 10 4}}}] [catch {rings::covered {} {{0 0 10 4}}}] \
        [catch {rings::covered {{0 4 10 4}} {{0 0 10 4}}}]
} -result {1 1 1 1 1}

test rings-encloses "points inside, on and beyond one ring" -body {
    set ring [rings::enclosure {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}]
    lmap point {{1 1} {8 8} {0 5} {9 5} {5 9} {-1 5} {-100 -100} {10 5} {5 10} {100 100}} {
        rings::encloses $ring {*}$point
    }
} -result {1 1 0 0 0 0 0 0 0 0}

test rings-enclosure-open "an open ring has no enclosure" -body {
    list [rings::enclosure {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 4} {9 5 10 9}}] \
        [rings::enclosure {{0 0 10 1}}]
} -result {{} {}}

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
    tap_row_ok       {0 {rings: tap_row_ok: pass}}
    tap_row_gap      {1 {rings: tap_row_gap: FAIL: ntap ring on B: declared 1, found 0}}
    tap_row_cut      {0 {rings: tap_row_cut: pass}}
    hv_nmos          {1 {rings: hv_nmos: FAIL: hvnmos at (*) um has no ring rule}}
    hv_pmos          {1 {rings: hv_pmos: FAIL: hvpmos at (*) um has no ring rule}}
    mim_only         {0 {rings: mim_only: pass}}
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

test rings-built-ota "the op-amp and the NMOS mirror pass, the op-amp with 15 p-tap and 11 n-tap rings" -body {
    set handle [open [file join $root build mag yc_ota.rings] r]
    set declared [string trim [read $handle]]
    close $handle
    set status [catch {exec bash [file join $root scripts rings.sh] yc_ota yc_mirror_n} output]
    list $declared $status [lsort [split $output \n]]
} -result {{{ptap VSS 16} {ntap VDD 11}} 0 {{rings: yc_mirror_n: pass} {rings: yc_ota: pass}}}

test rings-ota-slot "a one-unit slot through one p-tap ring of the op-amp opens it" -body {
    set folder [file join $root build test_rings]
    exec env RINGS_CASES=$folder RINGS_SOURCE=[file join $root build mag yc_ota.mag] magic -dnull -noconsole \
        -rcfile $magic_rc [file join $root tests cases rings_ota_slot.tcl] </dev/null >/dev/null 2>@1
    lassign [ring_check [file join $folder ota_slot.mag] [file join $folder ota_slot.rings]] status lines
    list $status [lsearch -inline -glob $lines {*ptap ring on VSS*}] \
        [expr {[lsearch -glob $lines {rings: ota_slot: FAIL: nmos at (*) um lies in no closed p-tap ring}] >= 0}] \
        [lsearch -all -inline -glob $lines {*n-tap*}]
} -result {1 {rings: ota_slot: FAIL: ptap ring on VSS: declared 16, found 15} 1 {}}

# Every cell that the Makefile builds, as make rings runs them
test rings-all-cells "every built cell passes its ring check" -body {
    set handle [open [file join $root Makefile] r]
    set makefile [read $handle]
    close $handle
    if {![regexp {CELLS\s*:=((?:[^\n]*\\\n)*[^\n]*)} $makefile - list]} { error "the Makefile has no CELLS list" }
    set cells [regexp -all -inline {\S+} [string map {\\ " "} $list]]
    set status [catch {exec bash [file join $root scripts rings.sh] {*}$cells} output]
    set passed [llength [regexp -all -inline -line {^rings: \S+: pass$} $output]]
    list $status [expr {$passed == [llength $cells] && [llength $cells] > 20}]
} -result {0 1}
