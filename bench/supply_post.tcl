# ============================================================================
#  supply_post.tcl  Operating point of the supply bench
# ============================================================================

source [file join [file dirname [info script]] mdac_oppoint.tcl]

namespace eval supply {
    variable labels {3 4 5 6 7 8 9 10}
}

# The current must be a positive number; the common modes of every
# measured conversion must sit on their targets
proc supply::report {log} {
    set idd [oppoint::figure $log idd_ma supply]
    if {$idd <= 0} {
        error "supply: idd_ma = $idd is not a current drawn from VDD"
    }
    lassign [mdac::report $log $supply::labels supply] lines reason
    if {$reason ne ""} {
        error "[join $lines \n]\n$reason"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------
# The log and the extracted netlist are read from SUPPLY_LOG and
# SUPPLY_NETLIST where those are set, else from run.log and cells.spice in
# $SIGNOFF_DIR.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mdac::main supply supply::report
}
