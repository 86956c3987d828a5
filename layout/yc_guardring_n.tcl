# ============================================================================
#  yc_guardring_n.tcl  Build of the n-tap ring around a PMOS decap
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_guardring_n yc_guardring {{ntap VDD 1}} kind ntap net VDD units 4 cap_w 2.0 cap_l 2.0
quit -noprompt
