# ============================================================================
#  cm_recover_post.tcl  Conversions until the output common mode settles
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval cm_recover {
    variable vcm       0.60
    variable tolerance 0.010
}

# Value of the one "NAME = number" line; none, two or a garbled one fails
proc cm_recover::figure {text name} {
    oppoint::figure $text $name cm_recover
}

# Output common mode at the end of each PH2, conversions 1 to conversions_run
proc cm_recover::samples {text} {
    set count [cm_recover::figure $text conversions_run]
    if {![string is integer -strict $count] || $count < 1} {
        error "cm_recover: conversions_run = $count is not a positive count"
    }
    foreach line [regexp -all -inline -line {^\s*cm_end_\S*.*$} $text] {
        if {![regexp {^\s*cm_end_([0-9]+)\s*=} $line - index] || $index < 1 || $index > $count} {
            error "cm_recover: '[string trim $line]' is not one of cm_end_1 to cm_end_$count"
        }
    }
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values [cm_recover::figure $text cm_end_$index]
    }
    return $values
}

# First conversion from which every later one is within tolerance of VCM
proc cm_recover::settled {values} {
    variable vcm
    variable tolerance
    set first {}
    set index 0
    foreach value $values {
        incr index
        if {abs($value - $vcm) > $tolerance} {
            set first {}
        } elseif {$first eq ""} {
            set first $index
        }
    }
    return $first
}

proc cm_recover::report {text} {
    variable vcm
    variable tolerance
    set values [cm_recover::samples $text]

    set lines {}
    set index 0
    foreach value $values {
        incr index
        lappend lines [format "conversion %2d output common mode %.4f V, %+.1f mV" \
                           $index $value [expr {($value - $vcm) * 1e3}]]
    }
    set first [cm_recover::settled $values]
    if {$first eq ""} {
        error "[join $lines \n]\ncm_recover: the output common mode is more than\
               [expr {$tolerance * 1e3}] mV from VCM after conversion [llength $values]"
    }
    lappend lines "conversions = $first"
    join $lines \n
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------
# The log is read from CM_RECOVER_LOG where that is set, else from
# $SIGNOFF_DIR/run.log.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info exists env(CM_RECOVER_LOG)]} {
        set path $env(CM_RECOVER_LOG)
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "cm_recover: neither CM_RECOVER_LOG nor SIGNOFF_DIR is set"
        exit 1
    }
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        puts [cm_recover::report $text]
    } message]} {
        puts stderr $message
        exit 1
    }
}
