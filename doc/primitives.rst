=========================================
Transistor primitives and guard rings
=========================================

1 Transistor rows
=================

Every transistor primitive is built from rows of two-finger units. A unit is an outer region, a finger, a middle region, a second finger and a second outer region, so the two fingers share the middle region. Neighbouring units share their outer region when it carries the same net, and the diffusion breaks when it does not. Each row ends in a dummy finger at both ends, with its gate and both regions on the net of the outer region next to it, so the dummy is off.

The row geometry is listed below.

=======================================  ===========
Item                                     Value
=======================================  ===========
region between gates                     0.38 um
contact to gate                          0.11 um
contact column inset in the diffusion    0.265 um
Metal1 strip over a contact column       0.21 um
gate pad centre beyond the diffusion     0.22 um
Metal2 track pitch over the diffusion    0.42 um
gap between rows                         1.00 um
Metal3 strap pitch                       0.50 um
=======================================  ===========

Gates are contacted above the diffusion (top) or below it (bottom), and the pads of one net on one side are joined by a Metal1 bus. Each source or drain net has its own Metal2 track across the row, and every net reaches a vertical Metal3 strap to the left of the rows, where its label sits. A row needs 0.58 um plus 0.42 um for each track, so the generators hold w to 1.58 um or more for three tracks and 2.00 um or more for four.

2 Cells
=======

The concrete cells are listed below. Each sits in its own guard ring, 1.0 um clear of the rows and 0.5 um wide.

==================  =====================================================================  ==========================
Cell                Devices                                                                Ring
==================  =====================================================================  ==========================
``yc_diffpair_p``   PMOS pair, each side 16 x 4.5 um / 0.5 um, rows ABBAABBA and BAABBAAB  n-tap on B, in its n-well
``yc_mirror_n``     NMOS 1:5, mirror 2 um / 1 um, cascode 2 um / 0.5 um, 4 + 20 fingers    p-tap on B
``yc_mirror_p``     PMOS 1:10, same devices, 2 + 20 fingers                                n-tap on B, in its n-well
``yc_guardring_p``  NMOS decap, 8 x 2 um / 2 um, gate on C                                 p-tap on VSS
``yc_guardring_n``  PMOS decap, 8 x 2 um / 2 um, gate on C                                 n-tap on VDD
==================  =====================================================================  ==========================

The pair puts G1 on the pads above each row and G2 below, so both devices share one centroid in x and in y. In a mirror row the reference units sit symmetric about the centre. The cascode row repeats the order of the mirror row above it, with a diffusion break wherever a reference unit meets an output unit. The two ring cells hold a MOS decoupling capacitor because signoff's LVS refuses a cell whose schematic has no device. The decap is meant for bias lines in the op-amp.

3 Ring check
============

``checks/rings.tcl`` runs in Magic on a built ``.mag`` and the ``.rings`` file that its build script writes, a list of ``{kind net count}``. It flattens the cell and takes a ring to be the tap diffusion that Metal1 also covers. On a grid whose lines are the edges of every ring, contact, n-well and gate rectangle, a ring is closed when it walls off cells that the outside cannot reach, so a gap of one database unit opens it. Every closed ring with a contact is named by Magic's ``getnode`` at a point of its Metal1.

The check fails on any of the cases below.

* a declared ring (kind and net) that is not found the declared number of times, or a closed ring that is not declared
* an NMOS gate inside no closed p-tap ring
* a PMOS gate inside no closed n-tap ring that lies within the gate's own n-well
* a ring with no contact, a missing or foreign layout, a missing or garbled declaration
* a layer type that the check has no rule for, such as the kit's thick-oxide ``hvnmos`` and ``hvpmos``, a poly resistor or a diode, named with its place

A cell that holds only MIM capacitors needs no ring and passes. Loose devices are named up to three, and the rest are counted.

``make rings`` runs the check on every built cell, and ``make test`` runs it on the drawn cases of ``tests/cases/rings_cases.tcl``. The fault ring_removed draws ``yc_mirror_n`` without its ring and must be reported as ``ptap ring on B: declared 1, found 0``.

4 Drawing mends
===============

The transistor rows are painted directly, so Magic's FET generator and its default vias are not used. The rules that earlier drawings broke in the kit's KLayout deck, and the change made, are listed below.

=================================  ==================================================================================
Rule                               Mend
=================================  ==================================================================================
M2.c1, M3.c1, V1.c1, V2.c1         Metal2 lines, Metal3 straps and gate buses run 0.05 um past their last via, and the first track sits 0.05 um inside the Metal1 strip end
M2.d                               the Metal2 landing of the decap's ring tie is 0.40 um square, above the 0.144 um2 minimum area
=================================  ==================================================================================
