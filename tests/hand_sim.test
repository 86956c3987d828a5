# ============================================================================
#  hand_sim.test  Equations (2), (4), (5) and (6) against ngspice
# ============================================================================
# The ideal stage of hand/check.sp has eight 100 fF units, Cf = 200 fF and
# Cp = 180 fF.  Ideal elements are fine here, since this bench signs off no
# cell.

lappend auto_path [file join $root hand]
package require yucap_hand
source [file join $root hand simcheck.tcl]

set sim_folder [file join $root build hand_sim]
file delete -force $sim_folder
set errors {0.004 -0.003 0.002 0.001 -0.002 0.003 -0.004 0.0015}
set vref 0.5
set a0 1000
set total_cs [expr {8 * $hand::sim::cunit * (1 + [tcl::mathop::+ {*}$errors] / 8)}]
set factor [hand::gain_factor $total_cs $hand::sim::cf $hand::sim::cp $a0]

# ----------------------------------------------------------------------------
#  Equation (2): the error term must agree within 2 %, so a factor of 2 fails
# ----------------------------------------------------------------------------

foreach form {reset flip} {
    foreach gain_db {40 60} {
        test hand-sim-gain-$form-$gain_db "equation (2), $form Cf, $gain_db dB" -body {
            set a [expr {10 ** ($gain_db / 20.0)}]
            set cs [expr {8 * $hand::sim::cunit}]
            set g0 [expr {$form eq "flip" ? ($cs + $hand::sim::cf) / $hand::sim::cf : $cs / $hand::sim::cf}]
            set measured [hand::sim::gain $sim_folder $form $a 0.1]
            set predicted [hand::gain $cs $hand::sim::cf $hand::sim::cp $a $form]
            set ratio [expr {($g0 / $measured - 1) / ($g0 / $predicted - 1)}]
            puts [format "equation (2) %-5s %d dB: ngspice %.6f, hand %.6f, error-term ratio %.4f" \
                $form $gain_db $measured $predicted $ratio]
            expr {abs($ratio - 1) < 0.02}
        } -result 1
    }
}

# ----------------------------------------------------------------------------
#  Equations (4) and (5): nine codes, both ends and the middle of each range
# ----------------------------------------------------------------------------

test hand-sim-residue "equations (4) and (5) at all nine codes" -body {
    set worst 0.0
    set mismatch 0.0
    for {set code 0} {$code <= 8} {incr code} {
        set low [expr {$code == 0 ? -1.0 : (2 * $code - 9) / 8.0}]
        set high [expr {$code == 8 ? 1.0 : (2 * $code - 7) / 8.0}]
        foreach vin [list [expr {$low * $vref}] [expr {($low + $high) / 2 * $vref}] [expr {$high * $vref}]] {
            set measured [hand::sim::residue $sim_folder $code $vin $vref $errors $a0]
            set predicted [expr {[hand::residue $code $vin $vref $errors] * $factor}]
            set worst [expr {max($worst, abs($measured - $predicted))}]
            set mismatch [expr {max($mismatch, abs([hand::mismatch_term $code $vin $vref $errors]))}]
        }
    }
    puts [format "equations (4) and (5): 27 runs, worst %.3f uV apart, largest mismatch term %.3f mV" \
        [expr {$worst * 1e6}] [expr {$mismatch * 1e3}]]
    # the mismatch term must be far above the agreement, or a sign slip would pass
    list [expr {$worst < 5e-6}] [expr {$mismatch > 200 * 5e-6}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Equation (6): transition runs with the feed-through subtracted
# ----------------------------------------------------------------------------

test hand-sim-code-errors "equation (6) from calibration runs" -body {
    set measured {}
    for {set k 1} {$k <= 8} {incr k} {
        set feed [hand::sim::transition $sim_folder [expr {$k - 1}] [expr {$k - 1}] $vref $errors $a0]
        set step [hand::sim::transition $sim_folder [expr {$k - 1}] $k $vref $errors $a0]
        lappend measured [expr {$step - $feed + $vref * $factor}]
    }
    set from_runs [hand::code_errors $measured]
    set predicted [hand::code_errors [hand::transition_errors $vref $errors $factor]]
    set worst 0.0
    foreach a $from_runs b $predicted { set worst [expr {max($worst, abs($a - $b))}] }
    lassign [hand::worst_code $predicted] code value
    puts [format "equation (6): 17 runs, worst %.3f uV apart, largest code error %.3f mV at code %d" \
        [expr {$worst * 1e6}] [expr {$value * 1e3}] $code]
    list [expr {$worst < 5e-6}] [expr {abs($value) > 200 * 5e-6}]
} -result {1 1}
