# ============================================================================
#  yc_switch_ntop.tcl  Build of the top-plate VCMI switch
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_switch_ntop yc_switch {{ptap VSS 1} {ntap VDD 1}} kind n wn 2.5 fingers_n 2 l 0.3 driver_wn 2.0 driver_wp 4.0 driver_fingers 2
quit -noprompt
