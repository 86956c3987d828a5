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

``bench/spread_post.tcl`` reads the log and prints ``spread_pct`` = (max - min) / mean x 100 over the 20 active units, the unit farthest from the mean, the same two figures for the transfer weights, the largest AGG coupling with its unit, and ``agg_residue_uv``. A tie names the first unit in the order P1..P10, N1..N10. The script exits non-zero when a unit is missing, a line is garbled, a unit is printed twice, a Cf weight is not positive or ``SIGNOFF_VDD`` is not set.

``agg_residue_uv`` is the residue step that one AGG edge of the full supply puts on a summing node. For each side it adds the magnitudes of the ten AGG couplings, multiplies by the corner's VDD and divides by Cf, which is the transfer weight of units 9 and 10 of that side. The larger side is printed. The project's own row ``agg_coupling`` holds it to 100 uV. The residue budget of 0.76 mV leaves 0.24 mV under the 1.0 mV row, and this row takes 0.1 mV of it. A shield missing over every unit changes every unit alike and leaves ``spread_pct`` at zero, so only this row catches it.

``make test`` holds ``agg_residue_uv`` against an ideal charge amplifier in ngspice (``tests/cases/agg_charge.sp``), with a 1.2 V AGG step through three unequal couplings and Cf of 98.4 fF and 98.0 fF. Both gave 137.475 uV.

``make test`` holds C of TOP_P1 from the bench against the kit's ``cap_cmim`` value (1.5 fF/um2 area, 0.04 fF/um perimeter) plus every extracted capacitor on TOP_P1. The run recorded here gave 105.220 fF from both.

2 Results
=========

The first layout met the row, so no second attempt was needed. The figures below come from ``signoff run signoff/mdac.toml`` in a ``.ci/run`` on a clean clone of commit 5dbf62a with an empty HOME.

=========  ============  ==========  ============  ==========  ==============  ===============
Corner     spread_pct    C_top, fF   weight, %     w, fF       AGG, aF         AGG residue, uV
=========  ============  ==========  ============  ==========  ==============  ===============
tt         0.00000       105.22      0.00000       98.40       0.000           0.000
ss_hot     0.00000       114.86      0.00000       108.04      0.000           0.000
ff_cold    0.00000       95.60       0.00000       88.78       0.000           0.000
=========  ============  ==========  ============  ==========  ==============  ===============

The spread is zero because every active unit has the same shapes within Magic's 8 um coupling halo, mirrored between the halves, and every exit runs the same length under one dummy. At tt the top-plate net carries 97.28 fF of MIM and 7.94 fF of wiring, of which 6.71 fF goes to the shield, 1.12 fF to the unit's own bottom-plate exit and 0.11 fF to the substrate at the array edge. The row does not include random MIM mismatch, which the kit models separately.

3 Faults
========

The faults that guard the array are listed below, with the figures of the same run. ``cap_enlarged_residue`` (``doc/mdac.rst`` section 5) enlarges the same unit in the array schematic as well, so that the stage's extraction still matches.

=====================  ===============================================  ============================================
Fault                  Patch                                            Result at tt
=====================  ===============================================  ============================================
cap_enlarged_spread    unit P3 drawn 8.16 um x 8.00 um                  spread_pct 1.820, P3 named, row fails
cap_enlarged_lvs       the same patch                                   LVS fails on the size of P3
shield_cut             lid and channel-side wall of P3 removed          spread_pct 0.570, P3 named, AGG 198 aF
shield_cut_all         lid and channel-side wall of every unit removed  spread_pct 0, AGG 1980 aF a side, 12,075 uV, agg_coupling fails
edge_unit_moved        P8 moved into the ring row above it              unit check names P8 alone (section 4)
=====================  ===============================================  ============================================

4 Unit check
============

``checks/unit_spread.tcl`` judges each of the 20 active units against the median of the other 19. It reads the ``c_top`` lines of a spread log with the parser of ``bench/spread_post.tcl`` and prints one line for each unit more than 0.1 % from that median, the limit of the cap_spread row, then a FAIL line naming every failing unit. It exits non-zero on a failing unit and on a log that it cannot judge: a missing file, a missing or repeated unit, a garbled line or a median that is not positive. ``scripts/unit_spread.sh`` runs the spread bench through ``signoff sim`` at tt, ss_hot and ff_cold and the check on each log.

The median keeps one unit far off from moving the reference of the others. Against the mean of the other 19, a unit d off moved each other unit by about -d / 19, so a single unit failed alone only for 0.1 % < |d| < 1.9 %, and the moved edge unit below failed all 20. ``tests/unit_spread.test`` holds one unit high and one unit low, each first and last in the order, units at 0.099 % and 0.101 %, one unit 2.6 % low first and last with the other 19 passing, two units low by equal and by unequal amounts in both orders, ten units high against ten on base (all 20 fail), and the broken logs.

The fault ``edge_unit_moved`` rebuilds the array, and the MDAC with it, with P8 moved from the end of the P row into the ring position above it. Its ports stay where they were, so the MDAC builds unchanged. The figures below come from the fault's run in the ``.ci/run`` of commit 5dbf62a named in section 2.

=========  ===============  ======================================
Corner     P8               Check
=========  ===============  ======================================
tt         -2.64240 %       P8 fails, the other 19 units pass
ss_hot     -2.42063 %       P8 fails, the other 19 units pass
ff_cold    -2.90831 %       P8 fails, the other 19 units pass
=========  ===============  ======================================

P8 in the ring row leaves through the outer edge directly, so its exit is one 11.1 um pitch shorter and its top plate loses 2.78 fF at tt. From these figures the spread, (max - min) / mean, is 2.65 % at tt, so the cap_spread row fails on the same patch.

A unit moved sideways is not seen. A copy of commit 966a856 with P8 moved into the ring column at the end of its own row, built with ``make layout netlist`` and judged with ``bash scripts/unit_spread.sh``, gave +0.00000 % for every unit at all three corners, because P8 then sees the same shapes within the 8 um halo as before. Extraction carries no process gradient, so neither the spread row nor the unit check can judge a change of the common-centroid order that keeps every unit's surroundings.
