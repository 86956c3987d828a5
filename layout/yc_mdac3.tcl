# ============================================================================
#  yc_mdac3.tcl  Build of the MDAC stage
# ============================================================================
# The array, the op-amp and the CMFB are read from their own builds.  Each
# bank holds ten columns, each with one NMOS and one PMOS ring.

source [file join [file dirname [info script]] build.tcl]
source [file join $root lib yc_mdac3.tcl]
yc_build yc_mdac3 yc_mdac3 {{ptap VSS 38} {ntap VDD 33}}
quit -noprompt
