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

proc near_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} { return 0 }
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} { return 0 }
    }
    return 1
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
    # units 1..2 on: -0.5 Vref (e1 + e2 - e3 - ... - e8) = -0.25 (0.002 + 0.001)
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

test hand-transitions "transition error of each unit, infinite gain" -body {
    near_list [hand::transition_errors 0.5 {0.002 0 0 0 0 0 0 -0.004}] {-0.001 0 0 0 0 0 0 0.002} 1e-15
} -result 1

test hand-transitions-finite-gain "finite-gain term in every step" -body {
    # V_REF (1 - f) = 5 mV per step, less V_REF e f = 0.99 mV and -1.98 mV
    near_list [hand::transition_errors 0.5 {0.002 0 0 0 0 0 0 -0.004} 0.99] \
        {0.00401 0.005 0.005 0.005 0.005 0.005 0.005 0.00698} 1e-15
} -result 1

test hand-transitions-accumulated "finite-gain term accumulates to N V_REF (1 - f)" -body {
    near_list [hand::code_errors [hand::transition_errors 0.5 [lrepeat 8 0] 0.99]] \
        {0 0.005 0.010 0.015 0.020 0.025 0.030 0.035 0.040} 1e-15
} -result 1

test hand-measured "feed-through run subtracted and the ideal step taken off" -body {
    # -0.4985 - 0.0005 + 0.5 and -0.5020 + 0.0010 + 0.5
    near_list [hand::measured_transitions {-0.4985 -0.5020} {0.0005 -0.0010} 0.5] {0.001 -0.001} 1e-15
} -result 1

test hand-measured-empty "no transition runs fail" -body {
    failure {hand::measured_transitions {} {} 0.5}
} -result {hand::measured_transitions: no transition runs given}

test hand-measured-short-feeds "one feed-through run short fails" -body {
    failure {hand::measured_transitions {-0.5 -0.5} {0.0} 0.5}
} -result {hand::measured_transitions: 2 transition runs but 1 feed-through runs}

test hand-measured-short-steps "one transition run short fails" -body {
    failure {hand::measured_transitions {-0.5} {0.0 0.0} 0.5}
} -result {hand::measured_transitions: 1 transition runs but 2 feed-through runs}

test hand-measured-missing "missing feed-through value fails" -body {
    failure {hand::measured_transitions {-0.5 -0.5} {0.0 {}} 0.5}
} -result {hand::measured_transitions: feed-through run 2 is missing}

test hand-measured-garbled "garbled transition value fails" -body {
    failure {hand::measured_transitions {-0.5 -0.5q} {0.0 0.0} 0.5}
} -result {hand::measured_transitions: transition run 2 = '-0.5q' is not a number}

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
    # sqrt(2 k 300.15 K x 1163 fF) / 778.4 fF and sqrt(2 k T 1.2 / (0.1673 x 0.5 pF x 16))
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

# ----------------------------------------------------------------------------
#  Argument limits, just past and just inside
# ----------------------------------------------------------------------------

set zeros [lrepeat 8 0]
set budget {856 214 190 7943 0.25 0.0002 0.5 0.02e-3 0.10e-3 0.10e-3 25e-6}
set noise {856e-15 214e-15 190e-15 0.5e-12 125 1.2 4}

# name, procedure, fixed arguments, argument index, value just past, message, value just inside
set limits {
    gain-cs           hand::gain            {8 2 2 100}  0  0          {Cs = 0 is below its range (more than 0)}                1e-9
    gain-cf           hand::gain            {8 2 2 100}  1  0          {Cf = 0 is below its range (more than 0)}                1e-9
    gain-cp           hand::gain            {8 2 2 100}  2  -1e-9      {Cp = -1e-9 is below its range (at least 0)}             0
    gain-a0           hand::gain            {8 2 2 100}  3  0          {A0 = 0 is below its range (more than 0)}                1e-9
    code-low          hand::mismatch_term   ZEROS4       0  -1         {N = -1 is below its range (at least 0)}                 0
    code-high         hand::mismatch_term   ZEROS4       0  9          {N = 9 is above its range (at most 8)}                   8
    unit-high         hand::mismatch_term   ZEROS4       3  UNITHIGH   {unit error e3 = 0.50001 is above its range (at most 0.5)}  UNITHIGHIN
    unit-low          hand::mismatch_term   ZEROS4       3  UNITLOW    {unit error e8 = -0.50001 is below its range (at least -0.5)}  UNITLOWIN
    mismatch-vref     hand::mismatch_term   ZEROS4       2  0          {V_REF = 0 is below its range (more than 0)}             1e-9
    transition-vref   hand::transition_errors ZEROS2     0  0          {V_REF = 0 is below its range (more than 0)}             1e-9
    transition-factor hand::transition_errors ZEROS2     2  0          {factor = 0 is below its range (more than 0)}            1e-9
    transition-unit   hand::transition_errors ZEROS2     1  UNITHIGH   {unit error e3 = 0.50001 is above its range (at most 0.5)}  UNITHIGHIN
    measured-vref     hand::measured_transitions {-0.5 0.0 0.5} 2 0    {V_REF = 0 is below its range (more than 0)}             1e-9
    budget-cs         hand::residue_budget  BUDGET       0  0          {Cs = 0 is below its range (more than 0)}                1e-9
    budget-cf         hand::residue_budget  BUDGET       1  0          {Cf = 0 is below its range (more than 0)}                1e-9
    budget-cp         hand::residue_budget  BUDGET       2  -1e-9      {Cp = -1e-9 is below its range (at least 0)}             0
    budget-a0         hand::residue_budget  BUDGET       3  0.99999    {A0 = 0.99999 is below its range (at least 1)}           1
    budget-swing      hand::residue_budget  BUDGET       4  -1e-9      {swing = -1e-9 is below its range (at least 0)}          0
    budget-spread-low hand::residue_budget  BUDGET       5  -1e-9      {spread = -1e-9 is below its range (at least 0)}         0
    budget-spread     hand::residue_budget  BUDGET       5  1.00001    {spread = 1.00001 is above its range (at most 1)}        1
    budget-vref       hand::residue_budget  BUDGET       6  0          {V_REF = 0 is below its range (more than 0)}             1e-9
    budget-settling   hand::residue_budget  BUDGET       7  -1e-9      {settling = -1e-9 is below its range (at least 0)}       0
    budget-injection  hand::residue_budget  BUDGET       8  -1e-9      {injection = -1e-9 is below its range (at least 0)}      0
    budget-reference  hand::residue_budget  BUDGET       9  -1e-9      {reference = -1e-9 is below its range (at least 0)}      0
    budget-offset     hand::residue_budget  BUDGET       10 -1e-9      {offset = -1e-9 is below its range (at least 0)}         0
    noise-cs          hand::noise_budget    NOISE        0  0          {Cs = 0 is below its range (more than 0)}                1e-18
    noise-cf          hand::noise_budget    NOISE        1  0          {Cf = 0 is below its range (more than 0)}                1e-18
    noise-cp          hand::noise_budget    NOISE        2  -1e-18     {Cp = -1e-18 is below its range (at least 0)}            0
    noise-cc          hand::noise_budget    NOISE        3  0          {Cc = 0 is below its range (more than 0)}                1e-18
    noise-temperature hand::noise_budget    NOISE        4  -273.15    {temperature = -273.15 is below its range (more than -273.15)}  -273.14
    noise-gamma       hand::noise_budget    NOISE        5  0          {gamma = 0 is below its range (more than 0)}             1e-9
    noise-gain        hand::noise_budget    NOISE        6  0          {G = 0 is below its range (more than 0)}                 1e-9
}

# A unit error is one element of the error list, so its rows put the whole list.
set fixed [dict create ZEROS4 [list 4 0.1 0.5 $zeros] ZEROS2 [list 0.5 $zeros 0.99] BUDGET $budget NOISE $noise]
set units [dict create \
    UNITHIGH   {0 0 0.50001 0 0 0 0 0}  UNITHIGHIN {0 0 0.5 0 0 0 0 0} \
    UNITLOW    {0 0 0 0 0 0 0 -0.50001} UNITLOWIN  {0 0 0 0 0 0 0 -0.5}]

foreach {name procedure arguments index past message inside} $limits {
    if {[dict exists $fixed $arguments]} { set arguments [dict get $fixed $arguments] }
    if {[dict exists $units $past]} { set past [dict get $units $past] }
    if {[dict exists $units $inside]} { set inside [dict get $units $inside] }

    test hand-limit-$name-past "$procedure argument [expr {$index + 1}] just past its limit" -body {
        failure {$procedure {*}[lreplace $arguments $index $index $past]}
    } -result "$procedure: $message"

    test hand-limit-$name-inside "$procedure argument [expr {$index + 1}] just inside its limit" -body {
        failure {$procedure {*}[lreplace $arguments $index $index $inside]}
    } -result accepted
}
