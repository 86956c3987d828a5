# ============================================================================
#  yc_gate_nor2.tcl  Build of the control NOR2
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_gate_nor2 yc_gate {{ptap VSS 1} {ntap VDD 1}} function nor2 wn 2.0 wp 6.0 l 0.3 fingers 2
quit -noprompt
