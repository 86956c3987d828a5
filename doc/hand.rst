================================
Hand analysis of the MDAC stage
================================

1 Equations
===========

The package ``yucap_hand`` in ``hand/`` computes the stage equations of the pipeline converter paper (sections II and III) for the unit-capacitor MDAC with a gain of 4. Its procedures are listed below.

==============================  ==================================================================================
Procedure                       Result
==============================  ==================================================================================
``hand::gain``                  G of equation (2), G0 / (1 + (Cs + Cf + Cp) / (A0 Cf)), with G0 = Cs / Cf for the
                                reset Cf of this stage or (Cs + Cf) / Cf for a flip-around Cf
``hand::gain_factor``           f = G / G0 of equation (2)
``hand::mismatch_term``         V_eN of equation (5) for code N, with C_i = C (1 + e_i) and Cf = 2C
``hand::residue``               V_res of equation (4), 4 V_in + (4 - N) V_REF + V_eN
``hand::transition_errors``     predicted transition error of each step D(k-1) to D(k)
``hand::measured_transitions``  transition errors from the feed-through and transition runs of figure 6
``hand::code_errors``           code errors of equation (6), the running sum of the transition errors from 0 at D0
``hand::worst_code``            largest code error by magnitude and its code, the first on a tie
``hand::residue_budget``        residue error terms of the design point and their sum
``hand::noise_budget``          sampled and op-amp noise referred to the input, and their total
==============================  ==================================================================================

Every argument is checked before use. A missing, garbled or non-finite value fails, and so does a value outside the range given in section 4.

2 Code errors
=============

In calibration mode the bottom plates take code D(k-1) in PH1. The feed-through run keeps D(k-1) in PH2, and the transition run switches to D(k), so only unit k moves, from -V_REF to +V_REF. The measured transition step is therefore -V_REF (1 + e_k) f, where f is the gain factor of equation (2). Against the ideal step of -V_REF the measured transition error is

    e_tran(k) = V_REF (1 - f) - V_REF e_k f

``hand::measured_transitions``  forms it as the transition run minus the feed-through run plus V_REF, and ``hand::transition_errors`` predicts the same expression from the unit errors and f. The finite-gain term V_REF (1 - f) appears in both the measured and the predicted errors. It is the same on every step, so it accumulates to N V_REF (1 - f) at code N on both sides and is never removed by a line or an offset. The code errors of equation (6) are the running sums of these transition errors.

3 Checks against ngspice
========================

``hand/check.sp`` is an ideal single-ended stage with eight 100 fF units, Cf = 200 fF, Cp = 180 fF, ideal switches and a voltage-controlled op-amp of gain A0. A capacitor ``cft`` from the PH2 clock (1 V) to the summing node stands in for switch feed-through. It adds -cft x 1 V / Cf x f at the output and, because PH2 is a fixed level during amplification, it also adds to Cp. ``tests/hand_sim.test`` drives the stage through ``hand/simcheck.tcl`` with the unit errors +0.4, -0.3, +0.2, +0.1, -0.2, +0.3, -0.4 and +0.15 % and A0 = 1000. The checks are listed below.

==========================  ========================================================================  ======
Test                        Comparison                                                                Limit
==========================  ========================================================================  ======
``hand-sim-gain-*``         error term 1 - G / G0 of equation (2), both Cf forms, 40 dB and 60 dB     2 %
``hand-sim-residue``        equation (4) at both ends and the middle of the range of every code       5 uV
``hand-sim-code-errors``    code errors from the figure 6 runs with cft = 1 fF against the            5 uV
                            prediction with f taken at Cp + cft
``hand-sim-code-errors``    the same code errors against a running sum of the residue steps of        5 uV
                            equation (4) runs on either side of each threshold
``hand-sim-code-errors``    each feed-through run against -cft x 1 V / Cf x f                         5 uV
==========================  ========================================================================  ======

The residue steps share their input, so the feed-through cancels in them without the subtraction of figure 6. They are summed in the test itself, so a fault in ``hand::code_errors`` that the prediction shares is still seen. A skipped subtraction leaves k times the feed-through at code k, so any feed-through above 0.7 uV per step is caught at code 8.

The figures below were printed by ``tclsh tests/run.tcl`` on the change that added this document.

===================================================  ========================================
Figure                                               Value
===================================================  ========================================
equation (4), worst of 27 runs                       0.043 uV, mismatch term up to 1.922 mV
equation (6), 16 runs against the prediction         0.081 uV
equation (6), against 16 residue runs                0.290 uV
feed-through at code 0, run and hand                 -4.9706 mV and -4.9706 mV
finite-gain term V_REF (1 - f)                       2.9358 mV per step
largest code error                                   22.244 mV at code 8
largest mismatch part, -V_REF (e_1 + ... + e_N)      -2.500 mV at code 6
===================================================  ========================================

Each of the three patches in ``tests/cases/`` plants one bug in a copy of ``hand/``, and ``hand-sim-planted-*`` runs ``hand-sim-code-errors`` on that copy, which must fail on its result. The same run gave the figures below.

========================  ================================================  ==============  ================
Patch                     Bug                                               To prediction   To residue steps
========================  ================================================  ==============  ================
hand_no_feedthrough       feed-through run not subtracted                   39765 uV        39765 uV
hand_no_accumulation      each transition error returned alone              0.106 uV        20053 uV
hand_no_finite_gain       V_REF (1 - f) left out of the prediction          23486 uV        0.290 uV
========================  ================================================  ==============  ================

The accumulation fault is seen only against the residue steps, because the prediction goes through the same procedure.

4 Argument limits
=================

The ranges below are enforced by the procedures. ``tests/hand.test`` holds every limit with one value just past it, which must fail with the message written in the test, and one value just inside it, which must be accepted.

=====================================================  ====================
Argument                                               Range
=====================================================  ====================
Cs, Cf, V_REF, Cc, gamma, G, factor f                  more than 0
A0 of ``hand::gain``                                   more than 0
A0 of ``hand::residue_budget``                         at least 1
Cp, swing, settling, injection, reference, offset      at least 0
spread                                                 0 to 1
unit error e_i                                         -0.5 to 0.5
code N                                                 integer, 0 to 8
temperature                                            more than -273.15 C
=====================================================  ====================

5 Equation (2) on the extracted stage
=====================================

The residue bench (``bench/residue.sp``) gives the stage gain of each code as the residue swing between the two ends of its range over the input swing, and prints the mean over the nine codes as ``stage_gain``. It also prints the op-amp's gain seen at the summing nodes (``summing_gain_db``). The run used here is the deck of the 43-conversion residue bench that ``signoff sim signoff/mdac.toml residue --corner tt`` wrote for commit cb8658e, run again by hand in ngspice with two additions: the first-stage outputs X1 - X2 at the end of each PH2 (``vx12``) and a device table of the input pair. Signoff renames the op-amp's inner nets in a probe to a form that the merged extraction does not use, so the bench itself cannot read X1 and X2. The measured lines of that run are ``tests/cases/residue_tt.out``.

The capacitances on SUMP were read from the merged extraction ``build/own/yc_mdac3.spice`` and from the device table of the earlier 27-conversion run of the same stage. They are listed below.

==========================  ===========  ==========================================================
Quantity                    Value        Made of
==========================  ===========  ==========================================================
MIM unit at tt              97.28 fF     8 um x 8 um ``cap_cmim``, ngspice AC at 1 MHz
Cs                          793.71 fF    eight units, plus 15.47 fF from SUMP to BP1..BP8
Cf                          198.42 fF    two units, plus 3.86 fF from SUMP to CFP
Cp                          450.69 fF    76.44 fF of wiring, 3.12 fF to X2, and the input device's
                                         gate, cgg 284.63 fF, cgsol 44.18 fF and cgdol 42.32 fF
A0                          84.58 dB     summing-node swing of the same run (85.8 dB in the ota bench)
d(X2 - X1) / dV_res         0.004270     X2 follows VOUTP at 0.427 % of its swing
==========================  ===========  ==========================================================

Equation (2) alone does not reach the measured gain. The input device's gate-drain capacitance (42.32 fF of overlap, 0.04 fF intrinsic and the 3.12 fF of wiring to X2) ties SUMP to X2, which follows VOUTP at 0.427 % of its swing. It therefore adds 0.194 fF to Cf, and with Cf at 198.61 fF equation (2) is evaluated as below.

=====================================================  ==========
Form                                                   G
=====================================================  ==========
Cs / Cf of the extraction                              4.00019
equation (2) with the extracted Cf                     3.99848
equation (2) with the gate-drain term in Cf            3.99457
the same with the finite-gain term doubled             3.99286
measured, mean over nine codes                         3.99432
=====================================================  ==========

The measured gain lies 0.00025 below equation (2), against a finite-gain term of 0.00171. Test ``residue-eq2-tt`` holds the measured gain within half of that term and fails the form with the term doubled, which lies 0.00146 away. Without the gate-drain term the equation misses by 0.0042, and test ``residue-eq2-no-overlap`` keeps that case. With the ota bench's 85.8 dB for A0 the equation gives 3.99480, 0.0005 above the measured gain and still within half of the term.

The gate-drain term is a gain error that the op-amp's A0 does not show. It takes 0.097 % of the gain, about 0.24 mV at a residue of 0.25 V, and is the largest part of the residue error in ``doc/mdac.rst`` section 5.

