# ============================================================================
#  yc_mirror_p.tcl  Build of the PMOS cascoded mirror, ratio 1:10
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_mirror_p yc_mirror {{ntap B 1}} type pmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 1 ratio 10
quit -noprompt
