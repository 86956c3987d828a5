# ============================================================================
#  rings_cases.tcl  Layouts for the ring-check tests, drawn in Magic
# ============================================================================
# RINGS_CASES names the output folder.  Each case is a small NMOS decap in a
# p-tap ring, changed in one way, with the ring declaration beside it.

source [file join [file dirname [file normalize [info script]]] .. .. layout build.tcl]

set folder [file normalize $env(RINGS_CASES)]
file mkdir $folder
cd $folder

proc case {name shapes declared {slot {}}} {
    load $name -silent
    yc::paint_shapes $shapes
    if {$slot ne ""} {
        box values {*}$slot
        erase psd
        erase psc
        erase nsd
        erase nsc
        erase m1
    }
    save $name
    set handle [open $name.rings w]
    puts $handle $declared
    close $handle
}

set decap [yc_guardring_shapes kind ptap net VSS units 1]
set ring_box [yc::fet::extent [lsearch -all -inline -index 0 $decap psd]]

# ring kept
case ring_ok $decap {{ptap VSS 1}}

# ring deleted, still declared
case ring_deleted [lsearch -all -inline -not -regexp -index 0 $decap {^(psd|psc)$}] {{ptap VSS 1}}

# n-tap ring with its own n-well band around the NMOS
set wrong {}
foreach entry $decap {
    switch -- [lindex $entry 0] {
        psd     { lappend wrong [list nsd [lindex $entry 1]] }
        psc     { lappend wrong [list nsc [lindex $entry 1]] }
        default { lappend wrong $entry }
    }
}
set band [yc::ring [yc::grow $ring_box 240] [yc::grow $ring_box -740]]
set wrong [concat [lmap side $band {list nwell $side}] $wrong]
case ring_wrong_kind $wrong {{ptap VSS 1}}

# one 5 nm slot through the left side of the ring
lassign $ring_box x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2}]
case ring_gap $decap {{ptap VSS 1}} [list [yc::um [expr {$x0 - 100}]] [yc::um $middle] [yc::um [expr {$x0 + 600}]] [yc::um [expr {$middle + 5}]]]

# PMOS pair with an n-tap row between its rows, whole, with a 5 nm slot
# through the ring's left side beside the lower row, and with the tap row cut
set pair [yc_diffpair_shapes type pmos w 18.7 l 7 fingers 4 pattern ab]
lassign [yc::fet::extent [lsearch -all -inline -index 0 $pair nsd]] pair_x0 - pair_x1
case tap_row_ok $pair {{ntap B 1}}
case tap_row_gap $pair {{ntap B 1}} [list [yc::um [expr {$pair_x0 - 100}]] [yc::um 9000] [yc::um [expr {$pair_x0 + 600}]] [yc::um 9005]]
set pair_middle [expr {($pair_x0 + $pair_x1) / 2}]
case tap_row_cut $pair {{ntap B 1}} [list [yc::um $pair_middle] [yc::um 19600] [yc::um [expr {$pair_middle + 5}]] [yc::um 20300]]

# the kit's own thick-oxide devices beside the ring, and a MIM capacitor alone
foreach {name device params shapes declared} [list \
    hv_nmos  sg13_hv_nmos {w 1.0 l 0.45} $decap {{ptap VSS 1}} \
    hv_pmos  sg13_hv_pmos {w 1.0 l 0.45} $decap {{ptap VSS 1}} \
    mim_only cap_cmim     {w 5.0 l 5.0}  {}     {}] {
    load $name -silent
    yc::paint_shapes $shapes
    box values [yc::um [expr {$x1 + 3000}]] [yc::um $y0] [yc::um [expr {$x1 + 3000}]] [yc::um $y0]
    magic::gencell sg13g2::$device device {*}$params
    foreach child [cellname list children $name] {
        load $child -silent
        save $child
    }
    load $name -silent
    save $name
    set handle [open $name.rings w]
    puts $handle $declared
    close $handle
}

# no transistors and no ring
case no_devices {{m1 {0 0 2000 2000}} {label PLATE m1 {0 0 500 500}}} {}

# a file that is not a layout
set handle [open unreadable.mag w]
puts $handle "this is not a Magic layout"
close $handle
set handle [open unreadable.rings w]
puts $handle {{ptap VSS 1}}
close $handle
quit -noprompt
