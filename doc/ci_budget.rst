=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. Its largest items are the transients of the extracted MDAC, so their counts are fixed in the bench files and their cost per conversion cycle is measured on the extracted stage. No bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The settle bench runs five cycles of warm-up and two conversions whose PH2 lasts 200 ns, 10 cycles in all, and the supply bench runs 13 cycles. Both hold the time step to 0.25 ns. The costs below are the user time of ``signoff sim signoff/mdac.toml BENCH --corner CORNER`` on one core, with the netlist of parallel fingers merged (``doc/mdac.rst`` section 3), divided by the cycles of the bench. They include the operating point and signoff's own set-up of each run. The runs shared the machine with other jobs on other cores. A settle cycle costs less than a supply cycle, because its two long amplify phases hold still once the output has settled, while the supply bench switches a new code and input every 100 ns.

=========  =================  =================
Corner     settle             supply
=========  =================  =================
tt         11.4 s per cycle   15.7 s per cycle
ss_hot     9.9 s per cycle    13.5 s per cycle
ff_cold    7.4 s per cycle    15.9 s per cycle
=========  =================  =================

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

The six runs of section 2 took 872 s of one core in all, about 14.5 minutes. About 660 cycles are expected once the residue, code-error, Verilog-A and Monte Carlo benches and their faults are built. At 15 s a cycle the remaining 590 would take about 150 minutes of one core, which does not fit beside the rest of CI on two cores, so those benches will need short forms in CI and their full counts under a make target.

4 Whole run
===========

@WHOLE_RUN@
