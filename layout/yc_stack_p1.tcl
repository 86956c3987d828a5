# ============================================================================
#  yc_stack_p1.tcl  Build of the single PMOS device
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_stack_p1 yc_stack {{ntap B 1}} type pmos w 4.0 l 1.0 fingers1 8 fingers2 0
quit -noprompt
