# ============================================================================
#  yc_caparray.tcl  Build of the signoff unit-capacitor array
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_caparray yc_caparray {} w 8.0 l 8.0 shield VCM columns 12
quit -noprompt
