# ============================================================================
#  hand.test  Hand-analysis procedures against hand calculations
# ============================================================================

lappend auto_path [file join $root hand]
package require yucap_hand

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return accepted
}

set dr6 {-0.0005 -0.0005 -0.0005 -0.0005 0.0005 0.0005 0.0005 0.0005}

# ----------------------------------------------------------------------------
#  Equation (2)
# ----------------------------------------------------------------------------
# Cs = 8, Cf = 2, Cp = 2, A0 = 100: error term 12 / 200 = 0.06

test hand-gain-reset "reset Cf: 4 / 1.06" -body {
    near [hand::gain 8 2 2 100] 3.7735849 1e-6
} -result 1

test hand-gain-flip "flip-around Cf: 5 / 1.06" -body {
    near [hand::gain 8 2 2 100 flip] 4.7169811 1e-6
} -result 1

test hand-gain-factor "factor of equation (2) alone" -body {
    near [hand::gain_factor 8 2 2 100] [expr {1 / 1.06}] 1e-9
} -result 1

test hand-gain-form "unknown form fails" -body {
    failure {hand::gain 8 2 2 100 folded}
} -result {hand::gain: form = 'folded' is not flip or reset}

test hand-gain-zero-cf "Cf of zero fails" -body {
    failure {hand::gain 8 0 2 100}
} -result {hand::gain: Cf = 0 is below its range (more than 0)}

test hand-gain-negative-cp "negative Cp fails" -body {
    failure {hand::gain 8 2 -0.1 100}
} -result {hand::gain: Cp = -0.1 is below its range (at least 0)}

test hand-gain-missing "missing A0 fails" -body {
    failure {hand::gain 8 2 2 {}}
} -result {hand::gain: A0 is missing}

test hand-gain-garbled "garbled Cs fails" -body {
    failure {hand::gain 8x 2 2 100}
} -result {hand::gain: Cs = '8x' is not a number}

test hand-gain-nan "NaN fails" -body {
    failure {hand::gain 8 2 2 NaN}
} -result {hand::gain: A0 = 'NaN' is not a number}

# ----------------------------------------------------------------------------
#  Equations (4) and (5)
# ----------------------------------------------------------------------------

test hand-dr6 "DR6 pattern at code 4 gives 1.0 mV" -body {
    near [hand::mismatch_term 4 0.1 0.5 $dr6] 1.0e-3 1e-12
} -result 1

test hand-dr6-mirror "the pattern reversed gives -1.0 mV" -body {
    near [hand::mismatch_term 4 0.1 0.5 [lreverse $dr6]] -1.0e-3 1e-12
} -result 1

test hand-residue-ideal "ideal residue at code 3" -body {
    near [hand::residue 3 -0.2 0.5 [lrepeat 8 0]] [expr {4 * -0.2 + 1 * 0.5}] 1e-12
} -result 1

test hand-residue-code0 "code 0 with every unit +0.1 %" -body {
    # 0.5 Vin 0.008 + 0.5 Vref 0.008 with Vin = -0.48, Vref = 0.5
    near [hand::mismatch_term 0 -0.48 0.5 [lrepeat 8 0.001]] [expr {0.5 * -0.48 * 0.008 + 0.5 * 0.5 * 0.008}] 1e-12
} -result 1

test hand-residue-code8 "code 8 with every unit +0.1 %" -body {
    near [hand::mismatch_term 8 0.48 0.5 [lrepeat 8 0.001]] [expr {0.5 * 0.48 * 0.008 - 0.5 * 0.5 * 0.008}] 1e-12
} -result 1

test hand-residue-code2 "code 2 with one unit off on each side" -body {
    # units 1..2 on: -0.5 Vref (e1 + e2 - e3 - ... - e8) = -0.25 (0.002 - 0.001)
    near [hand::mismatch_term 2 0.0 0.5 {0.002 0 -0.001 0 0 0 0 0}] [expr {-0.25 * 0.003}] 1e-12
} -result 1

test hand-residue-code-range "code 9 fails" -body {
    failure {hand::residue 9 0 0.5 [lrepeat 8 0]}
} -result {hand::mismatch_term: N = 9 is above its range (at most 8)}

test hand-residue-code-fraction "fractional code fails" -body {
    failure {hand::residue 2.5 0 0.5 [lrepeat 8 0]}
} -result {hand::mismatch_term: N = 2.5 is not an integer}

test hand-residue-short "seven unit errors fail" -body {
    failure {hand::residue 2 0 0.5 [lrepeat 7 0]}
} -result {hand::mismatch_term: needs 8 unit errors, got 7}

test hand-residue-garbled "garbled unit error fails" -body {
    failure {hand::residue 2 0 0.5 {0 0 0 0.0x1 0 0 0 0}}
} -result {hand::mismatch_term: unit error e4 = '0.0x1' is not a number}

test hand-residue-vref "zero V_REF fails" -body {
    failure {hand::residue 2 0 0 [lrepeat 8 0]}
} -result {hand::mismatch_term: V_REF = 0 is below its range (more than 0)}

# ----------------------------------------------------------------------------
#  Equation (6)
# ----------------------------------------------------------------------------

test hand-code-errors "accumulated code errors" -body {
    hand::code_errors {1e-3 -2e-3 0.5e-3}
} -result {0.0 0.001 -0.001 -0.0005}

test hand-code-errors-empty "no transitions fail" -body {
    failure {hand::code_errors {}}
} -result {hand::code_errors: no transition errors given}

test hand-code-errors-garbled "garbled transition fails" -body {
    failure {hand::code_errors {1e-3 x}}
} -result {hand::code_errors: transition error 2 = 'x' is not a number}

test hand-transitions "transition error of each unit" -body {
    hand::transition_errors 0.5 {0.002 0 0 0 0 0 0 -0.004} 0.5
} -result {-0.0005 -0.0 -0.0 -0.0 -0.0 -0.0 -0.0 0.001}

test hand-worst-late "largest magnitude last" -body {
    hand::worst_code {0.0 0.2 -0.5}
} -result {2 -0.5}

test hand-worst-early "largest magnitude first" -body {
    hand::worst_code {0.0 -0.5 0.2}
} -result {1 -0.5}

test hand-worst-tie "a tie keeps the first code" -body {
    hand::worst_code {0.0 0.3 -0.3}
} -result {1 0.3}

# ----------------------------------------------------------------------------
#  Budgets of the design point
# ----------------------------------------------------------------------------

test hand-residue-budget "residue budget at ss_hot" -body {
    set terms [hand::residue_budget 856 214 190 7943 0.25 0.0002 0.5 0.02e-3 0.10e-3 0.10e-3 25e-6]
    # 0.25 x 1260 / 214 / 7943, 2.25 x 0.0002 x 0.5, 25 uV x 1260 / 214
    list [near [dict get $terms finite_gain] 1.8532e-4 1e-8] [near [dict get $terms weights] 2.25e-4 1e-12] \
         [near [dict get $terms offset] 1.4720e-4 1e-8] [near [dict get $terms sum] 7.775e-4 1e-7]
} -result {1 1 1 1}

test hand-residue-budget-spread "spread above 1 fails" -body {
    failure {hand::residue_budget 856 214 190 7943 0.25 1.5 0.5 0 0 0 0}
} -result {hand::residue_budget: spread = 1.5 is above its range (at most 1)}

test hand-noise-tt "noise budget at tt" -body {
    # sqrt(2 k 300.15 K x 1163 fF) / 778.4 fF and 2 k T 1.2 / (0.1673 x 0.5 pF x 16)
    set noise [hand::noise_budget 778.4e-15 194.6e-15 190e-15 0.5e-12 27 1.2 4]
    list [near [dict get $noise sampled] 126.1e-6 0.2e-6] [near [dict get $noise opamp] 86.2e-6 0.2e-6] \
         [near [dict get $noise total] 152.8e-6 0.2e-6]
} -result {1 1 1}

test hand-noise-hot "noise budget at ss_hot" -body {
    set noise [hand::noise_budget 856e-15 214e-15 190e-15 0.5e-12 125 1.2 4]
    list [near [dict get $noise sampled] 137.5e-6 0.2e-6] [near [dict get $noise opamp] 98.5e-6 0.2e-6] \
         [near [dict get $noise total] 169.2e-6 0.2e-6]
} -result {1 1 1}

test hand-noise-temperature "temperature below absolute zero fails" -body {
    failure {hand::noise_budget 856e-15 214e-15 190e-15 0.5e-12 -300 1.2 4}
} -result {hand::noise_budget: temperature = -300 is below its range (more than -273.15)}
