# ============================================================================
#  yc_caparray_w12.tcl  Build of the array at a 12.52 um x 11.8 um unit
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_caparray_w12 yc_caparray {} w 12.52 l 11.8 shield VCM columns 6
quit -noprompt
