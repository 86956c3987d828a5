# ============================================================================
#  yc_switch_p.tcl  Build of the VREFP bottom-plate switch
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_switch_p yc_switch {{ptap VSS 1} {ntap VDD 1}} kind p wp 4.0 fingers_p 8 l 0.3 driver_wn 2.0 driver_wp 4.0 driver_fingers 2
quit -noprompt
