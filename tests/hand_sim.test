# ============================================================================
#  hand_sim.test  Equations (2), (4), (5) and (6) against ngspice
# ============================================================================
# The ideal stage of hand/check.sp has eight 100 fF units, Cf = 200 fF and
# Cp = 180 fF.  Ideal elements are fine here, since this bench signs off no
# cell.  The equation (6) runs add 1 fF of feed-through from PH2 to the
# summing node, which loads that node as well, so it counts in Cp there.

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
    set first $hand::sim::runs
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
    puts [format "equations (4) and (5): %d runs, worst %.3f uV apart, largest mismatch term %.3f mV" \
        [expr {$hand::sim::runs - $first}] [expr {$worst * 1e6}] [expr {$mismatch * 1e3}]]
    # the mismatch term must be far above the agreement, or a sign slip would pass
    list [expr {$worst < 5e-6}] [expr {$mismatch > 200 * 5e-6}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Equation (6): calibration runs with a feed-through of about 5 mV
# ----------------------------------------------------------------------------
# The code errors from the calibration runs are held against the prediction and
# against a plain running sum of the residue steps of equation (4) runs taken on
# either side of each sub-ADC threshold.  Those steps share their input, so the
# feed-through cancels there without the calibration subtraction.

test hand-sim-code-errors "equation (6) from calibration runs" -body {
    set feedthrough 1e-15
    set cp_total [expr {$hand::sim::cp + $feedthrough}]
    set loaded_factor [hand::gain_factor $total_cs $hand::sim::cf $cp_total $a0]

    # figure 6 runs
    set first $hand::sim::runs
    set steps {}
    set feeds {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend feeds [hand::sim::transition $sim_folder [expr {$k - 1}] [expr {$k - 1}] $vref $errors $a0 $feedthrough]
        lappend steps [hand::sim::transition $sim_folder [expr {$k - 1}] $k $vref $errors $a0 $feedthrough]
    }
    set calibration_runs [expr {$hand::sim::runs - $first}]
    set from_runs [hand::code_errors [hand::measured_transitions $steps $feeds $vref]]
    set predicted [hand::code_errors [hand::transition_errors $vref $errors $loaded_factor]]

    # residue steps at the thresholds
    set first $hand::sim::runs
    set sum 0.0
    set from_residues [list 0.0]
    for {set k 1} {$k <= 8} {incr k} {
        set threshold [expr {(2 * $k - 9) / 8.0 * $vref}]
        set below [hand::sim::residue $sim_folder [expr {$k - 1}] $threshold $vref $errors $a0 $feedthrough]
        set above [hand::sim::residue $sim_folder $k $threshold $vref $errors $a0 $feedthrough]
        set sum [expr {$sum + $above - $below + $vref}]
        lappend from_residues $sum
    }
    set residue_runs [expr {$hand::sim::runs - $first}]

    set worst_predicted 0.0
    set worst_residues 0.0
    foreach a $from_runs b $predicted c $from_residues {
        set worst_predicted [expr {max($worst_predicted, abs($a - $b))}]
        set worst_residues [expr {max($worst_residues, abs($a - $c))}]
    }
    set feed_hand [expr {-$feedthrough * $hand::sim::clock / $hand::sim::cf * $loaded_factor}]
    set feed_apart 0.0
    foreach feed $feeds { set feed_apart [expr {max($feed_apart, abs($feed - $feed_hand))}] }
    lassign [hand::worst_code $predicted] code value
    lassign [hand::worst_code [hand::code_errors [hand::transition_errors $vref $errors]]] mismatch_code mismatch
    puts [format "equation (6): %d calibration runs and %d residue runs, worst %.3f uV from the prediction\
        and %.3f uV from the residue steps" $calibration_runs $residue_runs \
        [expr {$worst_predicted * 1e6}] [expr {$worst_residues * 1e6}]]
    puts [format "equation (6): feed-through %.4f mV at code 0, hand %.4f mV, worst %.3f uV apart,\
        finite-gain term %.4f mV per step" [expr {[lindex $feeds 0] * 1e3}] [expr {$feed_hand * 1e3}] \
        [expr {$feed_apart * 1e6}] [expr {$vref * (1 - $loaded_factor) * 1e3}]]
    puts [format "equation (6): largest code error %.3f mV at code %d, largest mismatch part %.3f mV at code %d" \
        [expr {$value * 1e3}] $code [expr {$mismatch * 1e3}] $mismatch_code]

    # A skipped subtraction leaves k times the feed-through at code k, and a
    # missing accumulation leaves each step alone, so both fall far outside 5 uV.
    list [expr {$worst_predicted < 5e-6}] [expr {$worst_residues < 5e-6}] \
         [expr {$feed_apart < 5e-6}] \
         [expr {abs($feed_hand) > 200 * 5e-6}] [expr {abs($mismatch) > 200 * 5e-6}]
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
#  Planted bugs: equation (6) check on a patched copy
# ----------------------------------------------------------------------------
# Each patch is applied to a copy of hand/, and the copy's equation (6) test is
# run alone in a child tclsh.  It must fail on its result, not on an error.

foreach name {hand_no_feedthrough hand_no_accumulation hand_no_finite_gain} {
    test hand-sim-planted-$name "equation (6) check fails with $name" -body {
        set copy [file join $root build hand_planted $name]
        file delete -force $copy
        file mkdir [file join $copy tests]
        file copy [file join $root hand] [file join $copy hand]
        file copy [file join $root tests hand_sim.test] [file join $copy tests]
        exec patch -s -p1 -d $copy -i [file join $root tests cases $name.patch]

        set script [join [list \
            "package require tcltest" \
            "namespace import ::tcltest::*" \
            [list set root $copy] \
            "tcltest::configure -verbose {} -match hand-sim-code-errors" \
            [list source [file join $copy tests hand_sim.test]] \
            {puts "counts $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)"}] \n]
        set output [exec [info nameofexecutable] << $script 2>@1]
        if {![regexp -line {^counts (\d+) (\d+)$} $output - passed failed]} {
            error "no test counts from the patched copy: [string range $output end-400 end]"
        }
        regexp -line {^equation \(6\): \d+ calibration runs.*$} $output figures
        puts "$name: [expr {[info exists figures] ? $figures : {no figures printed}}]"
        list $passed $failed [string match "*---- Result was:*" $output] \
            [string match "*---- Test generated error*" $output]
    } -cleanup {
        unset -nocomplain figures
    } -result {0 1 1 0}
}
