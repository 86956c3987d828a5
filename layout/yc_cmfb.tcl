# ============================================================================
#  yc_cmfb.tcl  Build of the switched-capacitor CMFB
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
source [file join $root lib yc_cmfb.tcl]
yc_build yc_cmfb yc_cmfb {{ptap VSS 2} {ntap VDD 2}}
quit -noprompt
