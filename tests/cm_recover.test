# ============================================================================
#  cm_recover.test  Common-mode recovery post step
# ============================================================================

source [file join $root bench cm_recover_post.tcl]
source [file join $root tests deck.tcl]

namespace eval cmtest {
    variable settles {1.1770 0.7877 0.6050 0.5981 0.6012 0.5996 0.6003 0.6001 0.5999 0.6000}
}

# Log in the form that the deck prints
proc cmtest::log {values {count {}}} {
    if {$count eq ""} { set count [llength $values] }
    set lines [list "Circuit: output common-mode recovery" "" "conversions_run = $count"]
    set index 0
    foreach value $values {
        incr index
        lappend lines [format "%-20s=  %.6e" cm_end_$index $value]
    }
    lappend lines [format "%-20s=  %.6e" vout_cm [lindex $values end]]
    join $lines \n
}

proc cmtest::conversions {text} {
    if {[catch {cm_recover::report $text} message]} {
        return [lindex [split $message \n] end]
    }
    regexp -line {^conversions = (\S+)$} $message - value
    return $value
}

# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

test cm-recover-settles "a log that settles at conversion 3" -body {
    cmtest::conversions [cmtest::log $cmtest::settles]
} -result 3

test cm-recover-never "a log that never settles fails" -body {
    cmtest::conversions [cmtest::log {1.1770 1.1750 1.1715 1.1662 1.1565 1.1356 1.0682 0.8452 0.6762 0.6192}]
} -result "cm_recover: the output common mode is more than 10.0 mV from VCM after conversion 10"

test cm-recover-last-out "a log that leaves the band at the last conversion fails" -body {
    cmtest::conversions [cmtest::log {0.6100 0.6050 0.6010 0.6000 0.5850}]
} -result "cm_recover: the output common mode is more than 10.0 mV from VCM after conversion 5"

test cm-recover-first "a log inside from the first conversion gives 1" -body {
    cmtest::conversions [cmtest::log {0.6050 0.6010 0.6000}]
} -result 1

# An excursion after the first entry into the band moves the answer past it,
# whichever of two unequal values comes first.
test cm-recover-order-a "unequal entries, the far one first" -body {
    cmtest::conversions [cmtest::log {0.7000 0.6300 0.6050 0.6200 0.6010 0.6000}]
} -result 5

test cm-recover-order-b "unequal entries, the near one first" -body {
    cmtest::conversions [cmtest::log {0.7000 0.6050 0.6300 0.6200 0.6010 0.6000}]
} -result 5

test cm-recover-order-c "an excursion below VCM, then above" -body {
    cmtest::conversions [cmtest::log {0.5500 0.6050 0.5800 0.6000 0.6150 0.6000 0.6000}]
} -result 6

test cm-recover-order-d "an excursion above VCM, then below" -body {
    cmtest::conversions [cmtest::log {0.5500 0.6050 0.6150 0.6000 0.5800 0.6000 0.6000}]
} -result 6

# ----------------------------------------------------------------------------
#  Limit
# ----------------------------------------------------------------------------

foreach {value sense} {0.6099 above 0.5901 below} {
    test cm-recover-inside-$sense "9.9 mV $sense VCM counts as settled" -body {
        cmtest::conversions [cmtest::log [list 0.9000 0.7000 $value $value $value]]
    } -result 3
}

foreach {value sense} {0.6101 above 0.5899 below} {
    test cm-recover-past-$sense "10.1 mV $sense VCM at the end fails" -body {
        cmtest::conversions [cmtest::log [list 0.9000 0.7000 $value $value $value]]
    } -result "cm_recover: the output common mode is more than 10.0 mV from VCM after conversion 5"

    test cm-recover-past-middle-$sense "10.1 mV $sense VCM in the middle moves the answer" -body {
        cmtest::conversions [cmtest::log [list 0.9000 0.6000 $value 0.6000 0.6000]]
    } -result 4
}

# ----------------------------------------------------------------------------
#  Broken logs
# ----------------------------------------------------------------------------

test cm-recover-empty "an empty log fails" -body {
    cmtest::conversions ""
} -result "cm_recover: the log has no conversions_run line"

test cm-recover-no-count "a log without conversions_run fails" -body {
    cmtest::conversions [regsub -line {^conversions_run = .*$} [cmtest::log $cmtest::settles] ""]
} -result "cm_recover: the log has no conversions_run line"

test cm-recover-bad-count "a conversions_run that is not a count fails" -body {
    cmtest::conversions [string map {"conversions_run = 10" "conversions_run = 1.0e1"} [cmtest::log $cmtest::settles]]
} -result "cm_recover: conversions_run = 1.0e1 is not a positive count"

test cm-recover-missing "a missing conversion fails" -body {
    cmtest::conversions [regsub -line {^cm_end_4 .*$} [cmtest::log $cmtest::settles] ""]
} -result "cm_recover: the log has no cm_end_4 line"

test cm-recover-short "fewer conversions than conversions_run fails" -body {
    cmtest::conversions [cmtest::log [lrange $cmtest::settles 0 7] 10]
} -result "cm_recover: the log has no cm_end_9 line"

test cm-recover-extra "a conversion past conversions_run fails" -body {
    cmtest::conversions [cmtest::log $cmtest::settles 9]
} -result "cm_recover: 'cm_end_10           =  6.000000e-01' is not one of cm_end_1 to cm_end_9"

test cm-recover-repeated "a conversion printed twice fails" -body {
    cmtest::conversions "[cmtest::log $cmtest::settles]\ncm_end_3 = 0.6"
} -result "cm_recover: the log has cm_end_3 2 times"

test cm-recover-garbled "a garbled value fails" -body {
    cmtest::conversions [string map {"6.050000e-01" "6.05#e-01"} [cmtest::log $cmtest::settles]]
} -result "cm_recover: 'cm_end_3            =  6.05#e-01' is not 'cm_end_3 = number'"

test cm-recover-garbled-name "a garbled conversion name fails" -body {
    cmtest::conversions "[cmtest::log $cmtest::settles]\ncm_end_x = 0.6"
} -result "cm_recover: 'cm_end_x = 0.6' is not one of cm_end_1 to cm_end_10"

test cm-recover-failed-measure "a failed measure fails" -body {
    cmtest::conversions [string map {"cm_end_5            =  6.012000e-01" "cm_end_5 = failed"} [cmtest::log $cmtest::settles]]
} -result "cm_recover: 'cm_end_5 = failed' is not 'cm_end_5 = number'"

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

test cm-recover-command "the command prints the count from a log file" -setup {
    set saved [array get ::env]
    set path [file join [tcltest::temporaryDirectory] cm_recover_run.out]
    set handle [open $path w]
    puts $handle [cmtest::log $cmtest::settles]
    close $handle
    set ::env(CM_RECOVER_LOG) $path
} -body {
    lindex [split [exec tclsh [file join $root bench cm_recover_post.tcl]] \n] end
} -cleanup {
    file delete $path
    unset -nocomplain ::env(CM_RECOVER_LOG)
    array set ::env $saved
} -result {conversions = 3}

test cm-recover-command-no-log "the command fails without a log" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(CM_RECOVER_LOG) [file join $root tests cases no_such.log]
} -body {
    list [catch {exec tclsh [file join $root bench cm_recover_post.tcl]} message] \
        [string match "*no_such.log*" $message]
} -cleanup {
    unset -nocomplain ::env(CM_RECOVER_LOG)
    array set ::env $saved
} -result {1 1}

test cm-recover-command-no-input "the command fails with neither a log path nor SIGNOFF_DIR" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(CM_RECOVER_LOG)
} -body {
    list [catch {exec tclsh [file join $root bench cm_recover_post.tcl]} message] $message
} -cleanup {
    array set ::env $saved
} -result {1 {cm_recover: neither CM_RECOVER_LOG nor SIGNOFF_DIR is set}}

test cm-recover-command-never "the command exits non-zero when the log never settles" -setup {
    set saved [array get ::env]
    set path [file join [tcltest::temporaryDirectory] cm_recover_never.out]
    set handle [open $path w]
    puts $handle [cmtest::log {1.1770 1.1750 0.6200}]
    close $handle
    set ::env(CM_RECOVER_LOG) $path
} -body {
    list [catch {exec tclsh [file join $root bench cm_recover_post.tcl]} message] \
        [lindex [split $message \n] end]
} -cleanup {
    file delete $path
    unset -nocomplain ::env(CM_RECOVER_LOG)
    array set ::env $saved
} -result {1 {cm_recover: the output common mode is more than 10.0 mV from VCM after conversion 3}}

# ----------------------------------------------------------------------------
#  Read time of the deck
# ----------------------------------------------------------------------------
# The comment above the recovery reads gives their time before PH2 starts
# to fall, and every cm_end read must lie that far from its fall, within
# 1 ps, on the deck's own clock.

proc cmtest::read_comment {path} {
    set text [deck::read $path]
    if {![regexp -line {^\* output common mode (\S+) ns before each PH2 falls$} $text - stated]} {
        error "cmtest: [file tail $path] has no comment on the read time"
    }
    set misses 0
    set count 0
    foreach read [deck::placed $::root $path yc_cmfb {}] {
        lassign $read name time index fall
        if {![string match cm_end_* $name]} { continue }
        incr count
        if {abs(($fall - $time) * 1e9 - $stated) > 1e-3} { incr misses }
    }
    list $stated $count $misses
}

test cm-recover-read-comment "the reads lie where the comment says" -body {
    cmtest::read_comment [file join $root bench cm_recover.sp]
} -result {0.1 15 0}

test cm-recover-read-comment-wrong "a comment of 1.8 ns misses every read" -setup {
    set path [file join [tcltest::temporaryDirectory] cm_recover_comment.sp]
    set handle [open $path w]
    puts -nonewline $handle [string map {"common mode 0.1 ns before" "common mode 1.8 ns before"} \
        [deck::read [file join $root bench cm_recover.sp]]]
    close $handle
} -body {
    cmtest::read_comment $path
} -cleanup {
    file delete $path
} -result {1.8 15 15}
