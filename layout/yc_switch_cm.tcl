# ============================================================================
#  yc_switch_cm.tcl  Build of the CMFB transmission gate
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_switch_cm yc_switch {{ptap VSS 1} {ntap VDD 1}} kind tg wn 2.0 fingers_n 2 wp 2.0 fingers_p 2 l 0.3 driver_wn 2.0 driver_wp 4.0 driver_fingers 2
quit -noprompt
