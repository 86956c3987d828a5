=================================
Amplify-phase loop of the MDAC
=================================

1 Bench
=======

The loop bench (``bench/loop.sp``) assembles the extracted ``yc_ota``, ``yc_cmfb``, ``yc_caparray`` and switch cells in the state they hold in PH2, with the code N = 4. The P top plates are the summing node SUMP, which is INN of the op-amp, and the N top plates are SUMN, which is INP. Cf (units 9 and 10 of each side) reaches its output through a closed ``yc_switch_tg``. Every sampling unit sits on VREFP or VREFN through its closed reference switch, and its open input and second reference switch are present too. The open top-plate switches (``yc_switch_ntop``), the open Cf reset switches and the open output reset switches load their nodes as in the block. The CMFB cell runs with PH2 high. The references have 10 ohm and 100 pF, and each output carries 0.4 pF.

The top-level wiring of ``yc_mdac3`` is added as bench capacitors on each summing node, output and Cf bottom plate. Their values are read from the extraction of the laid-out stage by ``scripts/wiring.tcl`` (``doc/mdac.rst`` section 3): 48.0 fF on SUMP, 52.3 fF on SUMN, 109.8 fF on VOUTP, 146.6 fF on VOUTN, 56.0 fF on CFP and 52.4 fF on CFN. The test ``loop-wiring-current`` holds them to a fresh extraction. The op-amp's RST is held low.

Each summing node is held at VCMI below its output by 1 GH and a VCMI - VCM source, and CMFB by 1 GH from a servo of ideal elements that trims it from VBP until the output common mode is VCM. The servo's gain is 10, so its own loop gain against the CMFB node is 0.2 at 1 kHz and falls as 1/f^2.

Three loops are read with a voltage and a current injection each (Tian's method): the differential loop and the output common-mode loop at the op-amp outputs, and the first-stage common-mode loop between CMC_OUT and CMC_IN. The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). Each is swept from 1 kHz to 10 GHz and read again at 1 mHz, where the DC paths close the loop, so a negative gain there marks positive feedback. ``bench/loop_post.tcl`` prints the crossover and phase margin of each loop, ``pm_deg`` and ``ugf_mhz`` of the differential loop, its gain margin ``gm_db``, and ``cm_pm_deg``, the smaller of the two common-mode margins. It fails the run when a loop has positive feedback, never crosses 0 dB, starts below it, or when a common mode is more than 10 mV from its target.

2 Checks
========

``make test`` holds the probe and the margins against independent figures, as listed below.

====================  ====================================================================================
Test                  Comparison
====================  ====================================================================================
``loop-probe``        a fully differential toy loop read by the same injection and by an exact break at its ideal transconductor: 41.484 deg at 41.991 MHz from both
``loop-two-pole``     margins of a sampled two-pole curve against a bisection on the same function
``loop-step``         the assembled bench at tt, with its control block replaced by a transient in which unit 1 of each side steps its reference by 2 mV and the DC paths are resistors: the phase margin from the overshoot must lie within 10 deg of the probe's, and the 10 to 90 % rise time within 30 % of the second-order figure from the crossover
``loop-cm-break``     the same bench at tt with the gates of the first-stage common-mode sense pair (the PMOS devices on X1 and X2) moved to nets of their own and the loop broken there by the same voltage and current injection: the margin must lie within 2 deg and the crossover within 5 % of the bench's figures for the loop that gives ``cm_pm_deg``
====================  ====================================================================================

In a run of ``tests/loop.test`` on a clean clone of commit c716150, ``loop-step`` gave a step of -1.98 mV with 10.03 % of overshoot, which corresponds to 58.55 deg against 60.03 deg from the probe, and a rise time of 4.90 ns against 4.75 ns. In the same run the first-stage loop gave the smaller common-mode margin, 78.54 deg at 25.689 MHz, and ``loop-cm-break`` gave 78.22 deg at 25.569 MHz. A closed-loop step of the common-mode loops is not used, because a step of the first-stage loop also moves the output loop and shows no clean overshoot. In the transient the 1 GH DC paths are 1 Gohm resistors, which give the same operating point, because with the inductors ngspice failed at the first time step or started away from the operating point.

3 Results
=========

The figures below come from the ``signoff run signoff/mdac.toml`` of the CI run of commit d229097 on a clean clone, with the bench as described in section 1 and the wiring read from the MDAC's extraction. The first attempts and the changes between them are given after the table.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
pm_deg (row limit 55 deg)      60.03 deg       64.07 deg       56.09 deg
ugf_mhz                        43.58 MHz       34.58 MHz       52.70 MHz
gm_db                          25.00 dB        24.43 dB        24.29 dB
output common-mode margin      89.56 deg       91.01 deg       89.35 deg
first-stage CM margin          78.54 deg       79.13 deg       77.56 deg
cm_pm_deg (stretch, 45 deg)    78.54 deg       79.13 deg       77.56 deg
=============================  ==============  ==============  ==============

Every loop has a positive gain at 1 mHz at every corner, so all three are negative feedback.

The attempts that led here are recorded below, each from the same bench at the named corner.

===================================================  ==============  ==============  ==============
Layout and sizes                                     tt              ss_hot          ff_cold
===================================================  ==============  ==============  ==============
second stage 155 uA a side (8 + 8 fingers)           55.4 deg        59.1 deg        51.9 deg
second stage 1.5 times wider (12 + 12, 44 + 44)      61.9 deg        66.1 deg        57.7 deg
same, with the MDAC's extracted wiring, the          60.0 deg        64.1 deg        56.1 deg
op-amp's pins and its first-stage reset
===================================================  ==============  ==============  ==============

The CMFB cell and the Cf switch add about 380 fF and a few hundred ohm to each output, against the ideal capacitors of the design deck in ``doc/ota.rst`` section 4.3, and took 8 deg from the margin at ff_cold. The wider second stage raises gm2 and the second pole, at about 150 uA of supply current.
