# ============================================================================
#  spread.test  Spread post-processing and one hand check of the bench
# ============================================================================

source [file join $root bench spread_post.tcl]

# Log in the form that ngspice's print writes, every value equal unless given
proc spread_log {{changes {}} {drop {}}} {
    set lines {}
    foreach kind {c_top w_bot c_agg} base {105.2 98.4 0.0} {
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
    figure [spread::report [spread_log] [spread::default_units]] spread_pct
} -result 0.00000

test spread-worst-p3 "P3 high and N7 low names P3" -body {
    set report [spread::report [spread_log {c_top_p3 105.2526 c_top_n7 105.1790}] [spread::default_units]]
    list [regexp {farthest unit P3 } $report] [figure $report spread_pct]
} -result {1 0.06996}

test spread-worst-n7 "the same two values swapped names N7" -body {
    set report [spread::report [spread_log {c_top_p3 105.1790 c_top_n7 105.2526}] [spread::default_units]]
    list [regexp {farthest unit N7 } $report] [figure $report spread_pct]
} -result {1 0.06996}

test spread-weight "weight spread is taken from the weights" -body {
    set report [spread::report [spread_log {w_bot_p5 98.4492}] [spread::default_units]]
    list [figure $report spread_pct] [figure $report weight_spread_pct] [regexp {farthest weight P5 } $report]
} -result {0.00000 0.05000 1}

test spread-limit "a spread just past 0.1 % prints above it" -body {
    set report [spread::report [spread_log {c_top_p1 105.3053}] [spread::default_units]]
    expr {[figure $report spread_pct] > 0.1}
} -result 1

test spread-agg "largest AGG coupling by magnitude" -body {
    figure [spread::report [spread_log {c_agg_p2 -3.5 c_agg_n2 2.0}] [spread::default_units]] agg_max_af
} -result 3.5000

# ----------------------------------------------------------------------------
#  Broken logs
# ----------------------------------------------------------------------------

test spread-missing "a log with one unit missing fails" -body {
    catch {spread::report [spread_log {} c_top_n4] [spread::default_units]} message
    set message
} -result {spread: the log has no c_top_N4 line}

test spread-garbled "a garbled value line fails" -body {
    set text [string map {"c_top_p6 = 1.0520000000e+02" "c_top_p6 = 1.05#2e+02"} [spread_log]]
    catch {spread::report $text [spread::default_units]} message
    string match "spread: line * is not 'c_top_UNIT = number': c_top_p6 = 1.05#2e+02" $message
} -result 1

test spread-repeated "a unit printed twice fails" -body {
    set text "[spread_log]\nc_top_p2 = 1.0e+02"
    catch {spread::report $text [spread::default_units]} message
    string match "spread: line * repeats c_top_P2" $message
} -result 1

test spread-empty "an empty log fails" -body {
    catch {spread::report "" [spread::default_units]} message
    set message
} -result {spread: the log has no c_top_P1 line}

test spread-command-missing-file "the command fails on a missing log" -body {
    list [catch {exec tclsh [file join $root bench spread_post.tcl] [file join $root tests cases no_such.log]} message] \
        [string match "*no_such.log*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Bench against the extracted netlist
# ----------------------------------------------------------------------------
# C of TOP_P1 from the bench must equal the cap_cmim value from the kit's
# model (1.5 fF/um2 and 0.04 fF/um at 27 C) plus every extracted capacitor
# on TOP_P1, within 1 %.  A wrong sign, a factor of 2 pi or a unit slip in
# the deck shows here.

test spread-hand-check "bench C of TOP_P1 against the extracted netlist" -body {
    set folder [file join $root build signoff mdac.sim.spread spec spread tt]
    exec signoff sim [file join $root signoff mdac.toml] spread --corner tt
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    regexp -line {^c_top_p1 = (\S+)$} $log - bench

    set handle [open [file join $folder cells.spice]]
    set netlist [read $handle]
    close $handle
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
