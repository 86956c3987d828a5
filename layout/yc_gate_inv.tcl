# ============================================================================
#  yc_gate_inv.tcl  Build of the control inverter
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_gate_inv yc_gate {{ptap VSS 1} {ntap VDD 1}} function inv wn 2.0 wp 4.0 l 0.3 fingers 2
quit -noprompt
