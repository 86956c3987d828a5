# ============================================================================
#  yc_stack_p2.tcl  Build of the PMOS cascoded stack, split 1:3
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_stack_p2 yc_stack {{ntap B 1}} type pmos w 2.0 l 0.5 fingers1 4 fingers2 12 gates split cascode_w 2.0 cascode_l 0.3
quit -noprompt
