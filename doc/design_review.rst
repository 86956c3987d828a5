==============================
MDAC design review findings
==============================

1 Findings of the plan review
=============================

Each finding of the plan review is listed below with the case that fails, its fix and the test or run that covers it. A covering test or run that does not exist yet is marked "not built yet".

.. list-table::
   :header-rows: 1

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - one SC CMFB on the first-stage loads is positive feedback, and on the second stage alone leaves the first-stage common mode to two fixed currents
     - SC CMFB as cell ``yc_cmfb`` on the second-stage PMOS loads, plus a continuous first-stage loop
     - the loop bench's probes of both common-mode loops with their sign at 1 mHz (``doc/loop.rst``), and the recovery bench ``cm_recover`` from outputs at VDD (``doc/cmfb.rst``)
   * - DR2
     - serious
     - per-unit exits do not fit a 4 x 5 core, and the longer inner routes alone exceed the 0.1 % spread
     - 2 x 10 core, every active unit exits outward through the dummy ring with the same shape
     - spread bench (``spread_pct``) and the array_area row
   * - DR3
     - serious
     - the code-error check took e_i from self-capacitance, so route capacitance predicted a false 16 mV error
     - spread bench also prints transfer weights and AGG coupling; codeerr bench measures its own weights
     - spread bench weights; codeerr bench (not built yet)
   * - DR4
     - serious
     - an aggressor outside the ring is beyond the 8 um halo, so shield faults are caught only through the lid
     - AGG in a channel between the core rows
     - shield_cut fault and ``c_agg`` of the spread bench
   * - DR5
     - serious
     - 0.1 % settling takes 43 to 53 ns at ss_hot
     - design point set at ss_hot, outputs held at VCM in PH1, first stage reset in PH1
     - settle bench on the extracted MDAC, 33.6 ns at ss_hot (``doc/mdac.rst`` section 5); the crossing study (not run yet)
   * - DR6
     - serious
     - the residue budget took capacitor mismatch as a pure gain error and had no offset line
     - targets of 0.02 % weight spread and 78 dB gain, an offset line, new sum of 0.79 mV
     - ``hand-dr6`` test (1.0 mV at code 4), spread bench weights, and the residue bench on the extracted stage, err_max_mv 0.55, 0.64 and 0.56 mV at tt, ss_hot and ff_cold (``doc/mdac.rst`` section 5)
   * - DR7
     - serious
     - AC benches biased where the MDAC never runs (input common mode at 0.6 V, floating summing and CMFB nodes)
     - VCMI - VCM source in the DC feedback, CMFB node as a bench net, five warm-up conversions, operating point printed
     - operating-point lines and the 10 mV common-mode check of the ota, loop, settle and supply benches (``bench/ota_post.tcl``, ``bench/loop_post.tcl``, ``bench/mdac_oppoint.tcl``), and ``ota-bench-vcmi``, an ota run with VCMI 0.2 V high that must fail
   * - DR8
     - serious
     - code_error_match passes on a broken measurement at the 0.02 % weight spread
     - second pass with a 1 fF bench capacitor, fault codeerr_no_feedthrough, exit on missing weights
     - ``hand-sim-code-errors`` with a 1 fF PH2 feed-through, held against the prediction and the equation (4) residue steps, and the planted bugs ``hand_no_feedthrough``, ``hand_no_accumulation`` and ``hand_no_finite_gain`` in ``tests/hand_sim.test``; codeerr bench and fault codeerr_no_feedthrough (not built yet)
   * - DR9
     - serious
     - a ring check on closed rings passes with a ring removed
     - check starts from the devices and compares with the declared rings
     - fault ring_removed and the ring tests in ``tests/rings.test``
   * - DR10
     - moderate
     - a listed failing test broke the lock
     - locked row ``yucap:miss:*``
     - the lock check of every signoff run
   * - DR11
     - moderate
     - noise budget used sqrt(2kT/Cs)
     - sampled term with Cs + Cf + Cp, op-amp term added, 153 uV at tt and 169 uV at ss_hot
     - ``hand-noise-tt`` and ``hand-noise-hot`` tests; noise bench (not built yet)
   * - DR12
     - moderate
     - CI had no time budget
     - fixed counts, cost per cycle in ``doc/ci_budget.rst``, 60 minutes on two cores
     - CI stage times printed by ``.ci/run``; ``doc/ci_budget.rst`` with the cost per cycle of the extracted MDAC
   * - DR13
     - moderate
     - 8.0 um units need about 6,400 um2, above the 5,000 um2 stretch row
     - none, both stretch rows kept and the unit size recorded
     - array_area row, 7,176.5 um2 in signoff; noise row (not built yet)

2 Cases of the second review
============================

The three cases below were read from the plan and the specification, and each held for the plan as written. The parts of cases 7.1 and 7.2 are not built yet, so the rule below is what each part is built to, and the case stands in ``signoff/pending`` under the row of that part. The part of case 7.3 is built.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Rule for the part
     - Pending row
   * - 7.1
     - removing the line through N = 0 and N = 8 also removes a feed-through error that is the same on every transition, so codeerr_no_feedthrough survives
     - compare the accumulated code errors directly, with the prediction scaled by the equation (2) gain factor only, so a constant error per transition counts in ``dev_max_mv``
     - ``mdac:spec:code_error_match``, ``yucap:fault:codeerr_no_feedthrough``
   * - 7.2
     - .noise integrated to the closed-loop bandwidth holds pi/4 of a one-pole band, where the sampled output holds pi/2, so the op-amp term prints low by a factor of 1.41
     - integrate .noise to at least 100 times the closed-loop bandwidth, until the total stops rising, and fail when the trnoise run differs from it by more than a stated tolerance
     - ``yucap:stretch:noise``
   * - 7.3
     - the first-stage common-mode loop stays closed inside ``yc_ota`` while the loop bench probes the outputs, so a poor margin there is never printed
     - bring both sides of a break in the first-stage load-gate control net out as ``yc_ota`` ports, joined in the MDAC, probe there too and print the smaller margin as ``cm_pm_deg``
     - none, built as the loop bench's probe between CMC_OUT and CMC_IN, with ``cm_pm_deg`` the smaller margin (``doc/loop.rst``)

3 Review of the landed primitives
=================================

The review of the primitives, benches and hand analysis found the cases below, each shown on a copy of the project. Each is now held by the test or fault named with it.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - with the lid and channel-side wall removed over every active unit the spread stays at 0 % and the 198 aF of AGG coupling a unit was judged by nothing
     - the project's row ``agg_coupling`` holds the residue step of a full-supply AGG edge over Cf to 100 uV, 0.1 mV of the budget's 0.24 mV headroom
     - fault ``shield_cut_all`` (12,075 uV at tt), ``spread-agg-*`` tests and ``spread-agg-sim`` against an ideal charge amplifier
   * - R3.2
     - ``yc_capunit`` broke M5.f from about 10 um and the slit rules at 30 um, inside its accepted range
     - from a 10 um bottom plate the Metal5 wall keeps 0.60 um of space, and sheets over 30 um take slits, so the whole range of 5 to 30 um is drawn clean (section 1.1 of ``doc/layout_notes.rst``)
     - signoff cells ``yc_capunit_w12``, ``yc_capunit_w26``, ``yc_capunit_w30``, ``yc_caparray_w12`` and ``yc_caparray_w30`` through drc, lvs and pex, and the threshold tests of ``tests/generator.test``
   * - 9.3
     - the AGG pick was tested in one order with a negative largest value, so ``-v`` in place of ``abs(v)`` passed
     - tests in both orders with a positive largest value, and a tie case
     - ``spread-agg-positive``, ``spread-agg-positive-first``, ``spread-agg-tie``, ``spread-tie``
   * - 9.4
     - no mirror test held a finger out of saturation, so ``abs(vds - vdss)`` passed
     - negative-margin cases for NMOS and PMOS, and the margins held against a second ngspice run of the same stacks
     - ``characterisation-mirror-negative-*`` and ``characterisation-margin-*``
   * - 9.5
     - the ideal stage had no feed-through and the accumulation was applied to both sides, so neither could fail
     - 1 fF from PH2 to the summing node and an independent sum of equation (4) residue steps
     - ``hand-sim-code-errors`` and ``hand-sim-planted-*``
   * - 9.6
     - hand-analysis limits were tested only far past their bounds
     - a value just past and just inside every limit
     - limit table in ``tests/hand.test``
   * - 9.7
     - printed run counts, a comment's sum and the rout window did not match what ran, and the rout hand deck fixed its own sizes
     - counts taken from the runs, the rout ratio held from 1.0 to 1.5, sizes read from the cell's netlist
     - ``characterisation-rout-window``, ``characterisation-cell-*``
   * - 9.8
     - the ring check ignored MOS types other than ``nmos`` and ``pmos``, and the gap test accepted any two problems
     - every layer type without a ring rule fails by name, and the gap test names both problems
     - ``rings-hv-*``, ``rings-kit-types``, ``rings-loose-*``, ``rings-metal-gap``
