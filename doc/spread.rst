================================
Unit top-plate spread
================================

1 Bench
=======

The spread bench (``bench/spread.sp``) runs on the extracted ``yc_caparray`` with every port on a 0 V source, so every port is AC ground. Each measurement is a single AC point at 1 MHz, and a capacitance is C = Im(I) / (2 pi f). The figures are described in the table below.

==================  ======================================================================
Figure              Measurement
==================  ======================================================================
``c_top_UNIT``      self-capacitance of the unit's top-plate net, its own source driven
``w_bot_UNIT``      transfer weight, the bottom plate driven and the top plate held at 0 V
``c_agg_UNIT``      coupling from AGG into the held top plate, in aF
==================  ======================================================================

``bench/spread_post.tcl`` reads the log and prints ``spread_pct`` = (max - min) / mean x 100 over the 20 active units, the unit farthest from the mean, the same two figures for the transfer weights, and the largest AGG coupling. It exits non-zero when a unit is missing, a line is garbled or a unit is printed twice.

``make test`` holds C of TOP_P1 from the bench against the kit's ``cap_cmim`` value (1.5 fF/um2 area, 0.04 fF/um perimeter) plus every extracted capacitor on TOP_P1. The run recorded here gave 105.220 fF from both.

2 Results
=========

The first layout met the row, so no second attempt was needed. The figures below come from ``signoff run signoff/mdac.toml`` on the layout of this change.

=========  ============  ==========  ============  ==========  ==============
Corner     spread_pct    C_top, fF   weight, %     w, fF       AGG, aF
=========  ============  ==========  ============  ==========  ==============
tt         0.00000       105.22      0.00000       98.40       0.000
ss_hot     0.00000       114.86      0.00000       108.04      0.000
ff_cold    0.00000       95.60       0.00000       88.78       0.000
=========  ============  ==========  ============  ==========  ==============

The spread is zero because every active unit has the same shapes within Magic's 8 um coupling halo, mirrored between the halves, and every exit runs the same length under one dummy. At tt the top-plate net carries 97.28 fF of MIM and 7.94 fF of wiring, of which 6.71 fF goes to the shield, 1.12 fF to the unit's own bottom-plate exit and 0.11 fF to the substrate at the array edge. The row does not include random MIM mismatch, which the kit models separately.

3 Faults
========

The faults that guard the array are listed below, with the figures of the same run.

=====================  ===============================================  ============================================
Fault                  Patch                                            Result at tt
=====================  ===============================================  ============================================
cap_enlarged_spread    unit P3 drawn 8.16 um x 8.00 um                  spread_pct 1.820, P3 named, row fails
cap_enlarged_lvs       the same patch                                   LVS fails on the size of P3
shield_cut             lid and channel-side wall of P3 removed          spread_pct 0.570, P3 named, AGG 198 aF
=====================  ===============================================  ============================================
