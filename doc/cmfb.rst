=====================================
yc_cmfb switched-capacitor CMFB
=====================================

1 Design
========

``yc_cmfb`` sets the output common mode of ``yc_ota`` through the gate net of its second-stage PMOS loads. Its source is ``design/yc_cmfb.spice``, with one subcircuit per layout group.

A sense capacitor C1 joins each output to CMFB permanently. A refresh capacitor C2 on each side holds VCM - VBP after PH1, with its output plate on VCM and its gate plate on VBP, and is placed in parallel with C1 between the output and CMFB in PH2. Each PH2 moves the charge on C1 a fraction C2 / (C1 + C2) of the way to VCM - VBP, so the output common mode settles at VBP + (VCM - VBP) over several conversions when the loads need exactly VBP. A rise of the output common mode raises CMFB through C1 and C2 and cuts the load current, so the loop is negative. The top plates of both capacitors face CMFB and the C2 gate plates, which are the high-impedance side.

The ports are listed below.

=========  =========  ==============================================================
Port       Direction  Description
=========  =========  ==============================================================
OUTP,OUTN  input      op-amp outputs
VCM        input      output common-mode target, 0.60 V
VBP        input      PMOS load gate voltage at the design current, from ``yc_ota``
CMFB       output     gate of the second-stage PMOS loads of ``yc_ota``
PH1, PH2   input      non-overlapping clocks, refresh in PH1
VDD, VSS   supply     1.2 V and ground, VSS also the capacitor shield
=========  =========  ==============================================================

2 Groups
========

The capacitor groups are ``yc_capunit`` cells at the smallest unit size. Typical values use 1.5 fF/um2 and 0.04 fF/um of perimeter, so one 5 um x 5 um unit is 38.3 fF.

========  ==========  ==============================  =========  ====================
Group     Primitive   Parameters                      Per side   Connections
========  ==========  ==============================  =========  ====================
cmfb_c1   yc_capunit  w 5, l 5, one unit, shield VSS  38.3 fF    TOP CMFB, BOT OUTP
cmfb_c2   yc_capunit  w 5, l 5, four units            153.2 fF   TOP GATEP, BOT SENSEP
========  ==========  ==============================  =========  ====================

Each side has four switches, all of type ``yc_switch_cm``, which closes when EN is high.

======  ===================  =====
Switch  Connects             Clock
======  ===================  =====
s1      SENSEP to VCM        PH1
s2      GATEP to VBP         PH1
s3      SENSEP to OUTP       PH2
s4      GATEP to CMFB        PH2
======  ===================  =====

The N side is the same with SENSEN, GATEN and OUTN. The switch is the drawn ``yc_switch_cm`` of ``doc/primitives.rst`` section 7.3, a transmission gate of 2 x 2.0 / 0.3 um NMOS and 2 x 2.0 / 0.3 um PMOS with its own inverter (2 x 2.0 um NMOS, 2 x 4.0 um PMOS) for the PMOS gate. Its netlist is the ``yc_switch_cm`` subcircuit of ``design/yc_switch.spice``, so a deck that includes ``design/yc_cmfb.spice`` must include that file as well.

The CMFB net carries the gates of 56 PMOS fingers of 4.5 / 0.5 um in ``yc_ota``. A by-hand AC probe at CMFB, with both outputs held at 0.60 V and the inputs at 0.40 V, gave 1.15 pF at tt, so C1 and C2 divide the output common mode onto CMFB by 383 / (383 + 1150) = 0.25 in PH2. In PH2 each output carries 191.5 fF of the cell as extra load, which the differential loop figures of the op-amp do not include yet.

3 Sizing
========

C2 / C1 = 4 sets the linear settling to a factor of 0.2 per conversion. The start from a rail is set by C2 against the gate capacitance instead. With both outputs at VDD and CMFB at VSS, the outputs cannot move, and every PH2 lifts CMFB only by about 2 C2 / (2 C1 + 2 C2 + C_gate) of its distance to VBP + 0.6 V. Five or six conversions pass before CMFB is high enough to release the outputs.

The sizes below were compared with the recovery deck of section 4.1 from that start at tt, on the same op-amp netlist, with the cell sizes changed in a copy. The first three rows were run before the deck's summing-node start took in the input pair's own capacitance, which leaves their inputs about 11 mV higher. Each entry is the first conversion after which the output common mode stays within 10 mV of its own final value.

=======================  ====================  ======================  ===========
C1                       C2                    Extra load per output   Conversions
=======================  ====================  ======================  ===========
6 x 6 um, 55 fF          2 units, 110 fF       165 fF                  11
6 x 6 um, 55 fF          3 units, 165 fF       220 fF                  9
6 x 6 um, 55 fF          4 units, 220 fF       275 fF                  7
6 x 6 um, 55 fF          6 units, 330 fF       385 fF                  5
5 x 5 um, 38 fF          4 units, 153 fF       191 fF                  8
=======================  ====================  ======================  ===========

Meeting five conversions from this start takes C2 near 330 fF a side, which would add 385 fF to each output. The last row was chosen to keep the op-amp's load close to its design point. With CMFB starting at VBP instead (``cmfb0`` of the deck at 0.7379 V), the cell of the last row stays within 10 mV of its final value from the fourth conversion at tt.

4 Results
=========

4.1 Recovery from a rail
------------------------

The recovery bench ``bench/cm_recover.sp`` holds the op-amp in its amplify-phase network: Cf = 214 fF from each output to the opposite input, Cs + Cp = 1046 fF from each input to VCMI (0.40 V), 1 Gohm to VCMI on each input, and 0.4 pF on each output. CMC_OUT is joined to CMC_IN, IBIAS is 10 uA, and PH1 and PH2 run at 10 MS/s with 1.5 ns of non-overlap and 0.2 ns edges. The outputs start at VDD and CMFB at VSS, the state that the op-amp latches into at power-up, and the summing nodes start where Cf leaves them at VCMI once the outputs reach VCM. The deck prints the output common mode 1.8 ns before each PH2 ends, for 15 conversions, and ``bench/cm_recover_post.tcl`` prints the first conversion after which it stays within 10 mV of VCM, or fails.

The figures below come from schematic-level runs of ngspice 45 on that deck, with the kit's corner libraries, ``design/yc_ota.spice`` and ``design/yc_cmfb.spice`` placed after its title line and VDD at 1.2 V. They were run with the earlier schematic stand-in for the switch (0.5 / 0.13 um NMOS, 1.0 / 0.13 um PMOS, inverter of 0.3 um and 0.6 um at 0.13 um) and have not been rerun with the drawn ``yc_switch_cm``. The figures of section 4.2 were made the same way.

===========================================  ==============  ==============  ==============
Figure                                       tt              ss_hot          ff_cold
===========================================  ==============  ==============  ==============
conversions (post step)                      none, fails     8               none, fails
output common mode, conversion 7             0.6304 V        0.6113 V        0.7202 V
output common mode, conversion 8             0.5982 V        0.5953 V        0.6164 V
output common mode, conversion 15            0.5897 V        0.5909 V        0.5893 V
error at conversion 15                       -10.3 mV        -9.1 mV         -10.7 mV
CMFB at conversion 15                        0.7274 V        0.7353 V        0.7505 V
VBP                                          0.7379 V        0.7445 V        0.7614 V
input common mode at conversion 15           0.3988 V        0.3989 V        0.3990 V
===========================================  ==============  ==============  ==============

The loops leave the rail and settle at every corner, but the final output common mode lies 9.1 to 10.7 mV under VCM, so the post step fails at tt and ff_cold. The offset is set outside this cell. A capacitive CMFB that refreshes against VBP settles with VOUT - CMFB = VCM - VBP, so the output common mode sits at VCM - (VBP - V_need), where V_need is the load gate voltage that balances the second stage. In ``yc_ota`` V_need lies 9.2 to 10.9 mV under VBP (the servo column of ``doc/ota.rst`` section 4.1, and the CMFB row above). In an exploratory tt run with the VBP replica of ``yc_ota`` narrowed from 4.5 um to 3.94 um per finger, a copy that is not part of this branch, the same deck settled to 0.5990 V and the post step gave 8 conversions.

4.2 Common-mode loop in PH2
---------------------------

The design deck ``design/cmfb_design.sp`` holds PH2 closed, breaks CMFB between the cell and the load gates and reads the loop gain by Middlebrook's double injection (a series voltage in one copy of the circuit, a shunt current in another). The summing nodes are held at VCMI through 1 GH paths and a DC servo sets the load gates through 1 GH, as in the ota bench. Its fields are filled as in ``design/ota_design.sp``, with ``@CMFB@`` naming the CMFB netlist, and it is run by hand. The figures below are from schematic-level runs with ``design/yc_ota.spice`` and ``design/yc_cmfb.spice``.

================================  ==============  ==============  ==============
Figure                            tt              ss_hot          ff_cold
================================  ==============  ==============  ==============
loop gain at 10 kHz               40.2 dB         37.7 dB         41.0 dB
sign at 10 kHz                    negative loop   negative loop   negative loop
crossover                         24.0 MHz        21.4 MHz        26.6 MHz
phase margin                      78.2 deg        80.2 deg        80.0 deg
================================  ==============  ==============  ==============

In PH1 the loop runs on C1 alone, with a divider of 77 / (77 + 1150) = 0.06 against 0.25 in PH2. The PH1 loop was not probed.

4.3 Extracted cells in signoff
------------------------------

``signoff run signoff/mdac.toml`` runs the recovery bench as ``cm_recover`` on the extracted ``yc_ota`` and ``yc_cmfb``, with the drawn switches and the op-amp's second stage at 12 + 12 and 44 + 44 fingers. The stretch row ``cm_recover`` carries the five warm-up conversions that the plan's bench conditions name, although the MDAC benches now start with the CMFB node at VBP and two warm-up conversions (``doc/mdac.rst`` section 4). The figures below come from the CI run of commit d229097 on a clean clone, with the VBP replica at 4.15 um and the op-amp's RST held low. The run before, with the replica at 3.94 um, took 10 conversions at tt and ff_cold and left the output common mode 13 mV above VCM at ss_hot.

===========================================  ==============  ==============  ==============
Figure                                       tt              ss_hot          ff_cold
===========================================  ==============  ==============  ==============
conversions (post step)                      9               9               10
output common mode, conversion 7             0.7941 V        0.7068 V        1.0154 V
output common mode, conversion 8             0.6369 V        0.6239 V        0.7171 V
output common mode, conversion 10            0.6018 V        0.6060 V        0.6026 V
output common mode, conversion 15            0.6002 V        0.6052 V        0.5977 V
CMFB at conversion 15                        0.7309 V        0.7396 V        0.7536 V
VBP                                          0.7324 V        0.7378 V        0.7568 V
input common mode at conversion 15           0.4019 V        0.4026 V        0.4017 V
===========================================  ==============  ==============  ==============

The row is missed at every corner and stands in ``signoff/pending`` as ``yucap:miss:cm_recover_five``. The loops leave the rail at every corner, and the outputs stay near it for the first five or six conversions while C2 walks CMFB down. Before the second stage was widened, whose 44 + 44 load fingers add gate capacitance on CMFB, the same bench on the extracted cells took 7 conversions at tt (``signoff sim signoff/mdac.toml cm_recover --corner tt``). The recorded attempts are the C2 sizes of section 3, the VBP replica trims of ``doc/ota.rst``, and the run after the second stage was widened for the loop margin (``doc/loop.rst``).

5 Layout
========

``lib/yc_cmfb.tcl`` assembles the cell with ``yc_assemble`` in four columns, from left to right the P switches, the P capacitors, the N capacitors and the N switches, so that SENSEP and GATEP (and SENSEN and GATEN) run only between two neighbouring columns. Each capacitor column holds C1 at its foot, next to the trunks that carry OUTP, OUTN and CMFB, with the four C2 units stacked above it. Every unit is a 5 um x 5 um ``yc_capunit`` with its shield on VSS.

The four switches of one side share one ``yc_fetrows`` block for their NMOS halves and one for their PMOS halves. Each switch keeps its own driver row and switch row at the ``yc_switch_cm`` sizes, with the driver rows first, so every row ends in the same dummies as the drawn switch and LVS compares against the ``yc_switch_cm`` schematic. The driver output of each switch is labelled ENB_S1P to ENB_S4P and ENB_S1N to ENB_S4N. Every routed net is shielded by VSS (``shield VSS``), so no clock or driver line runs beside CMFB or a gate-plate line.

The build ``layout/yc_cmfb.tcl`` declares two p-tap rings on VSS and two n-tap rings on VDD. The figures below come from ``signoff run signoff/mdac.toml --only drc,lvs,pex`` and ``bash scripts/rings.sh yc_cmfb`` on this layout, with wiring capacitance summed per net from the extracted netlist.

=====================================  ==================================================
Item                                   Value
=====================================  ==================================================
size                                   93.1 um x 79.0 um, 7355 um2
DRC, LVS (74 devices, 9 ports)         clean
ring check                             pass
wiring capacitance, whole cell         1121 fF
SENSEP, SENSEN                         128 fF, 131 fF (101 fF, 106 fF to VSS)
GATEP, GATEN                           99 fF, 103 fF (73 fF, 77 fF to VSS)
CMFB                                   110 fF (95 fF to VSS)
OUTP, OUTN                             58 fF, 61 fF (50 fF, 53 fF to VSS)
CMFB to PH2, CMFB to PH1               0.73 fF, 0.13 fF
GATEP to PH2, GATEN to PH2             0.60 fF, 0.59 fF
=====================================  ==================================================

Most of the load on the sense and gate nets is the plates' own capacitance to the shield. In PH2 each output therefore carries about 190 fF of sense-net and output wiring on top of the 191.5 fF of section 2.

6 Open items
============

The following was not run for this cell.

- The PH2 common-mode loop of section 4.2 with the drawn switch; the loop bench of ``doc/loop.rst`` reads it on the extracted cells instead.
- A start from VSS, supply variation and Monte Carlo.
- The output short to VCM in PH1 that the MDAC applies, which the bench leaves out.
