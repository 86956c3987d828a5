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
     - VCMI - VCM source in the DC feedback, CMFB node as a bench net, a settled start (CMFB held at VBP through the operating point and two warm-up conversions, five conversions from the plain operating point before commit a6f8b3c), operating point printed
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
     - CI stage times printed by ``.ci/run``; ``doc/ci_budget.rst`` with the cost per cycle of the extracted MDAC side by side with commit 1ccc6a9 (section 2), the plan of every bench and fault of the complete specification (section 5) and the two-core time of the whole run (section 6)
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

4 Review of the extracted MDAC
==============================

The third review measured the landed stage of commit 64ebd97. Its findings are listed below with the fix and what covers it. A finding whose fix belongs to a later part of the work is marked "not built yet" and stands in ``signoff/pending`` under the row or item of that part.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R4.1
     - the unit check judged each unit against the mean of the other 19, so one edge unit moved into the ring (-2.64 % at tt) put every other unit 0.139 % off and all 20 failed
     - each unit is judged against the median of the other units, with the same 0.1 % limit
     - fault ``edge_unit_moved``, whose check names P8 alone at the three corners (``doc/spread.rst`` section 4), and the ``unit_spread-far-*`` tests with one unit 2.6 % low first and last and two units low
   * - R4.2
     - signoff refused the merged extraction under ``cap_enlarged``, drawn in the layout only, so the residue row never saw the enlarged unit
     - ``tests/faults/cap_enlarged_both.patch`` enlarges P3 in the layout and in the array schematic, so LVS matches and the residue row is simulated; the layout-only patch keeps the spread and LVS faults
     - fault ``cap_enlarged_residue``, counted by signoff until the residue row took the extended range; now listed in ``signoff/pending``
   * - R4.3
     - the op-amp's second-stage cascodes leave saturation over the stage's 1.0 Vpp range, and the residue bench took only the range of a correct code
     - an op-amp that holds 50 mV of margin over +/-0.25 V per side, and residue points V_REF/8 beyond each code's range
     - the residue bench takes the points and misses there (``mdac:spec:residue_error``); two redesigns with a cascoded pair held the range at tt and ff_cold at best but missed settling at ss_hot (``doc/ota.rst`` section 4.4)
   * - R4.4
     - two PMOS rows near the 20 um width limit in one n-tap ring leave P+ diffusion more than 20 um from a tap (LU.a), for parameter sets that every generator accepted
     - ``yc::fet::enclosed`` places a tap row between rows wherever a diffusion would lie more than 19.5 um from a tap (``doc/primitives.rst`` section 8)
     - ``tests/latchup.test``: the decision points just inside and just past, and one signoff DRC run of the six smallest failing sets, which pass and which fail LU.a under the planted patch ``latchup_no_taps``
   * - R4.5
     - under the kit's mismatch the output offset has a sigma of 11.2 mV and the output common mode of 8.3 mV, so 2 of 9 samples break the 10 mV check
     - a short Monte Carlo bench, a common mode held within 10 mV by design, the op-amp's input-referred offset printed
     - not built yet (``yucap:stretch:mc_offset``, ``yucap:stretch:mc_gain``, ``yucap:item:mc200``)
   * - R4.6
     - six of the project's own measurements could be broken without a failing test
     - a test for each, listed in the rows below, and a second figure for the supply current
     - see R4.6a to R4.6f
   * - R4.6a
     - the supply current halved, or read from the IBIAS supply
     - the deck is read for the mean of i() of the source on the stage's VDD pin over the measured whole periods, and ``idd_ma`` is held against the op-amp current plus the gate and switch currents of a schematic run (0.776 mA against 0.8135 mA at tt, within 0.85 to 1.15)
     - ``supply-current-source``, the planted decks ``supply_bias_source``, ``supply_halved`` and ``supply_short_window``, ``supply-hand-current``, ``supply-zero-current``
   * - R4.6b
     - a residue or common mode read after its PH2 falls
     - every output and common-mode read of the settle, supply, residue and cm_recover decks is placed against that deck's own PH2 edges
     - ``tests/read_times.test``, with a planted late read in each deck and an early read in cm_recover
   * - R4.6c
     - a settle step that never happened reported 0.000 ns and passed, and the slew rate had no test
     - the settle post step fails a wave that starts less than half a step from its final value at the PH2 edge, and the slew rate is held against two ramps of known slope
     - the flat, 49 % and 51 % cases and the ramp tests of ``tests/settle.test``
   * - R4.6d
     - the MDAC benches judged 32 of the 39 op-amp devices that the ota bench judges, missing those with every terminal on a top-level or unnamed net
     - ``mdac::margin_lines`` finds each ``yc_ota`` device in the flat extraction by its model, size and nets, and leaves out what the ota bench leaves out
     - ``mdac-opamp-count`` (39 against 39) and the other ``mdac-opamp-*`` tests on ``tests/cases/mdac_opamp.spice``, which holds devices on top-level nets only
   * - R4.6e
     - the loop bench's common-mode check was tested only below its targets
     - cases 9.9 mV and 10.1 mV above the target of each common mode
     - ``loop-cm-*-above-inside`` and ``loop-cm-*-above-past`` for the summing-node, first-stage and output common modes
   * - R4.6f
     - the residue input and code tolerances, a reference at or below zero and a zero supply current had no case just past
     - cases just inside and just past each tolerance in both senses, and failing logs with V_REF of 0 and -0.5 V and with a supply current of zero
     - ``residue-input-*``, ``residue-code-*``, ``residue-vref-zero``, ``residue-vref-negative``, ``supply-zero-current``; the search of ``checks/own_residue.tcl`` is gone with that check, which R4.2 made unnecessary
   * - R4.6g
     - ``cm_pm_deg`` had no second figure
     - the first-stage loop, the smaller margin at tt, is broken a second time at the gates of its sense pair
     - ``loop-cm-break``, 78.22 deg at 25.57 MHz against the probe's 78.54 deg at 25.69 MHz at tt, within 2 deg and 5 % (``doc/loop.rst`` section 2)
   * - R4.7
     - at the crossing corners the settle, residue and common-mode checks miss, and the op-amp margin falls to -43 mV
     - bias branches that track, a CMFB reference that follows the loads, loop margin to spare
     - not built yet (``yucap:item:crossings``); the full-scale step at ff and 125 C settles past 40 ns at 1.2 V and 1.32 V (``yucap:crossing:settle_ff_hot``)
   * - R4.8
     - the triode nulling resistor spreads 939 to 2,792 ohm while 1/gm2 moves 358 to 574 ohm, leaving 56.1 deg at ff_cold
     - a nulling resistance that tracks 1/gm2 or is at least twice it at every corner
     - not built yet; the loop_pm row is met with 1.1 deg to spare at ff_cold (``doc/loop.rst``)
   * - R4.9
     - recovery from a rail takes 9 to 10 conversions, and the listed miss says the CMFB node walks down
     - an output clamp or an equivalent start-up aid
     - the listed miss now says that the CMFB node climbs from VSS; the start-up aid is not built yet (``yucap:miss:cm_recover_five``)
   * - R4.10
     - the noise budget assumed Cc = 0.5 pF and Cp = 190 fF, where the landed stage has 340 fF and 451 fF
     - none to the limits, the op-amp redesign states its Cp and load overdrive
     - not built yet (``yucap:stretch:noise``)
