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
