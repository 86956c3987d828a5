# ============================================================================
#  yc_capunit.tcl  Build of the signoff unit capacitor
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_capunit yc_capunit {} w 8.0 l 8.0 shield VCM
quit -noprompt
