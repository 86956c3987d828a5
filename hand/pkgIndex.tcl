# ============================================================================
#  pkgIndex.tcl  Package index of the hand analysis
# ============================================================================

package ifneeded yucap_hand 1.0 [list source [file join $dir hand.tcl]]
