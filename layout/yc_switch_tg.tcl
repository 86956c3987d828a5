# ============================================================================
#  yc_switch_tg.tcl  Build of the input sampling transmission gate
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_switch_tg yc_switch {{ptap VSS 1} {ntap VDD 1}} kind tg wn 3.0 fingers_n 4 wp 4.0 fingers_p 8 l 0.3 driver_wn 2.0 driver_wp 4.0 driver_fingers 2
quit -noprompt
