# ============================================================================
#  yc_capunit_w26.tcl  Build of a 26.0 um x 25.2 um unit capacitor
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_capunit_w26 yc_capunit {} w 26.0 l 25.2 shield VCM
quit -noprompt
