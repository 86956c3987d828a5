# ============================================================================
#  latchup.toml  DRC of the six cells at the LU.a boundary
# ============================================================================
# The cells are built into build/ by tests/cases/latchup_cells.tcl, and
# tests/latchup.test runs this file with --only drc,faults, so no schematic
# is named.

include = "signoff/mdac.limits.toml"
name    = "latchup"

[library]
cells  = ["yc_lu_pair_abba", "yc_lu_pair_ab", "yc_lu_mirror", "yc_lu_stack", "yc_lu_switch", "yc_lu_nand2"]
layout = "build/gds/{cell}.gds"

# ----------------------------------------------------------------------------
#  Faults
# ----------------------------------------------------------------------------

[[fault]]
name  = "no_tap_rows"
patch = "tests/cases/latchup_no_taps.patch"
build = "magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/latchup_cells.tcl"
fails = "drc"
