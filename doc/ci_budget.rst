=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. The plan of section 5 keeps 15 % of that for the variation between runs, so the work that CI will run once the specification is complete must add up to 51 minutes. The largest items are the transients of the extracted MDAC. Their conversion counts are fixed in the bench files, and no bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The cost of a run is the time from the writing of its deck to the end of its log, so it holds the parsing and the operating point, and the cost of a cycle is that time over the cycles of the bench. Every run is one ngspice thread on ``build/own/yc_mdac3.spice``, the extraction with parallel fingers merged (``doc/mdac.rst`` section 3). On signoff's own netlist, one device per finger, a transient takes about four times as long. A 300 ns run of the first layout at tt took 350 s in ngspice alone, 83 s of it for the operating point, against 75 s on the merged netlist. Those two runs were made by hand while the layout was drawn and are not part of CI.

The benches of commit 1ccc6a9 and those of commit 9aec635 were run side by side on this eight-core machine, in a clone of each commit, in two ways. In the first, as CI runs them, each bench ran at its three corners with ``signoff sim signoff/mdac.toml BENCH -j 2`` held to two cores by ``taskset``, the old and the new bench at the same time on other cores. In the second, the six runs of one bench started together with ``--corner CORNER -j 1``, each held to a core of its own, and the old runs ended last, with fewer neighbours. The costs per cycle are listed below, with (2) for two cores a bench and (1) for one core a run.

==========  ========  ===========  ===========  =========  ===========  ===========  =========
Bench       Corner    1ccc6a9 (2)  9aec635 (2)  Ratio (2)  1ccc6a9 (1)  9aec635 (1)  Ratio (1)
==========  ========  ===========  ===========  =========  ===========  ===========  =========
settle      tt        8.10 s       5.00 s       1.62       11.90 s      7.43 s       1.60
settle      ss_hot    8.00 s       4.86 s       1.65       11.60 s      7.57 s       1.53
settle      ff_cold   8.10 s       4.57 s       1.77       12.00 s      7.14 s       1.68
residue     tt        9.19 s       5.17 s       1.78       9.19 s       4.66 s       1.97
residue     ss_hot    9.06 s       4.90 s       1.85       9.25 s       4.21 s       2.20
residue     ff_cold   9.56 s       4.76 s       2.01       9.22 s       4.76 s       1.94
supply      tt        9.00 s       6.70 s       1.34       13.62 s      9.90 s       1.38
supply      ss_hot    8.46 s       6.40 s       1.32       12.54 s      9.40 s       1.33
supply      ff_cold   8.38 s       6.30 s       1.33       14.62 s      9.90 s       1.48
cm_recover  tt        none         none         none       31.53 s      5.13 s       6.1
==========  ========  ===========  ===========  =========  ===========  ===========  =========

The old settle bench runs 10 cycles, supply 13 and residue 32, against 7, 10 and 29 now, and cm_recover runs 15 in both. A whole two-core settle bench took 173 s against 78 s, and residue 609 s against 293 s. The supply bench keeps the 0.5 ns ceiling and the default charge floor, and gains less.

The cost of a cycle on this machine moves by up to a factor of two with what else runs on it. A first two-core pair of settle benches, with four supply runs on the other cores, gave ratios of 1.10, 0.98 and 1.53. In the CI runs of commits 1ccc6a9 and 3182124, made side by side on two cores each (section 6), a settle cycle came out 1.65 to 2.08 times cheaper and a residue cycle 1.23 to 1.51 times, the latter before the residue bench took its charge floor.

3 Settings of the transients
============================

3.1 Step ceiling and extraction threshold
-----------------------------------------

About 81 % of a transient's time is MOS model evaluation, which goes with the number of time points, and 3,782 of the 4,672 accepted steps of the old settle bench sat at its 0.25 ns ceiling. The ceiling is now 0.5 ns in the settle and supply benches and 0.6 ns in the residue bench, which also raises the charge floor of ngspice's truncation-error test (``chgtol``) from 0.01 fC to 0.1 fC. ``scripts/extract.tcl`` leaves out capacitors below 0.05 fF (``ext2spice cthresh 0.05``), which drops 1,029 of the 3,241 capacitors of the stage, 25 fF of 12.11 pF. The cm_recover bench gave ngspice no ceiling, which then holds the step to the 0.05 ns print step, and it now holds 0.5 ns.

A setting is kept where t_settle moves less than 0.1 ns, every residue less than 0.02 mV and every other figure less than the tolerance below.

=======================================  ============
Figure                                   Tolerance
=======================================  ============
``t_settle_ns``                          0.1 ns
every residue error and ``err_max_mv``   0.02 mV
``idd_ma``                               0.004 mA
every input and output common mode       1 mV
least margin of the op-amp devices       1 mV
``stage_gain``                           0.0001
``summing_gain_db``                      1 dB
peak slope of a step                     1 %
slewing time of a step                   0.5 ns
final value of a step                    0.1 mV
``cm_recover.conversions``               0
=======================================  ============

The common-mode tolerance is a tenth of the 10 mV check. ``summing_gain_db`` divides the 0.5 V change of the residue over a code range by the change of the summing-node voltage, which is 20 uV at ff_cold, and ngspice resolves each node voltage to about 1 uV, so two reads leave about 0.8 dB. The slewing time adds up whole time steps, so it moves by one step of the ceiling.

The decks of commit 7785d38 were run at the new ceilings on the new extraction with ``bash scripts/cycle_study.sh settings BENCH CORNER``, and cm_recover with its new ceiling through ``signoff sim``. Each is compared below with the same deck at the old settings in the ``signoff run`` of the CI run of commit 763bf44. The table gives the largest change of each figure.

==========================================  ==============  ==============  ==============
Figure                                      tt              ss_hot          ff_cold
==========================================  ==============  ==============  ==============
``t_settle_ns``                             -0.005 ns       +0.023 ns       +0.083 ns
settling time of the +0.5 V step            -0.009 ns       +0.164 ns       +0.054 ns
peak slope of a step                        -0.1 V/us       +0.1 V/us       +0.1 V/us
slewing time of a step                      0.25 ns         0               0.25 ns
settle, common modes                        0.0 mV          0.1 mV          0.1 mV
settle, least margin                        0.01 mV         0.04 mV         0.03 mV
final value of a step                       0.01 mV         0.00 mV         0.00 mV
residue error, worst conversion             0.008 mV        0.006 mV        0.009 mV
``err_max_mv``                              -0.003 mV       -0.000 mV       -0.003 mV
``stage_gain``                              +0.00001        +0.00001        +0.00003
``summing_gain_db``                         +0.07 dB        +0.14 dB        -0.59 dB
residue, common modes                       0.7 mV          0.5 mV          0.8 mV
residue, least margin                       0.20 mV         0.39 mV         0.56 mV
``idd_ma``                                  -0.0007 mA      +0.0000 mA      +0.0004 mA
supply, common modes                        0.1 mV          0.2 mV          0.2 mV
supply, least margin                        0.05 mV         0.04 mV         0.56 mV
``cm_recover.conversions``                  0               0               0
cm_recover, common mode of a conversion     0.3 mV          0.2 mV          0.9 mV
==========================================  ==============  ==============  ==============

Every change lies inside its tolerance but one. The settling time of the +0.5 V step at ss_hot moves by 0.164 ns. That step's ringing passes the 0.5 mV band by only 31 uV at its first undershoot, so a change of 15 uV in the undershoot moves its exit from the band by about 0.2 ns. Held to 0.1 ns steps, the same deck gave 31.584 ns for this step, against 31.646 ns at 0.25 ns and 31.849 ns at 0.5 ns. The figure of the settling row, ``t_settle_ns``, is the later of the two steps (the -0.5 V step at every corner), and it moves by 0.083 ns at most, so the 0.5 ns ceiling is kept in the settle bench. A 0.4 ns ceiling held the +0.5 V step at ss_hot to 0.067 ns of the old figure, but its settle runs took 1.15 to 1.19 times as long as those at 0.5 ns beside them.

The residue bench takes 0.6 ns, where every residue stayed within 0.014 mV of the old one. A 0.75 ns ceiling gave the same residues within 0.005 mV at tt but ran no faster beside it (229 s against 222 s), and a 1 ns ceiling broke the post step on code 8. At 0.6 ns the run at tt accepted 8,234 steps, where the ceiling alone would need 4,830, and the truncation-error test rejected 954 more. A charge floor of 0.1 fC cut the rejected steps to 395 and the run from 169 s to 143 s, with the largest changes of the table above. The residues moved by less than 0.01 mV, while the common modes, the margin and ``summing_gain_db`` moved more than under the ceiling alone (0.2 mV, 0.04 mV and 0.23 dB before).

3.2 Start of each transient
---------------------------

In PH1 the CMFB node has no DC path, so the operating point leaves it where the leakage of the open CMFB switches puts it (0.987 V at tt, against 0.731 V at the end of a settled PH1). Five warm-up conversions from there left the output common mode of the first measured conversion about 1 mV (tt, ff_cold) and 1.5 mV (ss_hot) below its settled value. Each deck now closes a bench switch (``Sstart``) from CMFB to VBP for the operating point and opens it 1.1 ns into the run, well before PH1 first falls at 48.3 ns. VBP lies within 1.2 mV of the settled PH1 value of CMFB at tt. From there the output common-mode error of each PH2 falls by about a factor of five a conversion (5.9, 1.3 and 0.3 mV over the first three at tt), so two warm-up conversions precede the first measured one. The tests ``start-*`` of ``tests/read_times.test`` hold every deck's switch closed at t = 0 and open from before the first PH1 fall to the end of the run.

Two warm-up conversions after the switch were compared with five after it, both at the new settings, with ``bash scripts/cycle_study.sh start5 BENCH CORNER`` against ``signoff sim`` of the benches of commit 9aec635. The largest change of each figure over the three corners is listed below.

======================================  ====================  =========
Figure                                  Largest change        Corner
======================================  ====================  =========
``t_settle_ns``                         0.007 ns              ff_cold
settling time of the +0.5 V step        0.027 ns              ss_hot
peak slope of a step                    0.6 V/us (0.5 %)      ff_cold
slewing time of a step                  0.5 ns                tt
settle, common modes                    0.5 mV                ff_cold
settle, least margin                    0.08 mV               ff_cold
residue error, worst conversion         0.009 mV              ff_cold
``err_max_mv``                          0.004 mV              tt
``summing_gain_db``                     0.61 dB               ff_cold
residue, common modes                   0.8 mV                ff_cold
``idd_ma``                              0.0008 mA             ff_cold
supply, common modes                    0.6 mV                ff_cold
supply, least margin                    0.10 mV               ff_cold
======================================  ====================  =========

The plan's bench conditions name five warm-up conversions so that the CMFB has settled. The start switch settles the CMFB node itself, and two conversions after it leave every figure within its tolerance of five.

4 Tests
=======

Several tests hold the figures of a bench against hand figures. ``signoff run`` already simulates those benches in the same CI run, so the tests read a copy of the bench's output at one corner from ``tests/cases/BENCH_CORNER`` in place of a second run. ``tests/cases/fixtures.sh`` makes every fixture with ``signoff sim signoff/mdac.toml BENCH --corner CORNER`` and keeps the files that the tests read, with each log renamed from ``.log`` to ``.out``. Netlists are never committed. A test that needs the cells of a run gets them from ``signoff extract`` and joins them in the form of the run folder's ``cells.spice``, and the generator stops on a run whose ``cells.spice`` differs from that form.

Every fixture carries two side files. ``made`` holds the command and the commit that made it. ``inputs.sha1`` holds the sha1 of the bench deck, of its post step and of the extracted netlist of every cell of the run. ``tests/fixtures.test`` recomputes these hashes on the current tree and fails on any difference, naming the command that remakes the fixture (for example ``bash tests/cases/fixtures.sh loop tt``). The extraction of every cell was byte-identical over two builds of all GDS files, so whole netlists are hashed. Note that a change of the device models or of signoff itself is not covered by the hashes.

The fixtures and the tests that read them are listed below.

====================  ==============================  =======================================================
Fixture               Files                           Tests
====================  ==============================  =======================================================
``mirror_n_tt``       run.out, run.sp, post.out       ``characterisation-rout-mirror_n``
``mirror_n_ss_hot``   run.out, run.sp, post.out       ``characterisation-margin-mirror_n``
``mirror_p_tt``       run.out, run.sp, post.out       ``characterisation-rout-mirror_p``
``mirror_p_ss_hot``   run.out, run.sp, post.out       ``characterisation-margin-mirror_p``
``pair_offset_tt``    values.csv (30 samples)         ``characterisation-pair-pelgrom``
``ota_tt``            run.out                         ``ota-bench-hand-gain``
``switch_tt``         run.out, run.sp, post.out       ``switch-bench-ron-hand``, ``switch-bench-charge-hand``
``spread_tt``         run.out                         ``spread-hand-check``
``loop_tt``           run.out, run.sp, post.out       ``loop-step``, ``loop-cm-break``
====================  ==============================  =======================================================

Three tests still simulate, because signoff makes no such run. ``ota-bench-vcmi`` runs the op-amp bench with VCMI 0.2 V high. ``loop-step`` replaces the control block of the loop deck by a transient, and ``loop-cm-break`` breaks the first-stage common-mode loop a second time at the sense pair. Both take the deck and the figures of the bench from ``loop_tt``.

The times of the changed test files, each run alone on two cores with the runner of ``tests/run.tcl`` while other simulations shared the machine, are listed below.

=========================  ==========  ==========
Test file                  Before      After
=========================  ==========  ==========
``loop.test``              496 s       304 s
``ota.test``               67 s        36 s
``characterisation.test``  29 s        3.4 s
``switch_bench.test``      27 s        4.3 s
``spread.test``            3.4 s       3.3 s
``fixtures.test``          none        23 s
=========================  ==========  ==========

Before the change the loop bench run took about 212 s of ``loop.test``, ``loop-step`` 240 s and ``loop-cm-break`` 55 s, so the step transient is now the largest item. ``fixtures.test`` spends its time in ``signoff extract`` of eleven cells, and in ``make test`` the other files reuse those netlists.

The other tests that simulate or extract run what no signoff bench runs. ``hand_sim.test`` holds equations (2), (4), (5) and (6) against ideal ngspice benches and their planted bugs. ``latchup.test`` runs ``signoff run tests/cases/latchup.toml --only drc,faults`` on six cells built for it. ``wide_space.test`` runs KLayout on every built cell and on its drawn cases, and builds two planted cells in Magic. Run alone on commit 33b9554, beside two ngspice runs, it took 80 s, which the measured 444 s of ``make test`` in section 5 does not hold yet. ``rings.test`` builds its ring cases in Magic, and ``mdac.test`` extracts the stage and planted copies of it.

5 Plan
======

The table below lists what CI will run once the specification is complete, in seconds of wall time on two cores. The first three rows are measured in the CI run of section 6. A bench still to be built is costed by its conversion cycles at 5.48 s each, the mean cost of a residue cycle in that run, plus its AC or noise analyses at the cost of the ota bench (about 28 s a corner) where it has them. Signoff runs two simulations at once, so the wall time of a new row is half its core time.

========================================================  =======  ==============  ==========  ==========
Work                                                      Corners  Cycles          Core time   Wall time
========================================================  =======  ==============  ==========  ==========
``make test``                                             none     none            measured    444 s
layouts, netlists and extractions                         none     none            measured    2 s
``signoff run`` as now, with its eight faults             3        90 a corner     measured    1,299 s
codeerr, two passes of 2 + 17 conversions                 3        38 a corner     655 s       328 s
vamodel, extracted stage on the 27 residue inputs         3        29 a corner     507 s       254 s
mc, 30 samples of 2 warm-up and 2 measured conversions    tt       120             658 s       329 s
noise, .noise and a trnoise transient                     3        20 a corner     449 s       225 s
psrr, AC at 1 MHz                                         3        none            84 s        42 s
fault codeerr_no_feedthrough, codeerr again               3        38 a corner     685 s       343 s
residue, 16 more conversions in the bench and its fault   3        32 a corner     526 s       263 s
tests of the new benches                                  none     none            estimate    120 s
total                                                                                          3,649 s
========================================================  =======  ==============  ==========  ==========

The signoff run of section 6 held 46 cycles of the extracted stage a corner in its benches (settle 7, supply 10, residue 29), 29 more a corner in the fault ``cap_enlarged_residue``, and the 15 cycles a corner of cm_recover on the op-amp and CMFB alone. The residue bench now takes every code also V_REF/8 beyond both ends of its range, 45 cycles a corner, which the row above costs at 5.48 s a cycle.

The total, 60.8 minutes, does not fit 51 minutes. The short forms below make it fit.

=================================  ============================================================  ==========
Short form                         Change                                                        Saving
=================================  ============================================================  ==========
fault codeerr_no_feedthrough       a ``command`` fault that runs the patched post step on a      340 s
                                   committed codeerr log of the clean stage, since the fault
                                   lies in the post step
mc                                 one warm-up conversion after the start switch, 3 cycles a     82 s
                                   sample
noise                              the trnoise comparison at tt only, .noise at every corner     110 s
=================================  ============================================================  ==========

With these the total is 3,117 s, 52.0 minutes, about a minute over, and the two savings below would close the gap. ``make test`` runs its files one after another on one core, and ``loop.test`` alone takes about 300 s of it (section 4), so two groups of files in parallel would save about 140 s. The loop bench spends 473 s of core time on six AC sweeps of 40 points a decade, and 20 points a decade would save about 118 s of wall time if its margins hold.


6 Whole run
===========

``.ci/run`` ran on a clean clone of commit a67cb7a with an empty HOME, a read-only copy of the shared folder beside it, a stripped environment (``env -i PATH HOME CI=true``) and ``taskset -c 0,1``. Nothing else ran on the machine for most of it, but for a two-core pair of settle benches in its test stage. It ended with exit 0 in 1,745 s, 29.1 minutes. The stages are listed below, as ``.ci/run`` printed them.

=====================================  ===========
Stage                                  Time
=====================================  ===========
``make test`` (936 passed, 0 failed)   444 s
``make layout netlist own``            2 s
``signoff run signoff/mdac.toml``      1,299 s
=====================================  ===========

Within signoff, spec took 833 s and the faults 465 s. The loop bench is now the longest single run (136 to 189 s a corner), ahead of residue (149 to 171 s) and cm_recover (63 to 72 s, 310 to 327 s before).

The CI runs of commits 1ccc6a9 and 3182124 ran side by side on the same machine, each held to two cores (cores 2 and 3 and cores 0 and 1), with their own empty HOME. Commit 3182124 holds every change of section 3 but the residue bench's charge floor. The old run took 3,431 s and the new one 2,167 s, with ``make test`` at 714 s and 598 s and signoff at 2,715 s and 1,567 s. Against the costs recorded for the CI run of commit 1ccc6a9 on an earlier day (5.9 to 8.4 s a settle cycle and 6.6 to 7.7 s a residue cycle), the run of commit a67cb7a, alone on the machine, took 4.3 to 4.4 s a settle cycle and 5.1 to 5.9 s a residue cycle, 1.28 to 1.90 times less. That comparison mixes days and machine loads, and section 2 gives the side-by-side figures.

