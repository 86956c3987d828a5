# ============================================================================
#  yc_ota.tcl  Build of the two-stage op-amp
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_ota yc_ota {{ptap VSS 16} {ntap VDD 11}} pair_l 0.5
quit -noprompt
