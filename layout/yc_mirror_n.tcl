# ============================================================================
#  yc_mirror_n.tcl  Build of the NMOS cascoded mirror, ratio 1:5
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_mirror_n yc_mirror {{ptap B 1}} type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 2 ratio 5
quit -noprompt
