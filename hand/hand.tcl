# ============================================================================
#  hand.tcl  Stage equations and budgets of the MDAC
# ============================================================================
# Equation numbers are those of "A 15b 50MS/s CMOS Pipeline A/D Converter
# Based on Digital Code-Error Calibration", sections II and III.

package provide yucap_hand 1.0

namespace eval hand {
    variable boltzmann 1.380649e-23
    variable kelvin    273.15
    namespace export *
}

# ----------------------------------------------------------------------------
#  Argument checks
# ----------------------------------------------------------------------------

proc hand::number {procedure name value {min -Inf} {max Inf} {open_min 0}} {
    if {$value eq ""} {
        error "$procedure: $name is missing"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$procedure: $name = '$value' is not a number"
    }
    if {$open_min ? $value <= $min : $value < $min} {
        error "$procedure: $name = $value is below its range ([expr {$open_min ? "more than" : "at least"}] $min)"
    }
    if {$value > $max} {
        error "$procedure: $name = $value is above its range (at most $max)"
    }
    return [expr {double($value)}]
}

proc hand::errors {procedure values count} {
    if {[llength $values] != $count} {
        error "$procedure: needs $count unit errors, got [llength $values]"
    }
    set index 0
    foreach value $values {
        incr index
        hand::number $procedure "unit error e$index" $value -0.5 0.5
    }
    return $values
}

# ----------------------------------------------------------------------------
#  Equation (2), closed-loop stage gain
# ----------------------------------------------------------------------------
# form flip:  Cf samples the input too, G0 = (Cs + Cf) / Cf (the paper's figure 1)
# form reset: Cf is reset during sampling, G0 = Cs / Cf (this stage)

proc hand::gain {cs cf cp a0 {form reset}} {
    set cs [hand::number hand::gain Cs $cs 0 Inf 1]
    set cf [hand::number hand::gain Cf $cf 0 Inf 1]
    set cp [hand::number hand::gain Cp $cp 0]
    set a0 [hand::number hand::gain A0 $a0 0 Inf 1]
    switch -- $form {
        flip    { set g0 [expr {($cs + $cf) / $cf}] }
        reset   { set g0 [expr {$cs / $cf}] }
        default { error "hand::gain: form = '$form' is not flip or reset" }
    }
    expr {$g0 / (1.0 + ($cs + $cf + $cp) / ($a0 * $cf))}
}

# Factor of equation (2) alone, G / G0
proc hand::gain_factor {cs cf cp a0} {
    expr {[hand::gain $cs $cf $cp $a0 reset] / ($cs / $cf)}
}

# ----------------------------------------------------------------------------
#  Equations (4) and (5), residue with unit errors
# ----------------------------------------------------------------------------
# C_i = C (1 + e_i), Cf = 2C, 2^n = 8 units.  Units 1..N take +V_REF.

proc hand::mismatch_term {code vin vref errors} {
    set code [hand::number hand::mismatch_term N $code 0 8]
    if {$code != int($code)} { error "hand::mismatch_term: N = $code is not an integer" }
    set vin  [hand::number hand::mismatch_term V_in $vin]
    set vref [hand::number hand::mismatch_term V_REF $vref 0 Inf 1]
    hand::errors hand::mismatch_term $errors 8
    set sum 0.0
    set on 0.0
    set off 0.0
    set index 0
    foreach e $errors {
        incr index
        set sum [expr {$sum + $e}]
        if {$index <= $code} { set on [expr {$on + $e}] } else { set off [expr {$off + $e}] }
    }
    expr {0.5 * $vin * $sum - 0.5 * $vref * ($on - $off)}
}

proc hand::residue {code vin vref errors} {
    set term [hand::mismatch_term $code $vin $vref $errors]
    expr {4.0 * $vin + (4 - int($code)) * $vref + $term}
}

# ----------------------------------------------------------------------------
#  Equation (6), code errors from transition errors
# ----------------------------------------------------------------------------

proc hand::code_errors {transitions} {
    if {[llength $transitions] == 0} {
        error "hand::code_errors: no transition errors given"
    }
    set code 0.0
    set result [list 0.0]
    set index 0
    foreach transition $transitions {
        incr index
        set transition [hand::number hand::code_errors "transition error $index" $transition]
        set code [expr {$code + $transition}]
        lappend result $code
    }
    return $result
}

# Predicted transition error of each step D(k-1) -> D(k).  The measured step of
# unit k is -V_REF (1 + e_k) f, with f = G / G0 of equation (2), so its error
# against the ideal -V_REF is V_REF (1 - f) - V_REF e_k f.  The finite-gain
# term V_REF (1 - f) is kept here and in the measurement alike, so a constant
# error per step accumulates on both sides instead of dropping out.
proc hand::transition_errors {vref errors {factor 1.0}} {
    set vref [hand::number hand::transition_errors V_REF $vref 0 Inf 1]
    set factor [hand::number hand::transition_errors factor $factor 0 Inf 1]
    hand::errors hand::transition_errors $errors 8
    set result {}
    foreach e $errors { lappend result [expr {$vref * (1.0 - (1.0 + $e) * $factor)}] }
    return $result
}

# Measured transition errors from the two runs of figure 6.  The feed-through
# run holds D(k-1) in both phases and is subtracted from the transition run,
# which steps from D(k-1) to D(k), and the ideal step -V_REF is taken off.
proc hand::measured_transitions {steps feeds vref} {
    set vref [hand::number hand::measured_transitions V_REF $vref 0 Inf 1]
    if {[llength $steps] == 0} {
        error "hand::measured_transitions: no transition runs given"
    }
    if {[llength $feeds] != [llength $steps]} {
        error "hand::measured_transitions: [llength $steps] transition runs but [llength $feeds] feed-through runs"
    }
    set result {}
    set index 0
    foreach step $steps feed $feeds {
        incr index
        set step [hand::number hand::measured_transitions "transition run $index" $step]
        set feed [hand::number hand::measured_transitions "feed-through run $index" $feed]
        lappend result [expr {$step - $feed + $vref}]
    }
    return $result
}

# Largest code error by magnitude, and its code (the first on a tie)
proc hand::worst_code {codes} {
    if {[llength $codes] == 0} { error "hand::worst_code: no code errors given" }
    set worst 0
    set index 0
    foreach value $codes {
        hand::number hand::worst_code "code error $index" $value
        if {abs($value) > abs([lindex $codes $worst])} { set worst $index }
        incr index
    }
    list $worst [lindex $codes $worst]
}

# ----------------------------------------------------------------------------
#  Budgets of the design point
# ----------------------------------------------------------------------------

# Residue error terms in V, and their sum.  swing is the residue per side,
# spread the weight spread as a fraction, offset the op-amp offset in V.
proc hand::residue_budget {cs cf cp a0 swing spread vref settling injection reference offset} {
    set cs [hand::number hand::residue_budget Cs $cs 0 Inf 1]
    set cf [hand::number hand::residue_budget Cf $cf 0 Inf 1]
    set cp [hand::number hand::residue_budget Cp $cp 0]
    set a0 [hand::number hand::residue_budget A0 $a0 1]
    set swing [hand::number hand::residue_budget swing $swing 0]
    set spread [hand::number hand::residue_budget spread $spread 0 1]
    set vref [hand::number hand::residue_budget V_REF $vref 0 Inf 1]
    foreach name {settling injection reference offset} {
        set $name [hand::number hand::residue_budget $name [set $name] 0]
    }
    set noise_gain [expr {($cs + $cf + $cp) / $cf}]
    # A unit error scales with the voltage that it switches, worst at code 4.
    set terms [dict create \
        finite_gain [expr {$swing * $noise_gain / $a0}] \
        weights     [expr {2.25 * $spread * $vref}] \
        settling    $settling \
        injection   $injection \
        reference   $reference \
        offset      [expr {$offset * $noise_gain}]]
    set sum 0.0
    dict for {name value} $terms { set sum [expr {$sum + $value}] }
    dict set terms sum $sum
    return $terms
}

# Input-referred noise in V rms: sampled kT/C, op-amp in the amplify phase, total
proc hand::noise_budget {cs cf cp cc temp_c gamma gain} {
    variable boltzmann
    variable kelvin
    set cs [hand::number hand::noise_budget Cs $cs 0 Inf 1]
    set cf [hand::number hand::noise_budget Cf $cf 0 Inf 1]
    set cp [hand::number hand::noise_budget Cp $cp 0]
    set cc [hand::number hand::noise_budget Cc $cc 0 Inf 1]
    set temp_c [hand::number hand::noise_budget temperature $temp_c -273.15 Inf 1]
    set gamma [hand::number hand::noise_budget gamma $gamma 0 Inf 1]
    set gain [hand::number hand::noise_budget G $gain 0 Inf 1]
    set kt [expr {$boltzmann * ($temp_c + $kelvin)}]
    set beta [expr {$cf / ($cs + $cf + $cp)}]
    set sampled [expr {sqrt(2.0 * $kt * ($cs + $cf + $cp)) / $cs}]
    set opamp [expr {sqrt(2.0 * $kt * $gamma / ($beta * $cc * $gain * $gain))}]
    dict create sampled $sampled opamp $opamp total [expr {hypot($sampled, $opamp)}] beta $beta
}
