# ============================================================================
#  settle.test  Settling post step of the residue steps
# ============================================================================

source [file join $root bench settle_post.tcl]

namespace eval settletest {
    variable figures {
        t_rise_pos 550.1e-9 t_end_pos 748.2e-9 t_rise_neg 800.1e-9 t_end_neg 998.2e-9
        vin_cm_pos 0.40 vout_cm_pos 0.60 vin_cm_neg 0.40 vout_cm_neg 0.60
        margin_devices 3 margin_tail 120 margin_load1_c1 80 margin_gain2_c1 95
    }
}

# Log in the form that the deck prints
proc settletest::log {{changes {}}} {
    set lines [list "Circuit: residue settling" "conversions_run = 7"]
    dict for {name value} [dict merge $settletest::figures $changes] {
        if {$name eq "margin_devices"} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%-20s=  %.6e" $name $value]
        }
    }
    join $lines \n
}

# Step of sign * 0.5 V from the edge with time constant tau, plus a bump of
# height volts from start to start + width after the edge (times in s).
# from is the part of the step still ahead at the edge.
proc settletest::shape {sign tau {bump {}} {from 1.0}} {
    list $sign $tau $bump $from
}

# Ramp of slope V/s up to knee s after the edge, then an exponential to
# sign * 0.5 V whose slope at the knee is the ramp's
proc settletest::ramp {sign slope knee} {
    list ramp $sign $slope $knee
}

proc settletest::value {shape dt} {
    if {[lindex $shape 0] eq "ramp"} {
        lassign $shape - sign slope knee
        if {$dt <= 0} { return 0.0 }
        if {$dt < $knee} { return [expr {$sign * $slope * $dt}] }
        set rest [expr {0.5 - $slope * $knee}]
        return [expr {$sign * (0.5 - $rest * exp(-($dt - $knee) * $slope / $rest))}]
    }
    lassign $shape sign tau bump from
    if {$dt <= 0} { return [expr {$sign * 0.5 * (1.0 - $from)}] }
    set v [expr {$sign * 0.5 * (1.0 - $from * exp(-$dt / $tau))}]
    if {$bump ne ""} {
        lassign $bump start width height
        if {$dt >= $start && $dt <= $start + $width} { set v [expr {$v + $height}] }
    }
    return $v
}

# Waveform of both steps every 0.1 ns over their PH2 windows, in the form
# of the deck's wrdata
proc settletest::wave {pos neg} {
    set lines [list " time            vod            " [format " %.8e %.8e" 0.0 0.0]]
    foreach {shape rise end} [list $pos 550.1e-9 748.2e-9 $neg 800.1e-9 998.2e-9] {
        set first [expr {int(round(($rise - 1e-9) / 0.1e-9))}]
        set last [expr {int(round(($end + 0.2e-9) / 0.1e-9))}]
        for {set k $first} {$k <= $last} {incr k} {
            set t [expr {$k * 0.1e-9}]
            lappend lines [format " %.8e %.8e" $t [settletest::value $shape [expr {$t - $rise}]]]
        }
    }
    join $lines \n
}

proc settletest::figure {report name} {
    regexp -line "^$name = (\\S+)\$" $report - value
    return $value
}

proc settletest::failure {log wave} {
    if {![catch {settle::report $log $wave} message]} { return passed }
    lindex [split $message \n] end
}

# ----------------------------------------------------------------------------
#  Settling time
# ----------------------------------------------------------------------------
# A step with tau = 3 ns enters the 0.5 mV band at 3 ln(1000) = 20.72 ns.

test settle-exponential "a single-pole step settles after tau ln(1000)" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
    list [format %.2f [settletest::figure $report t_settle_pos_ns]] \
         [format %.2f [settletest::figure $report t_settle_neg_ns]] \
         [format %.2f [settletest::figure $report t_settle_ns]]
} -result {20.72 20.72 20.72}

# A 2.5 mV excursion from 31.0 to 32.05 ns after the edge leaves the band
# between the samples at 32.0 and 32.1 ns, at 32.08 ns, whichever step it
# sits on.
test settle-late-neg "the negative step leaves the band late, the later time is picked" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9 {31e-9 1.05e-9 0.0025}]]]
    list [format %.1f [settletest::figure $report t_settle_pos_ns]] \
         [format %.1f [settletest::figure $report t_settle_neg_ns]] \
         [format %.1f [settletest::figure $report t_settle_ns]]
} -result {20.7 32.1 32.1}

test settle-late-pos "the positive step leaves the band late, the later time is picked" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {31e-9 1.05e-9 -0.0025}] [settletest::shape -1 3e-9]]]
    list [format %.1f [settletest::figure $report t_settle_pos_ns]] \
         [format %.1f [settletest::figure $report t_settle_neg_ns]] \
         [format %.1f [settletest::figure $report t_settle_ns]]
} -result {32.1 20.7 32.1}

test settle-unequal-tau "unequal time constants, the slower step is picked" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 4e-9] [settletest::shape -1 3e-9]]]
    list [format %.2f [settletest::figure $report t_settle_ns]] \
         [format %.2f [settletest::figure $report t_settle_neg_ns]]
} -result {27.63 20.72}

test settle-overshoot "an overshoot through the band counts until it returns" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {20e-9 5.04e-9 0.0012}] [settletest::shape -1 3e-9]]]
    format %.1f [settletest::figure $report t_settle_pos_ns]
} -result 25.0

# ----------------------------------------------------------------------------
#  Steps that fail
# ----------------------------------------------------------------------------

test settle-never "a step with tau = 100 ns never settles" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 100e-9]]
} -match glob -result {settle: the neg step never stays within 0.50 mV of its final value*}

test settle-never-pos "a step leaving the band near the end of PH2 fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {160e-9 1e-9 0.002}] [settletest::shape -1 3e-9]]
} -match glob -result {settle: the pos step never stays within 0.50 mV of its final value*}

test settle-dead "an output that does not move fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 0 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: the pos step ends at +0.0000 V, not within 20 % of +0.50 V}

test settle-wrong-sign "a step of the wrong sign fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape 1 3e-9]]
} -result {settle: the neg step ends at +0.5000 V, not within 20 % of -0.50 V}

# ----------------------------------------------------------------------------
#  Start of the step
# ----------------------------------------------------------------------------
# The step must start at least 50 % of 0.5 V, 250 mV, short of its final
# value at the PH2 edge.

test settle-flat "a wave already at its final value on the edge fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {} 0.0] [settletest::shape -1 3e-9]]
} -result {settle: the pos step starts +0.0 mV from its final value at the PH2 edge, less than 50 % of the 0.50 V step}

test settle-flat-neg "a flat negative step fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9 {} 0.0]]
} -result {settle: the neg step starts -0.0 mV from its final value at the PH2 edge, less than 50 % of the 0.50 V step}

test settle-start-short "a step that starts 49 % of the way short fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9 {} 0.49]]
} -result {settle: the neg step starts +245.0 mV from its final value at the PH2 edge, less than 50 % of the 0.50 V step}

# With 51 % of the step ahead, the band of 0.5 mV is reached after
# 3 ln(0.255 / 0.0005) = 18.70 ns.
test settle-start-enough "a step that starts 51 % of the way short passes" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {} 0.51] [settletest::shape -1 3e-9]]]
    list [format %.2f [settletest::figure $report t_settle_pos_ns]] \
         [format %.2f [settletest::figure $report t_settle_ns]]
} -result {18.70 20.72}

test settle-start-beyond "a wave that starts beyond its final value fails" -body {
    settletest::failure [settletest::log] \
        [settletest::wave [settletest::shape 1 3e-9 {} -0.6] [settletest::shape -1 3e-9]]
} -result {settle: the pos step starts -300.0 mV from its final value at the PH2 edge, less than 50 % of the 0.50 V step}

# ----------------------------------------------------------------------------
#  Slew rate against a ramp
# ----------------------------------------------------------------------------
# The positive step ramps at 100 V/us for 3 ns, the negative one at 60 V/us
# for 5 ns, and each then closes the last 0.2 V exponentially with the same
# slope at the knee (tau = 2 ns and 3.33 ns).  The printed slew rate must be
# the ramp's within 0.5 %.  The slope over 1 ns stays within 10 % of the
# ramp's until the window reaches x past the knee, where
# tau (1 - exp(-x / tau)) - x = -0.1 ns, so the slewing time is
# knee - 1 ns + x, to within the 0.1 ns of the samples.

proc settletest::slewing {slope knee} {
    set tau [expr {(0.5 - $slope * $knee) / $slope}]
    set low 0.0
    set high 1e-9
    for {set count 0} {$count < 60} {incr count} {
        set x [expr {($low + $high) / 2}]
        if {$tau * (1 - exp(-$x / $tau)) - $x >= -0.1e-9} { set low $x } else { set high $x }
    }
    expr {$knee - 1e-9 + $low}
}

test settle-slew-ramp "the slew rates and times of two unequal ramps" -body {
    set report [settle::report [settletest::log] \
        [settletest::wave [settletest::ramp 1 100e6 3e-9] [settletest::ramp -1 60e6 5e-9]]]
    set result {}
    foreach {name slope knee} {pos 100e6 3e-9 neg 60e6 5e-9} {
        set rate [settletest::figure $report sr_${name}_v_us]
        set time [settletest::figure $report t_slew_${name}_ns]
        set hand [expr {[settletest::slewing $slope $knee] * 1e9}]
        lappend result $rate [expr {abs($rate * 1e6 / $slope - 1) < 0.005}] \
            [format %.2f $hand] [expr {abs($time - $hand) <= 0.1}]
    }
    return $result
} -result {100.0 1 2.67 1 60.0 1 4.85 1}

# ----------------------------------------------------------------------------
#  Common modes and margins
# ----------------------------------------------------------------------------

foreach {name kind target} {vout_cm output 0.60 vin_cm input 0.40} {
    foreach {offset sense} {0.011 above -0.011 below} {
        test settle-$name-off-$sense "$kind common mode 11 mV $sense its target fails" -body {
            settletest::failure [settletest::log [list ${name}_neg [expr {$target + $offset}]]] \
                [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
        } -result "settle: the neg $kind common mode is more than 10.0 mV from its target"
    }
    foreach {offset sense} {0.009 above -0.009 below} {
        test settle-$name-near-$sense "$kind common mode 9 mV $sense its target passes" -body {
            set report [settle::report [settletest::log [list ${name}_pos [expr {$target + $offset}]]] \
                [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
            format %.2f [settletest::figure $report t_settle_ns]
        } -result 20.72
    }
}

test settle-cm-worst-a "several common modes off name the worst, found last" -body {
    settletest::failure [settletest::log {vout_cm_pos 0.612 vin_cm_neg 0.385}] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: 2 common modes are more than 10.0 mV from their targets, the worst the neg input at -15.0 mV}

test settle-cm-worst-b "several common modes off name the worst, found first" -body {
    settletest::failure [settletest::log {vout_cm_pos 0.615 vin_cm_neg 0.388}] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: 2 common modes are more than 10.0 mV from their targets, the worst the pos output at +15.0 mV}

test settle-cm-prints "a failing common mode still prints the settling figures" -body {
    catch {settle::report [settletest::log {vout_cm_pos 0.62}] \
               [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]} message
    format %.2f [settletest::figure $message t_settle_ns]
} -result 20.72

test settle-margin-order-a "least margin, the small one first" -body {
    set report [settle::report [settletest::log {margin_tail 40 margin_load1_c1 60}] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
    list [settletest::figure $report margin_min_mv] [regexp {on tail$} [lindex [split $report \n] end-2]]
} -result {40.00 1}

test settle-margin-order-b "least margin, the small one last" -body {
    set report [settle::report [settletest::log {margin_tail 60 margin_gain2_c1 -40}] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
    list [settletest::figure $report margin_min_mv] [regexp {on gain2_c1$} [lindex [split $report \n] end-2]]
} -result {-40.00 1}

test settle-margin-missing "a lost margin line fails" -body {
    settletest::failure [regsub -line {^margin_tail .*$} [settletest::log] ""] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: the log has 2 device margins, not margin_devices = 3}

# ----------------------------------------------------------------------------
#  Broken logs and waveforms
# ----------------------------------------------------------------------------

test settle-log-empty "an empty log fails" -body {
    settletest::failure "" [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: the log has no t_rise_pos line}

test settle-log-garbled "a garbled edge time fails" -body {
    settletest::failure [string map {"5.501000e-07" "5.50#e-07"} [settletest::log]] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: 't_rise_pos          =  5.50#e-07' is not 't_rise_pos = number'}

test settle-log-failed-measure "a failed measure fails" -body {
    settletest::failure [regsub -line {^vin_cm_neg .*$} [settletest::log] "vin_cm_neg = failed"] \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: 'vin_cm_neg = failed' is not 'vin_cm_neg = number'}

test settle-log-repeated "a figure printed twice fails" -body {
    settletest::failure "[settletest::log]\nt_end_neg = 998.2e-9" \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]
} -result {settle: the log has t_end_neg 2 times}

test settle-wave-empty "an empty waveform fails" -body {
    settletest::failure [settletest::log] ""
} -result {settle: the waveform holds 0 points, too few for a step}

test settle-wave-header "a waveform without its header fails" -body {
    settletest::failure [settletest::log] [string map {vod out} \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -result {settle: the waveform does not start with the header 'time vod'}

test settle-wave-garbled "a garbled waveform line fails" -body {
    set wave [split [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]] \n]
    lset wave 100 " 5.59800000e-07 4.9#e-01"
    settletest::failure [settletest::log] [join $wave \n]
} -result {settle: the waveform line 101 is not two numbers: 5.59800000e-07 4.9#e-01}

test settle-wave-order "a waveform whose time steps back fails" -body {
    set wave [split [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]] \n]
    lset wave 100 " 5.50000000e-07 4.9e-01"
    settletest::failure [settletest::log] [join $wave \n]
} -result {settle: the waveform line 101 does not rise in time}

test settle-wave-short "a waveform that stops before the last PH2 ends fails" -body {
    set wave [split [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]] \n]
    settletest::failure [settletest::log] [join [lrange $wave 0 end-100] \n]
} -result {settle: the waveform does not hold 9.982e-07 s}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

proc settletest::run {log wave {netlist ""}} {
    if {$netlist eq ""} { set netlist [file join $::root tests cases mdac_margin.spice] }
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(SETTLE_LOG) $log
    set ::env(SETTLE_WAVE) $wave
    set ::env(SETTLE_NETLIST) $netlist
    set code [catch {exec tclsh [file join $::root bench settle_post.tcl]} message]
    unset -nocomplain ::env(SETTLE_LOG) ::env(SETTLE_WAVE) ::env(SETTLE_NETLIST)
    array set ::env $saved
    list $code [lindex [split $message \n] end]
}

# Log as the deck prints it: the figures without margins, then the table of
# a "show n : vds vdss" over the devices of tests/cases/mdac_margin.spice,
# with the tail at 90 mV and the cascode at 60 mV of margin
proc settletest::deck_log {{changes {}}} {
    set lines {}
    foreach line [split [settletest::log $changes] \n] {
        if {![string match margin_* $line]} { lappend lines $line }
    }
    lappend lines \
        "     device n.xdut.x1.nsg13_lv_pm n.xdut.x2.nsg13_lv_nm n.xdut.x3.nsg13_lv_nm" \
        "        vds                   0.3                  0.25                 0.001" \
        "       vdss                  0.21                  0.19                  0.05" \
        "     device n.xdut.x4.nsg13_lv_pm n.xdut.x5.nsg13_lv_nm" \
        "        vds                   0.0                  0.01" \
        "       vdss                  0.05                  0.05"
    join $lines \n
}

proc settletest::write {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test settle-command "the command prints the figure from its files" -setup {
    set log [settletest::write settle_run.log [settletest::deck_log]]
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    settletest::run $log $wave
} -cleanup {
    file delete $log $wave
} -result {0 {t_settle_ns = 20.724}}

test settle-command-no-log "the command fails without a log" -setup {
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    lassign [settletest::run [file join $root tests cases no_such.log] $wave] code message
    list $code [string match "*no_such.log*" $message]
} -cleanup {
    file delete $wave
} -result {1 1}

test settle-command-no-wave "the command fails without a waveform" -setup {
    set log [settletest::write settle_run.log [settletest::deck_log]]
} -body {
    lassign [settletest::run $log [file join $root tests cases no_such_wave.txt]] code message
    list $code [string match "*no_such_wave.txt*" $message]
} -cleanup {
    file delete $log
} -result {1 1}

test settle-command-cm-off "the command exits non-zero on a common mode 11 mV off" -setup {
    set log [settletest::write settle_run.log [settletest::deck_log {vin_cm_pos 0.389}]]
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    settletest::run $log $wave
} -cleanup {
    file delete $log $wave
} -result {1 {settle: the pos input common mode is more than 10.0 mV from its target}}

test settle-command-margin "the command reads the op-amp's margins from the table, dummies and nulls left out" -setup {
    set log [settletest::write settle_run.log [settletest::deck_log]]
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env [list SETTLE_LOG $log SETTLE_WAVE $wave \
                         SETTLE_NETLIST [file join $root tests cases mdac_margin.spice]]
    catch {exec tclsh [file join $root bench settle_post.tcl]} message
    unset -nocomplain ::env(SETTLE_LOG) ::env(SETTLE_WAVE) ::env(SETTLE_NETLIST)
    array set ::env $saved
    list [regexp -line {^margin_min_mv = (\S+)$} $message - margin] $margin \
         [regexp {least margin of the op-amp devices on x2} $message]
} -cleanup {
    file delete $log $wave
} -result {1 60.00 1}

test settle-command-no-netlist "the command fails without the extracted netlist" -setup {
    set log [settletest::write settle_run.log [settletest::deck_log]]
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    lassign [settletest::run $log $wave [file join $root tests cases no_such.spice]] code message
    list $code [string match "*no_such.spice*" $message]
} -cleanup {
    file delete $log $wave
} -result {1 1}

test settle-command-device-lost "a device of the op-amp missing from the table fails" -setup {
    set log [settletest::write settle_run.log [regsub {n.xdut.x2.nsg13_lv_nm} [settletest::deck_log] {n.xdut.x9.nsg13_lv_nm}]]
    set wave [settletest::write settle_wave.txt \
        [settletest::wave [settletest::shape 1 3e-9] [settletest::shape -1 3e-9]]]
} -body {
    settletest::run $log $wave
} -cleanup {
    file delete $log $wave
} -result {1 {settle: the log has no vds of x2}}

test settle-margin-no-amplifier "a netlist without a device of the op-amp fails" -body {
    set netlist ".subckt yc_mdac3 VINP VSS\nX5 BP1 xbank_p.SMP VINP VSS sg13_lv_nmos w=3u l=0.3u M=4\n.ends"
    set log "     device n.xdut.x5.nsg13_lv_nm\n        vds 0.01\n       vdss 0.05"
    catch {mdac::margin_lines $log $netlist settle} message
    set message
} -result {settle: the netlist has no device of the op-amp}

test settle-command-no-input "the command fails with neither file named nor SIGNOFF_DIR" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SETTLE_LOG) ::env(SETTLE_WAVE) ::env(SETTLE_NETLIST)
} -body {
    list [catch {exec tclsh [file join $root bench settle_post.tcl]} message] $message
} -cleanup {
    array set ::env $saved
} -result {1 {settle: neither SETTLE_LOG nor SIGNOFF_DIR is set}}

# ----------------------------------------------------------------------------
#  Against a hand estimate
# ----------------------------------------------------------------------------
# settle_tt.out and settle_tt_wave.txt are the run.log and settle_wave.txt of
# `signoff sim signoff/mdac.toml settle --corner tt --schematic`, the waveform
# cut to the two PH2 windows.  The loop bench gave a crossover of 50.59 MHz
# on the same netlists at tt, so tau = 1 / (2 pi f_c) = 3.146 ns and
# ln(1000) tau = 21.73 ns.  With the 2.0 ns of slewing that the post step
# prints for the later step, the single-pole estimate is 23.73 ns against
# the 22.03 ns figure.  The common modes of that run are off their targets,
# so the figure is read from the failure text.  A ratio inside 0.75 to 1.33
# catches a factor of 2 either way.

test settle-hand-estimate "the tt figure agrees with slew time plus ln(1000) tau" -body {
    set texts {}
    foreach name {settle_tt.out settle_tt_wave.txt} {
        set handle [open [file join $root tests cases $name] r]
        lappend texts [read $handle]
        close $handle
    }
    catch {settle::report {*}$texts} message
    set figure [settletest::figure $message t_settle_ns]
    set slewing [settletest::figure $message t_slew_neg_ns]
    set tau [expr {1.0 / (2 * acos(-1) * 50.59e6) * 1e9}]
    set estimate [expr {$slewing + log(1000.0) * $tau}]
    list [format %.2f $figure] [format %.2f $estimate] \
         [expr {$figure / $estimate > 0.75 && $figure / $estimate < 1.33}]
} -result {22.03 23.73 1}
