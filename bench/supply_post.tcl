# ============================================================================
#  supply_post.tcl  Operating point of the supply bench
# ============================================================================

source [file join [file dirname [info script]] mdac_oppoint.tcl]

namespace eval supply {
    variable labels {6 7 8 9 10 11 12 13}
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
# The log is read from SUPPLY_LOG where that is set, else from
# $SIGNOFF_DIR/run.log.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info exists env(SUPPLY_LOG)]} {
        set path $env(SUPPLY_LOG)
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "supply: neither SUPPLY_LOG nor SIGNOFF_DIR is set"
        exit 1
    }
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        puts [supply::report $text]
    } message]} {
        puts stderr $message
        exit 1
    }
}
