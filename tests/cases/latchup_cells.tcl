# ============================================================================
#  latchup_cells.tcl  Six cells at the LU.a boundary, built in Magic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. layout build.tcl]

set pmos_ring {{ntap B 1}}
set cmos_rings {{ptap VSS 1} {ntap VDD 1}}

yc_build yc_lu_pair_abba yc_diffpair $pmos_ring type pmos w 18.65 l 10 fingers 8 pattern abba
yc_build yc_lu_pair_ab   yc_diffpair $pmos_ring type pmos w 18.7 l 7 fingers 4 pattern ab
yc_build yc_lu_mirror    yc_mirror   $pmos_ring type pmos w 17.7 cascode_w 18.7 l 10 cascode_l 10 reference 1 ratio 2
yc_build yc_lu_stack     yc_stack    $pmos_ring type pmos fingers1 2 w 18.7 cascode_w 17.7 l 10 cascode_l 10
yc_build yc_lu_switch    yc_switch   $cmos_rings kind p wp 20 fingers_p 2 l 10 driver_wp 18.0 driver_fingers 2
yc_build yc_lu_nand2     yc_gate     $cmos_rings function nand2 wp 18.7 l 4 fingers 8
quit -noprompt
