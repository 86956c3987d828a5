=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. Its largest items are the transients of the extracted MDAC, so their counts are fixed in the bench files and their cost per conversion cycle is measured on the extracted stage. No bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The settle bench runs five cycles of warm-up and two conversions whose PH2 lasts 200 ns, 10 cycles in all, the supply bench runs 13 cycles and the residue bench 32. All three hold the time step to 0.25 ns. The costs below are the times of each run in the CI run of section 4, from the writing of its deck to the end of its log, divided by the cycles of the bench. Each run is one ngspice thread on the netlist of parallel fingers merged (``doc/mdac.rst`` section 3), and the time includes its operating point.

=========  =================  =================  =================
Corner     settle             supply             residue
=========  =================  =================  =================
tt         5.9 s per cycle    7.3 s per cycle    7.7 s per cycle
ss_hot     6.2 s per cycle    5.8 s per cycle    6.9 s per cycle
ff_cold    8.4 s per cycle    6.2 s per cycle    6.6 s per cycle
=========  =================  =================  =================

The CI run of commit acac0f0 gave 5.0 to 7.1 s per cycle for settle and 8.5 to 9.3 s for supply, so the cost of a cycle moves by up to a third between runs on the same two cores, with the other runs that share them. The same runs timed with ``/usr/bin/time`` while six other simulations shared the machine took 7.4 to 15.9 s per cycle.

The same transient on signoff's own netlist, one device per finger, takes about four times as long: a 300 ns run of the first layout at tt took 350 s in ngspice alone, 83 s of it for the operating point, against 75 s on the merged netlist of the same layout. Those two runs were made by hand while the layout was drawn and are not part of CI.

3 Cycles in CI
==============

The conversion cycles of extracted-MDAC transients that CI runs are listed below.

=====================================  ========  =======================
Work                                   Corners   Cycles
=====================================  ========  =======================
settle                                 3         30
supply                                 3         39
residue                                3         96
fault cap_enlarged_residue, residue    3         96
=====================================  ========  =======================

Until commit 966a856 the fault ``cap_enlarged_residue`` simulated nothing, because signoff refused its extraction, and a stand-in ran the residue bench at tt on the clean and the patched copy (64 cycles). The fault now patches both views and signoff runs the residue bench under it at all three corners. In the ``.ci/run`` of commit 5dbf62a on eight cores, which shared the machine with other simulations, the faults took 1,240 s, against 615 s on two cores in the run of commit 1ccc6a9 below, and the whole run took 3,053 s. The whole run has not been timed on two cores since commit 1ccc6a9. The change adds about 700 s of one core for the fault's residue runs and takes away about 450 s for the stand-in, and the tests added with it (``tests/latchup.test`` with its DRC run, and ``loop-cm-break``) add about 100 s, so the two-core run is estimated at 45 to 48 minutes. In the CI run of section 4 the nine residue, settle and supply runs took 1,135 s in all. About 430 more cycles are expected once the code-error, Verilog-A and Monte Carlo benches and their faults are built. At 7 s a cycle they would add about 50 minutes of one core, or 25 minutes on two, to a run that already takes 42 minutes, so those benches will need short forms in CI and their full counts under a make target.

4 Whole run
===========

``.ci/run`` ran on a clean clone of commit 1ccc6a9 with an empty HOME, held to two cores by ``taskset -c 0,1``. It ended in 2,517 s, about 42 minutes, within the 60-minute budget. The stages are listed below, as ``.ci/run`` printed them.

=====================================  ===========
Stage                                  Time
=====================================  ===========
``make test`` (789 passed, 0 failed)   488 s
``make layout netlist own``            2 s
``signoff run signoff/mdac.toml``      2,027 s
=====================================  ===========

Within signoff, spec took 1,411 s and the faults 615 s. The cm_recover bench, 15 conversions of the op-amp and CMFB at each corner, took 310 to 327 s a corner and is the longest single run. A residue run took 212 to 246 s. The run of commit acac0f0, before the residue bench, took 1,760 s on the same two cores.

5 Bench fixtures of the tests
=============================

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
