============================
Switch cell characterisation
============================

1 Bench
=======

``bench/switch.sp`` holds every switch cell of ``doc/primitives.rst`` section 7.3 on its extracted netlist, closed with EN at VDD. It runs at the three corners of ``signoff/mdac.limits.toml`` (tt at 27 C, ss_hot at 125 C, ff_cold at -40 C, VDD 1.2 V). The figures are stretch rows without limits in ``signoff/mdac.toml``, so signoff prints and records them and gates nothing.

The on-resistance is measured at DC. A is held at the signal level and 10 uA is drawn out of B, so Ron = (V(A) - V(B)) / 10 uA. The drop stays under 25 mV at every corner. The tg and cm cells are swept over their signal ranges in 10 mV steps, and ``bench/switch_post.tcl`` picks the largest Ron of each sweep and its signal level.

The injected charge is measured with the switch between a source at the signal level and a 100 fF bench capacitor on B. EN falls at 5 ns with the 0.2 ns clock edge, and the charge is the hold voltage step from 4.9 ns to 10 ns times 100 fF. It keeps its sign, so charge that lowers the hold node is negative. The extracted capacitance of B adds to the 100 fF and is left out of the product.

The conditions of each figure are listed below.

====================  ==================  ============================================
Figure                Cell                Conditions
====================  ==================  ============================================
``ron_tg_ohm``        ``yc_switch_tg``    largest Ron over 0.35 V to 0.85 V
``ron_tg_at_v``       ``yc_switch_tg``    signal level of ``ron_tg_ohm``
``ron_n_ohm``         ``yc_switch_n``     Ron at 0.35 V
``ron_ntop_ohm``      ``yc_switch_ntop``  Ron at 0.40 V
``ron_p_ohm``         ``yc_switch_p``     Ron at 0.85 V
``ron_cm_ohm``        ``yc_switch_cm``    largest Ron over 0.60 V to 0.75 V
``ron_cm_at_v``       ``yc_switch_cm``    signal level of ``ron_cm_ohm``
``q_tg_fc``           ``yc_switch_tg``    turn-off charge from 0.60 V into 100 fF
``q_n_fc``            ``yc_switch_n``     turn-off charge from 0.35 V into 100 fF
``q_p_fc``            ``yc_switch_p``     turn-off charge from 0.85 V into 100 fF
====================  ==================  ============================================

2 Results
=========

The figures below come from ``signoff sim signoff/mdac.toml switch --corner CORNER`` on branch ``swchar``, with the layouts and netlists built by ``make layout netlist`` from commit c59571f and the bench of this branch. Ron is in ohm, its signal level in V and the charge in fC.

=======  ======  ======  ======  ======  ======  =======  ======  =====  =====  =====
Corner   Ron tg  at      Ron n   Ron     Ron p   Ron cm   at      Q tg   Q n    Q p
                                 ntop
=======  ======  ======  ======  ======  ======  =======  ======  =====  =====  =====
tt       329.16  0.730   238.81  107.66  278.17  1999.32  0.750   9.71   -7.82  19.02
ss_hot   411.54  0.690   366.27  164.87  350.84  2426.77  0.750   9.69   -7.61  18.51
ff_cold  242.22  0.750   173.14  77.45   214.39  1449.15  0.750   10.59  -8.14  19.58
=======  ======  ======  ======  ======  ======  =======  ======  =====  =====  =====

At ss_hot every bottom-plate switch stays under its 500 ohm target on the extracted cells. The table holds ``yc_switch_ntop`` at 8 fingers, as it was drawn for these runs. It is now 2 fingers (``doc/primitives.rst`` section 7.3), and its Ron is printed by every signoff run. The largest Ron of ``yc_switch_cm`` lies at the top of its range, 0.75 V, at every corner. The transmission gate leaves positive charge, the sign of its PMOS.

3 Hand checks
=============

``tests/switch_bench.test`` reads the run of the bench at tt from its fixture (``tests/cases/switch_tt``, ``doc/ci_budget.rst`` section 5) and holds each kind of figure once against a hand figure.

The on-resistance of every cell is compared with 1 / sum(gds) of its switch devices at the operating point of the same run. The switch devices are those whose drain and source are A and B in the netlist that signoff wrote for the run (``cells.spice``), and their gds comes from ``show n : gds vgs vds vth`` in the deck. The extracted cells carry no wiring resistance, so the two differ only because the bench divides the drop by the current while gds is the slope at that drop. The test accepts the bench from 10 % below to 5 % above the hand figure. The results at tt are listed below. tg and cm are taken at 0.60 V here.

==================  ========  =======  =============  ======
Cell                Bench     Devices  1 / sum(gds)   Ratio
==================  ========  =======  =============  ======
``yc_switch_tg``    289.15    12       292.10         0.990
``yc_switch_n``     238.81    4        239.52         0.997
``yc_switch_ntop``  107.66    8        107.83         0.998
``yc_switch_p``     278.17    8        279.30         0.996
``yc_switch_cm``    1083.48   4        1124.36        0.964
==================  ========  =======  =============  ======

The turn-off charge of ``yc_switch_n`` is compared with half its channel charge, -W L Cox (VGS - Vth) / 2 summed over its four devices. Cox is taken from the kit's model parameters, epsroxo eps0 / toxo with toxo scaled by the factor of the run's corner section (15.41 fF/um2 at tt), and VGS and Vth from the operating point of the closed switch. The hand figure is -8.94 fC against -7.82 fC from the bench, a ratio of 0.875. It leaves out the overlap feedthrough of the falling gate, which adds charge, and the share that the channel returns to the source during the edge, which removes it. The test accepts a ratio of 0.6 to 1.4, so a factor of 2 or a lost sign fails.

The same hand figure worked from the tt log for ``yc_switch_p`` is +34.89 fC (eight 4.0 um by 0.3 um devices, VGS 0.85 V, Vth 0.435 V, Cox 17.53 fF/um2) against +19.02 fC from the bench, a ratio of 0.545. That comparison is not a test, and its cause was not examined.
