=================================
CI time budget
=================================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. Its largest items are the transients of the extracted MDAC, so their counts are fixed in the bench files and their cost per conversion cycle is measured on the extracted stage. No bench carries a time limit.

2 Cost of a conversion cycle
============================

A cycle is 100 ns of simulated time at 10 MS/s. The settle bench runs five cycles of warm-up and two conversions whose PH2 lasts 200 ns, 10 cycles in all, and the supply bench runs 13 cycles. Both hold the time step to 0.25 ns. The costs below are the user time of ``signoff sim signoff/mdac.toml BENCH --corner CORNER`` on one core, with the netlist of parallel fingers merged (``doc/mdac.rst`` section 3), divided by the cycles of the bench. They include the operating point and signoff's own set-up of each run.

=========  =================  =================
Corner     settle             supply
=========  =================  =================
tt         11.4 s per cycle   @SUPPLY_TT@
ss_hot     9.9 s per cycle    @SUPPLY_SS@
ff_cold    7.4 s per cycle    @SUPPLY_FF@
=========  =================  =================

The same transient on signoff's own netlist, one device per finger, took about four times as long: a 300 ns run of the first layout at tt took 350 s in ngspice alone against 75 s on the merged netlist of the same layout. That run was made by hand while the layout was drawn and is not part of CI.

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

At the costs of section 2 these 69 cycles take about @MDAC_CORE@ of one core. The residue, code-error, Verilog-A and Monte Carlo benches of the plan add about 230 cycles more when they are built, about @FUTURE_CORE@ at the tt cost.

4 Whole run
===========

@WHOLE_RUN@
