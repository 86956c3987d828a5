# ============================================================================
#  unit_spread.test  Unit check against the median of the other units
# ============================================================================

source [file join $root checks unit_spread.tcl]

# Spread log as ngspice prints it, every C equal to base unless given as
# UNIT PERCENT from base.  With up to nine units given, base is the median
# of the others.
proc unit_log {{offsets {}} {drop {}} {base 105.2}} {
    set lines {}
    foreach kind {c_top w_bot c_agg} value [list $base 98.4 0.0] {
        foreach unit [spread::default_units] {
            set key ${kind}_[string tolower $unit]
            if {$key in $drop} { continue }
            set printed $value
            if {$kind eq "c_top" && [dict exists $offsets $unit]} {
                set printed [expr {$base * (1.0 + [dict get $offsets $unit] / 100.0)}]
            }
            lappend lines [format "%s = %.10e" $key $printed]
        }
    }
    join $lines \n
}

proc unit_verdict {text} {
    lassign [unit_spread::judge $text tt] failing lines
    list $failing [lindex [split $lines \n] end]
}

# ----------------------------------------------------------------------------
#  Units within and past the limit
# ----------------------------------------------------------------------------

test unit_spread-equal "equal units pass" -body {
    lindex [unit_verdict [unit_log]] 0
} -result {}

test unit_spread-high-first "the first unit high fails alone" -body {
    unit_verdict [unit_log {P1 0.5}]
} -result {P1 {unit_spread: tt: FAIL: P1 (1 of 20 units)}}

test unit_spread-high-last "the last unit high fails alone" -body {
    unit_verdict [unit_log {N10 0.5}]
} -result {N10 {unit_spread: tt: FAIL: N10 (1 of 20 units)}}

test unit_spread-low-first "the first unit low fails alone" -body {
    unit_verdict [unit_log {P1 -0.5}]
} -result {P1 {unit_spread: tt: FAIL: P1 (1 of 20 units)}}

test unit_spread-low-last "the last unit low fails alone" -body {
    unit_verdict [unit_log {N10 -0.5}]
} -result {N10 {unit_spread: tt: FAIL: N10 (1 of 20 units)}}

test unit_spread-line "a failing unit's line gives its deviation" -body {
    lassign [unit_spread::judge [unit_log {P8 -0.5}] ss_hot] failing lines
    lindex [split $lines \n] 0
} -result {unit_spread: ss_hot: P8 at -0.50000 % from the median of the other 19, limit 0.1 %}

test unit_spread-inside-high "0.099 % above the others passes" -body {
    unit_verdict [unit_log {P5 0.099}]
} -result {{} {unit_spread: tt: pass, farthest unit P5 at +0.09900 %}}

test unit_spread-past-high "0.101 % above the others fails" -body {
    lindex [unit_verdict [unit_log {P5 0.101}]] 0
} -result P5

test unit_spread-inside-low "0.099 % below the others passes" -body {
    unit_verdict [unit_log {N3 -0.099}]
} -result {{} {unit_spread: tt: pass, farthest unit N3 at -0.09900 %}}

test unit_spread-past-low "0.101 % below the others fails" -body {
    lindex [unit_verdict [unit_log {N3 -0.101}]] 0
} -result N3

test unit_spread-two "two units fail together, the rest pass" -body {
    unit_verdict [unit_log {P3 0.3 N6 -0.3}]
} -result {{P3 N6} {unit_spread: tt: FAIL: P3 N6 (2 of 20 units)}}

test unit_spread-two-reversed "two units fail together with the signs swapped" -body {
    unit_verdict [unit_log {P3 -0.3 N6 0.3}]
} -result {{P3 N6} {unit_spread: tt: FAIL: P3 N6 (2 of 20 units)}}

# The input of the old pull case: P8 2 % low put all 20 units past the
# limit against the mean of their others, and fails alone against the median.
test unit_spread-pull "one unit far off no longer pulls the other units past the limit" -body {
    lindex [unit_verdict [unit_log {P8 -2.0}]] 0
} -result P8

# Against the mean of the other 19, a unit 2.6 % low put every other unit
# about 2.6/19 % above its own reference, so all 20 failed.  The median
# leaves the other 19 on base.
test unit_spread-far-first "the first unit 2.6 % low fails alone" -body {
    unit_verdict [unit_log {P1 -2.6}]
} -result {P1 {unit_spread: tt: FAIL: P1 (1 of 20 units)}}

test unit_spread-far-last "the last unit 2.6 % low fails alone" -body {
    unit_verdict [unit_log {N10 -2.6}]
} -result {N10 {unit_spread: tt: FAIL: N10 (1 of 20 units)}}

test unit_spread-far-edge "the moved edge unit P8 2.64 % low fails alone" -body {
    lassign [unit_spread::judge [unit_log {P8 -2.64}] tt] failing lines
    list $failing [split $lines \n]
} -result {P8 {{unit_spread: tt: P8 at -2.64000 % from the median of the other 19, limit 0.1 %} {unit_spread: tt: FAIL: P8 (1 of 20 units)}}}

test unit_spread-far-two "two units 2.6 % low fail, the other 18 pass" -body {
    unit_verdict [unit_log {P2 -2.6 N9 -2.6}]
} -result {{P2 N9} {unit_spread: tt: FAIL: P2 N9 (2 of 20 units)}}

test unit_spread-far-two-unequal "two units low by unequal amounts fail in both orders" -body {
    list [lindex [unit_verdict [unit_log {P2 -2.6 N9 -1.3}]] 0] \
         [lindex [unit_verdict [unit_log {P2 -1.3 N9 -2.6}]] 0]
} -result {{P2 N9} {P2 N9}}

# Ten units 0.2 % high: a high unit's other 19 have ten units on base, so
# its median is base, and a low unit's have ten high units, so its median is
# high.  Every unit then lies 0.2 % from its reference and all 20 fail.
test unit_spread-split "ten units high against ten on base fail together" -body {
    set offsets {}
    foreach unit {P1 P2 P3 P4 P5 P6 P7 P8 P9 P10} { lappend offsets $unit 0.2 }
    llength [lindex [unit_verdict [unit_log $offsets]] 0]
} -result 20

# The median of the other 19 stays on base, so each unit's deviation is
# its own offset.
test unit_spread-farthest "the farthest passing unit is named in both orders" -body {
    list [lindex [unit_verdict [unit_log {P2 0.05 N3 -0.08}]] 1] \
         [lindex [unit_verdict [unit_log {P2 0.08 N3 -0.05}]] 1]
} -result {{unit_spread: tt: pass, farthest unit N3 at -0.08000 %} {unit_spread: tt: pass, farthest unit P2 at +0.08000 %}}

# ----------------------------------------------------------------------------
#  Logs that cannot be judged
# ----------------------------------------------------------------------------

test unit_spread-missing "a log with one unit missing fails" -body {
    catch {unit_spread::judge [unit_log {} c_top_n4] tt} message
    set message
} -result {spread: the log has no c_top_N4 line}

test unit_spread-garbled "a garbled value line fails" -body {
    set text [string map {"c_top_p6 = 1.0520000000e+02" "c_top_p6 = 1.05#2e+02"} [unit_log]]
    catch {unit_spread::judge $text tt} message
    string match "spread: line * is not 'c_top_UNIT = number': c_top_p6 = 1.05#2e+02" $message
} -result 1

test unit_spread-nan "a NaN value fails" -body {
    set text [string map {"c_top_p6 = 1.0520000000e+02" "c_top_p6 = nan"} [unit_log]]
    list [catch {unit_spread::judge $text tt}]
} -result 1

test unit_spread-zero "a non-positive median fails" -body {
    catch {unit_spread::judge [unit_log {} {} 0.0] tt} message
    set message
} -result {unit_spread: the median C of the units other than P1 is 0.0 fF, not positive}

# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

proc unit_log_file {text} {
    set path [file join $::root build unit_spread_test.log]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc unit_command {args} {
    set status [catch {exec tclsh [file join $::root checks unit_spread.tcl] {*}$args} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    list $code $output
}

# Rounding leaves a sign on the zero deviation of equal units.
test unit_spread-command-pass "the command exits 0 on equal units" -body {
    lassign [unit_command [unit_log_file [unit_log]] tt] code output
    list $code [string match {unit_spread: tt: pass, farthest unit P1 at [-+]0.00000 %} $output]
} -result {0 1}

test unit_spread-command-fail "the command exits 1 and names the failing unit" -body {
    unit_command [unit_log_file [unit_log {N7 0.2}]] ff_cold
} -result {1 {unit_spread: ff_cold: N7 at +0.20000 % from the median of the other 19, limit 0.1 %
unit_spread: ff_cold: FAIL: N7 (1 of 20 units)}}

test unit_spread-command-garbled "the command exits 1 on a garbled log" -body {
    set text [string map {"c_top_n2 = 1.0520000000e+02" "c_top_n2 = "} [unit_log]]
    lindex [unit_command [unit_log_file $text] tt] 0
} -result 1

test unit_spread-command-missing-file "the command exits 1 on a missing log" -body {
    lassign [unit_command [file join $root tests cases no_such.log] tt] code output
    list $code [string match "unit_spread: tt: FAIL: the log cannot be judged: *no_such.log*" $output]
} -result {1 1}

test unit_spread-command-usage "the command exits 2 without a log" -body {
    lindex [unit_command] 0
} -result 2

# ----------------------------------------------------------------------------
#  Runner on the built array
# ----------------------------------------------------------------------------

test unit_spread-runner "the built array passes at every corner" -body {
    lassign [list [catch {exec bash [file join $root scripts unit_spread.sh]} output] $output] code output
    list $code [regexp -all -line {^unit_spread: (tt|ss_hot|ff_cold): pass, } $output]
} -result {0 3}
