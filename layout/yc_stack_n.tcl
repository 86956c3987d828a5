# ============================================================================
#  yc_stack_n.tcl  Build of the NMOS cascoded stack, two sides
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_stack_n yc_stack {{ptap B 1}} type nmos w 2.0 l 1.0 fingers1 8 fingers2 8 gates common cascode_w 2.0 cascode_l 0.5
quit -noprompt
