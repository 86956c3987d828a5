# ============================================================================
#  yc_gate_nand2.tcl  Build of the control NAND2
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_gate_nand2 yc_gate {{ptap VSS 1} {ntap VDD 1}} function nand2 wn 3.0 wp 3.0 l 0.3 fingers 2
quit -noprompt
