# ============================================================================
#  xschemrc  Yucap xschem setup on the IHP SG13G2 kit
# ============================================================================

# Kit selection
# The shell may still carry PDK=sky130A; the kit rc builds its model paths and
# sources its menu files from env(PDK), so pin the variant before sourcing it.
set env(PDK) ihp-sg13g2

# Kit configuration
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
