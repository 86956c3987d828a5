=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. The plan of section 5 keeps 15 % of that for the variation between runs, so the work that CI will run once the specification is complete must add up to 51 minutes. The largest items are the transients of the extracted MDAC. Their conversion counts are fixed in the bench files, and no bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The cost of a run is the time from the writing of its deck to the end of its log, so it holds the parsing and the operating point, and the cost of a cycle is that time over the cycles of the bench. Every run is one ngspice thread on ``build/own/yc_mdac3.spice``, the extraction with parallel fingers merged (``doc/mdac.rst`` section 3). On signoff's own netlist, one device per finger, a transient takes about four times as long. A 300 ns run of the first layout at tt took 350 s in ngspice alone, 83 s of it for the operating point, against 75 s on the merged netlist. Those two runs were made by hand while the layout was drawn and are not part of CI.

The benches of commit 1ccc6a9 and those of commit 3182124 were run side by side on this eight-core machine. Each run was held to one core by ``taskset`` and made with ``signoff sim signoff/mdac.toml BENCH --corner CORNER -j 1`` in a clone of its commit. The six runs of one bench started together, and the cm_recover pair ran beside them on two more cores. The old runs ended last, so they ran their last minutes with fewer neighbours. The costs per cycle are listed below.

==========  ========  ==============  ==============  =======  ===============
Bench       Corner    1ccc6a9         3182124         Ratio    Cycles
==========  ========  ==============  ==============  =======  ===============
settle      tt        11.90 s         7.43 s          1.60     10 and 7
settle      ss_hot    11.60 s         7.57 s          1.53     10 and 7
settle      ff_cold   12.00 s         7.14 s          1.68     10 and 7
residue     tt        11.06 s         7.14 s          1.55     32 and 29
residue     ss_hot    11.06 s         6.69 s          1.65     32 and 29
residue     ff_cold   11.38 s         7.24 s          1.57     32 and 29
supply      tt        13.62 s         9.90 s          1.38     13 and 10
supply      ss_hot    12.54 s         9.40 s          1.33     13 and 10
supply      ff_cold   14.62 s         9.90 s          1.48     13 and 10
cm_recover  tt        31.53 s         5.13 s          6.1      15 and 15
==========  ========  ==============  ==============  =======  ===============

A whole run took 119 s against 52 s for settle at tt and 354 s against 207 s for residue. The supply bench keeps the 0.5 ns ceiling and gains less. Two earlier rounds, in which other runs of this study shared the machine unevenly, gave ratios from 1.26 to 2.12 for settle and from 1.16 to 1.56 for residue, the latter still at a 0.5 ns ceiling. A cycle cost more here than in the CI runs of section 6, where two simulations share the machine.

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

In PH1 the CMFB node has no DC path, so the operating point leaves it where the leakage of the open CMFB switches puts it (0.987 V at tt, against 0.731 V at the end of a settled PH1). Five warm-up conversions from there left the output common mode of the first measured conversion about 1 mV (tt, ff_cold) and 1.5 mV (ss_hot) below its settled value. Each deck now closes a bench switch (``Sstart``) from CMFB to VBP for the operating point and opens it 1.2 ns into the run, well before PH1 first falls at 48.3 ns. VBP lies within 1.2 mV of the settled PH1 value of CMFB at tt. From there the output common-mode error of each PH2 falls by about a factor of five a conversion (5.9, 1.3 and 0.3 mV over the first three at tt), so two warm-up conversions precede the first measured one. The tests ``start-*`` of ``tests/read_times.test`` hold every deck's switch closed at t = 0 and open from before the first PH1 fall to the end of the run.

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

Several tests hold the figures of a bench against hand figures. ``signoff run`` already simulates those benches in the same CI run, so the tests read a copy of the bench's output at one corner from ``tests/cases/BENCH_CORNER`` in place of a second run. ``tests/cases/fixtures.sh`` makes every fixture with ``signoff sim signoff/mdac.toml BENCH --corner CORNER`` and keeps the files that the tests read. Netlists are never committed. A test that needs the cells of a run gets them from ``signoff extract`` and joins them in the form of the run folder's ``cells.spice``, and the generator stops on a run whose ``cells.spice`` differs from that form.

Every fixture carries two side files. ``made`` holds the command and the commit that made it. ``inputs.sha1`` holds the sha1 of the bench deck, of its post step and of the extracted netlist of every cell of the run. ``tests/fixtures.test`` recomputes these hashes on the current tree and fails on any difference, naming the command that remakes the fixture (for example ``bash tests/cases/fixtures.sh loop tt``). The extraction of every cell was byte-identical over two builds of all GDS files, so whole netlists are hashed. Note that a change of the device models or of signoff itself is not covered by the hashes.

The fixtures and the tests that read them are listed below.

====================  ==============================  =======================================================
Fixture               Files                           Tests
====================  ==============================  =======================================================
``mirror_n_tt``       run.log, run.sp, post.log       ``characterisation-rout-mirror_n``
``mirror_n_ss_hot``   run.log, run.sp, post.log       ``characterisation-margin-mirror_n``
``mirror_p_tt``       run.log, run.sp, post.log       ``characterisation-rout-mirror_p``
``mirror_p_ss_hot``   run.log, run.sp, post.log       ``characterisation-margin-mirror_p``
``pair_offset_tt``    values.csv (30 samples)         ``characterisation-pair-pelgrom``
``ota_tt``            run.log                         ``ota-bench-hand-gain``
``switch_tt``         run.log, run.sp, post.log       ``switch-bench-ron-hand``, ``switch-bench-charge-hand``
``spread_tt``         run.log                         ``spread-hand-check``
``loop_tt``           run.log, run.sp, post.log       ``loop-step``, ``loop-cm-break``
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

The other tests that simulate or extract run what no signoff bench runs. ``hand_sim.test`` holds equations (2), (4), (5) and (6) against ideal ngspice benches and their planted bugs. ``latchup.test`` runs ``signoff run tests/cases/latchup.toml --only drc,faults`` on six cells built for it. ``rings.test`` builds its ring cases in Magic, and ``mdac.test`` extracts the stage and planted copies of it.

5 Plan
======

@@PLAN@@

6 Whole run
===========

@@WHOLE@@
