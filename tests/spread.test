# ============================================================================
#  spread.test  Spread post-processing and one hand check of the bench
# ============================================================================

source [file join $root bench spread_post.tcl]
source [file join $root tests fixture.tcl]

# Log in the form that ngspice's print writes, every value equal unless given
proc spread_log {{changes {}} {drop {}} {bases {105.2 98.4 0.0}}} {
    set lines {}
    foreach kind {c_top w_bot c_agg} base $bases {
        foreach unit [spread::default_units] {
            set key ${kind}_[string tolower $unit]
            if {$key in $drop} { continue }
            set value [expr {[dict exists $changes $key] ? [dict get $changes $key] : $base}]
            lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
            lappend lines [format "%s = %.10e" $key $value]
        }
    }
    join $lines \n
}

proc figure {report name} {
    regexp -line "^$name = (\\S+)\$" $report - value
    return $value
}

# ----------------------------------------------------------------------------
#  Worst unit and spread
# ----------------------------------------------------------------------------

test spread-equal "equal units give no spread" -body {
    figure [spread::report [spread_log] [spread::default_units] 1.2] spread_pct
} -result 0.00000

test spread-worst-p3 "P3 high and N7 low names P3" -body {
    set report [spread::report [spread_log {c_top_p3 105.2526 c_top_n7 105.1790}] [spread::default_units] 1.2]
    list [regexp {farthest unit P3 } $report] [figure $report spread_pct]
} -result {1 0.06996}

test spread-worst-n7 "the same two values swapped names N7" -body {
    set report [spread::report [spread_log {c_top_p3 105.1790 c_top_n7 105.2526}] [spread::default_units] 1.2]
    list [regexp {farthest unit N7 } $report] [figure $report spread_pct]
} -result {1 0.06996}

test spread-weight "weight spread is taken from the weights" -body {
    set report [spread::report [spread_log {w_bot_p5 98.4492}] [spread::default_units] 1.2]
    list [figure $report spread_pct] [figure $report weight_spread_pct] [regexp {farthest weight P5 } $report]
} -result {0.00000 0.05000 1}

test spread-limit "a spread just past 0.1 % prints above it" -body {
    set report [spread::report [spread_log {c_top_p1 105.3053}] [spread::default_units] 1.2]
    expr {[figure $report spread_pct] > 0.1}
} -result 1

test spread-tie "two units equally far from the mean name the first" -body {
    set report [spread::report [spread_log {c_top_p2 100.5 c_top_n5 99.5} {} {100.0 98.4 0.0}] \
        [spread::default_units] 1.2]
    list [regexp {farthest unit P2 } $report] [figure $report spread_pct]
} -result {1 1.00000}

# ----------------------------------------------------------------------------
#  AGG coupling
# ----------------------------------------------------------------------------

proc agg_figures {changes} {
    set report [spread::report [spread_log $changes] [spread::default_units] 1.2]
    regexp {largest AGG coupling on unit (\S+)} $report - unit
    list [figure $report agg_max_af] $unit
}

test spread-agg "largest AGG coupling by magnitude, negative first" -body {
    agg_figures {c_agg_p2 -3.5 c_agg_n2 2.0}
} -result {3.5000 P2}

test spread-agg-positive "largest AGG coupling positive and second" -body {
    agg_figures {c_agg_p2 2.0 c_agg_n2 3.5}
} -result {3.5000 N2}

test spread-agg-positive-first "largest AGG coupling positive and first" -body {
    agg_figures {c_agg_p2 3.5 c_agg_n2 -2.0}
} -result {3.5000 P2}

test spread-agg-tie "AGG couplings of equal size name the first unit" -body {
    agg_figures {c_agg_p4 2.5 c_agg_n1 -2.5}
} -result {2.5000 P4}

# Cf is 2 x 98.4 fF, so 100 uV at 1.2 V needs 16.4 aF on one side.
test spread-agg-residue-inside "AGG residue just inside 100 uV" -body {
    set value [figure [spread::report [spread_log {c_agg_p6 16.3}] [spread::default_units] 1.2] agg_residue_uv]
    list $value [expr {$value <= 100.0}]
} -result {99.3902 1}

test spread-agg-residue-past "AGG residue just past 100 uV" -body {
    set value [figure [spread::report [spread_log {c_agg_p6 16.5}] [spread::default_units] 1.2] agg_residue_uv]
    list $value [expr {$value > 100.0}]
} -result {100.6098 1}

test spread-agg-residue-sides "the worse side is picked in both orders" -body {
    set first [spread::report [spread_log {c_agg_p1 8.0 c_agg_n1 4.0}] [spread::default_units] 1.2]
    set second [spread::report [spread_log {c_agg_p1 4.0 c_agg_n1 8.0}] [spread::default_units] 1.2]
    list [figure $first agg_residue_uv] [regexp {worst AGG side P} $first] \
         [figure $second agg_residue_uv] [regexp {worst AGG side N} $second]
} -result {48.7805 1 48.7805 1}

test spread-agg-residue-signs "couplings of both signs add in magnitude" -body {
    figure [spread::report [spread_log {c_agg_p2 8.2 c_agg_p7 -8.2}] [spread::default_units] 1.2] agg_residue_uv
} -result 100.0000

test spread-agg-residue-cf "Cf is the weight of units 9 and 10 of the side" -body {
    figure [spread::report [spread_log {c_agg_n3 8.2 w_bot_n9 49.2 w_bot_n10 49.2}] \
        [spread::default_units] 1.2] agg_residue_uv
} -result 100.0000

test spread-agg-residue-swing "the residue scales with the AGG swing" -body {
    figure [spread::report [spread_log {c_agg_n3 16.4}] [spread::default_units] 0.6] agg_residue_uv
} -result 50.0000

# ----------------------------------------------------------------------------
#  Broken logs
# ----------------------------------------------------------------------------

test spread-missing "a log with one unit missing fails" -body {
    catch {spread::report [spread_log {} c_top_n4] [spread::default_units] 1.2} message
    set message
} -result {spread: the log has no c_top_N4 line}

test spread-garbled "a garbled value line fails" -body {
    set text [string map {"c_top_p6 = 1.0520000000e+02" "c_top_p6 = 1.05#2e+02"} [spread_log]]
    catch {spread::report $text [spread::default_units] 1.2} message
    string match "spread: line * is not 'c_top_UNIT = number': c_top_p6 = 1.05#2e+02" $message
} -result 1

test spread-repeated "a unit printed twice fails" -body {
    set text "[spread_log]\nc_top_p2 = 1.0e+02"
    catch {spread::report $text [spread::default_units] 1.2} message
    string match "spread: line * repeats c_top_P2" $message
} -result 1

test spread-empty "an empty log fails" -body {
    catch {spread::report "" [spread::default_units] 1.2} message
    set message
} -result {spread: the log has no c_top_P1 line}

test spread-no-cf "a unit list without the Cf units fails" -body {
    set units [lrange [spread::default_units] 0 7]
    set drop {}
    foreach kind {c_top w_bot c_agg} {
        foreach unit {p9 p10 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10} { lappend drop ${kind}_$unit }
    }
    catch {spread::report [spread_log {} $drop] $units 1.2} message
    set message
} -result {spread: Cf unit P9 is not measured here}

test spread-cf-zero "a zero Cf weight fails" -body {
    catch {spread::report [spread_log {w_bot_p9 0.0 w_bot_p10 0.0}] [spread::default_units] 1.2} message
    set message
} -result {spread: Cf of side P is 0.0 fF, not positive}

test spread-swing-garbled "a garbled AGG swing fails" -body {
    catch {spread::report [spread_log] [spread::default_units] 1.2V} message
    set message
} -result {spread: AGG swing '1.2V' is not a positive voltage}

test spread-swing-zero "a zero AGG swing fails" -body {
    catch {spread::report [spread_log] [spread::default_units] 0} message
    set message
} -result {spread: AGG swing '0' is not a positive voltage}

proc write_log {text} {
    set path [file join $::root build spread_test.log]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test spread-command-no-vdd "the command fails without SIGNOFF_VDD" -setup {
    set log [write_log [spread_log]]
    set saved [array get ::env SIGNOFF_VDD]
    unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
    list [catch {exec tclsh [file join $root bench spread_post.tcl] $log} message] $message
} -cleanup {
    array set ::env $saved
} -result {1 {spread: SIGNOFF_VDD is not set, so the AGG swing is unknown}}

test spread-command-vdd "the command reads the swing from SIGNOFF_VDD" -setup {
    set log [write_log [spread_log {c_agg_n3 16.4}]]
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 0.6
} -body {
    set report [exec tclsh [file join $root bench spread_post.tcl] $log]
    list [figure $report agg_residue_uv] [figure $report spread_pct]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result {50.0000 0.00000}

test spread-command-missing-file "the command fails on a missing log" -setup {
    set ::env(SIGNOFF_VDD) 1.2
} -body {
    list [catch {exec tclsh [file join $root bench spread_post.tcl] [file join $root tests cases no_such.log]} message] \
        [string match "*no_such.log*" $message]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {1 1}

# ----------------------------------------------------------------------------
#  Bench against the extracted netlist
# ----------------------------------------------------------------------------
# C of TOP_P1 from the bench must equal the cap_cmim value from the kit's
# model (1.5 fF/um2 and 0.04 fF/um at 27 C) plus every extracted capacitor
# on TOP_P1, within 1 %.  A wrong sign, a factor of 2 pi or a unit slip in
# the deck shows here.

test spread-hand-check "bench C of TOP_P1 against the extracted netlist" -body {
    set log [fixture::content spread_tt run.out]
    regexp -line {^c_top_p1 = (\S+)$} $log - bench

    set netlist [fixture::netlist spread_tt]
    set hand 0.0
    set devices 0
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+ TOP_P1 \S+ cap_cmim l=([0-9.]+)u w=([0-9.]+)u} $line - l w]} {
            set hand [expr {$hand + 1.5 * $w * $l + 0.04 * 2 * ($w + $l)}]
            incr devices
        } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line - a b value] && "TOP_P1" in [list $a $b]} {
            set hand [expr {$hand + $value * 1e15}]
        }
    }
    set error_pct [expr {abs($bench - $hand) / $hand * 100.0}]
    puts [format "spread hand check: bench %.3f fF, netlist %.3f fF, %.3f %% apart" $bench $hand $error_pct]
    list $devices [expr {$error_pct < 1.0}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  AGG residue against a charge amplifier
# ----------------------------------------------------------------------------
# tests/cases/agg_charge.sp steps AGG by 1.2 V into the P summing node of an
# ideal charge amplifier through the same couplings as the log below, with
# Cf = 98.4 fF + 98.0 fF.  Its output step must match agg_residue_uv within
# 0.5 %, which catches a factor of 2, a lost swing or a Cf from one unit.

test spread-agg-sim "AGG residue against an ideal charge amplifier" -body {
    set log [spread_log {c_agg_p1 12.0 c_agg_p4 -7.0 c_agg_p8 3.5 c_agg_n2 2.0 w_bot_p10 98.0}]
    set post [figure [spread::report $log [spread::default_units] 1.2] agg_residue_uv]
    set output [exec ngspice -b [file join $root tests cases agg_charge.sp] 2>@1]
    if {![regexp -line {^step_uv\s*=\s*(\S+)} $output - simulated]} {
        error "spread-agg-sim: ngspice printed no step_uv"
    }
    set error_pct [expr {abs($post - $simulated) / $simulated * 100.0}]
    puts [format "AGG residue check: post %.3f uV, charge amplifier %.3f uV, %.3f %% apart" $post $simulated $error_pct]
    expr {$error_pct < 0.5}
} -result 1
