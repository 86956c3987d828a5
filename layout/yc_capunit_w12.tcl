# ============================================================================
#  yc_capunit_w12.tcl  Build of a 12.52 um x 11.8 um unit capacitor
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_capunit_w12 yc_capunit {} w 12.52 l 11.8 shield VCM
quit -noprompt
