# ============================================================================
#  yc_diffpair_p.tcl  Build of the PMOS input pair
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_diffpair_p yc_diffpair {{ntap B 1}} type pmos w 4.5 l 0.5 fingers 16 pattern abba
quit -noprompt
