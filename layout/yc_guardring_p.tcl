# ============================================================================
#  yc_guardring_p.tcl  Build of the p-tap ring around an NMOS decap
# ============================================================================

source [file join [file dirname [info script]] build.tcl]
yc_build yc_guardring_p yc_guardring {{ptap VSS 1}} kind ptap net VSS units 4 cap_w 2.0 cap_l 2.0
quit -noprompt
