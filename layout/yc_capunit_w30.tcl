# ============================================================================
#  yc_capunit_w30.tcl  Build of the largest unit capacitor, 30 um
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_capunit_w30 yc_capunit {} w 30.0 l 30.0 shield VCM
quit -noprompt
