# ============================================================================
#  yc_caparray_w30.tcl  Build of the unit-capacitor array at the largest unit
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_caparray_w30 yc_caparray {} w 30.0 l 30.0 shield VCM columns 6
quit -noprompt
