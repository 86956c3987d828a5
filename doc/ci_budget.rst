=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. Its largest items are the transients of the extracted MDAC, so their counts are fixed in the bench files and their cost per conversion cycle is measured on the extracted stage. No bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The settle bench runs five cycles of warm-up and two conversions whose PH2 lasts 200 ns, 10 cycles in all, and the supply bench runs 13 cycles. Both hold the time step to 0.25 ns. The costs below are the times of each run in the CI run of section 4, from the writing of its deck to the end of its log, divided by the cycles of the bench. Each run is one ngspice thread on the netlist of parallel fingers merged (``doc/mdac.rst`` section 3), and the time includes its operating point.

=========  =================  =================
Corner     settle             supply
=========  =================  =================
tt         5.0 s per cycle    8.5 s per cycle
ss_hot     5.4 s per cycle    8.8 s per cycle
ff_cold    7.1 s per cycle    9.3 s per cycle
=========  =================  =================

A settle cycle costs less than a supply cycle, because its two long amplify phases hold still once the output has settled, while the supply bench switches a new code and input every 100 ns. The same runs timed with ``/usr/bin/time`` while six other simulations shared the machine took 7.4 to 15.9 s per cycle, so the cost depends on the load of the machine as well.

The same transient on signoff's own netlist, one device per finger, takes about four times as long: a 300 ns run of the first layout at tt took 350 s in ngspice alone, 83 s of it for the operating point, against 75 s on the merged netlist of the same layout. Those two runs were made by hand while the layout was drawn and are not part of CI.

3 Cycles in CI
==============

The conversion cycles of extracted-MDAC transients that CI runs are listed below.

=====================================  ========  =======================
Work                                   Corners   Cycles
=====================================  ========  =======================
settle                                 3         30
supply                                 3         39
faults that simulate the MDAC          none yet  0
=====================================  ========  =======================

In the CI run of section 4 these six runs took 522 s in all. About 660 cycles are expected once the residue, code-error, Verilog-A and Monte Carlo benches and their faults are built. At 9 s a cycle the remaining 590 would take about 90 minutes of one core, which does not fit beside the rest of CI on two cores, so those benches will need short forms in CI and their full counts under a make target.

4 Whole run
===========

``.ci/run`` ran on a clean clone of commit acac0f0 with an empty HOME, held to two cores by ``taskset -c 0,1``. It ended in 1,760 s, about 29 minutes, within the 60-minute budget. The stages are listed below, as ``.ci/run`` printed them.

=====================================  ===========
Stage                                  Time
=====================================  ===========
``make test`` (727 passed, 0 failed)   509 s
``make layout netlist own``            2 s
``signoff run signoff/mdac.toml``      1,248 s
=====================================  ===========

The run used 2,785 s of processor time, 2,731 s of it in user mode. Within signoff, spec took 1,152 s and the faults 96 s. The cm_recover bench, 15 conversions of the op-amp and CMFB at each corner, took 325 to 331 s a corner and is the longest single run.
