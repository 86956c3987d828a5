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
``yc_stack_n``      NMOS, two sides of 8 x 2 um / 1 um, cascode 2 um / 0.5 um              p-tap on B
``yc_stack_p1``     PMOS, one side of 8 x 4 um / 1 um, no cascode row                      n-tap on B, in its n-well
``yc_stack_p2``     PMOS 1:3, split gates, 4 + 12 x 2 um / 0.5 um, cascode 0.3 um          n-tap on B, in its n-well
``yc_guardring_p``  NMOS decap, 8 x 2 um / 2 um, gate on C                                 p-tap on VSS
``yc_guardring_n``  PMOS decap, 8 x 2 um / 2 um, gate on C                                 n-tap on VDD
==================  =====================================================================  ==========================

The pair puts G1 on the pads above each row and G2 below, so both devices share one centroid in x and in y. In a mirror row the reference units sit symmetric about the centre. The cascode row repeats the order of the mirror row above it, with a diffusion break wherever a reference unit meets an output unit. The two ring cells hold a MOS decoupling capacitor because signoff's LVS refuses a cell whose schematic has no device. The decap is meant for bias lines in the op-amp.

3 Common-source stack
=====================

``yc_stack`` draws one or two matched sides of same-type devices with a common source S and the ring net as body B. Each side has its own drain. A cascode row can be placed above the lower row, with one gate C for both sides. The lower devices then drain on the inner nets X1 and X2, and the cascode devices take X1 and X2 to D1 and D2. The stack serves as the tail, the cascoded loads and the second-stage devices of the op-amp.

The lower row holds the units of both sides. Equal sides interleave as A B B A, so they share one centroid, and unequal sides keep the smaller side symmetric about the row centre as in the mirror. The cascode row repeats the order of the lower row, with a diffusion break wherever the sides meet. With common gates every gate is contacted above its row. With split gates G1 is contacted above the lower row and G2 below it.

The parameters are listed below. A length lies on the 5 nm grid.

=============  ======================================  ===================================================
Parameter      Range                                   Note
=============  ======================================  ===================================================
type           nmos or pmos
w              1.58 um to 20.0 um, 1.16 um one side    three Metal2 tracks per row (two with one side)
l              0.3 um to 10.0 um
fingers1       2 to 64, even
fingers2       0 to 64, even                           0 draws one side only
gates          common or split                         split needs two sides
cascode_l      0 or 0.3 um to 10.0 um                  0 leaves the cascode row out
cascode_w      2.0 um to 20.0 um, 1.16 um one side     four tracks (two with one side), read only with a cascode row
ring           0.5 um to 2.0 um
=============  ======================================  ===================================================

Equal sides need an even unit count per side (fingers a multiple of 4), and unequal sides refuse an odd smaller side in a row of even length, because neither has a common centroid in one row.

The ports are given in the table below, in their order.

=======  ======================================  =====================================
Port     Function                                Present
=======  ======================================  =====================================
G        gate of both sides                      common gates
G1, G2   gates of side 1 and side 2              split gates
C        cascode gate                            with a cascode row
S        common source                           always
D1       drain of side 1                         always
D2       drain of side 2                         two sides
B        body and guard ring                     always
=======  ======================================  =====================================

4 Ring check
============

``checks/rings.tcl`` runs in Magic on a built ``.mag`` and the ``.rings`` file that its build script writes, a list of ``{kind net count}``. It flattens the cell and takes a ring to be the tap diffusion that Metal1 also covers, joining pieces that overlap or share an edge. Each ring is laid on its own grid, whose lines are the edges of that ring's pieces only, and it is closed when it walls off cells that the outside cannot reach, so a gap of one database unit opens it. A gate is placed by its lower-left corner on the grid of each ring, and a contact counts when it overlaps a piece of the ring. Every closed ring with a contact is named by Magic's ``getnode`` at a point of its Metal1.

The check fails on any of the cases below.

* a declared ring (kind and net) that is not found the declared number of times, or a closed ring that is not declared
* an NMOS gate inside no closed p-tap ring
* a PMOS gate inside no closed n-tap ring that lies within the gate's own n-well
* a ring with no contact, a missing or foreign layout, a missing or garbled declaration
* a layer type that the check has no rule for, such as the kit's thick-oxide ``hvnmos`` and ``hvpmos``, a poly resistor or a diode, named with its place

A cell that holds only MIM capacitors needs no ring and passes. Loose devices are named up to three, and the rest are counted.

``make rings`` runs the check on every built cell, and ``make test`` runs it on the drawn cases of ``tests/cases/rings_cases.tcl``. The fault ring_removed draws ``yc_mirror_n`` without its ring and must be reported as ``ptap ring on B: declared 1, found 0``.

5 Block assembly
================

``yc_assemble`` (``lib/yc_assemble.tcl``) paints the shape lists of several primitives into one flat Magic cell and wires their ports. Blocks are stacked in columns, left-aligned, and each column has a routing channel on its left. Every net that reaches two or more ports gets one vertical Metal5 line in the channel of each column that holds one of those ports. Each port is joined to its line by a horizontal Metal4 jog, with Via4 where the jog meets the line. A net that spans columns also gets a Metal4 trunk below all blocks, which joins its lines. Jogs run on Metal4 because the transistor blocks keep their straps on Metal3, and a Metal3 jog would cross them. Metal4 and Metal5 pass over the Metal1 guard rings freely.

A port is brought up to Metal4 where its label lies, as listed below.

=====================================  ==========================================================================
Port                                   Access
=====================================  ==========================================================================
transistor strap (Metal3)              Via3 on the label square, the jog 0.05 um past it
guard ring (Metal1 corner square)      Via1, Via2 and Via3 stacked on 0.40 um Metal2 and Metal3 landings
capacitor TOP and BOT (Metal3 exits)   the exit continues above the unit to a Via3, 0.5 um past the edge for the left exit and 1.0 um for the right one, so the right jog passes above the left stub
capacitor shield (TopMetal2 label)     the jog runs 0.5 um onto the Metal4 floor at the left edge
=====================================  ==========================================================================

The spacing used is listed below.

=====================================  ==========
Item                                   Value
=====================================  ==========
line and jog width                     0.21 um
channel line pitch, trunk pitch        0.50 um
channel to column                      1.00 um
space between blocks, default          2.00 um
space between blocks, least (NW.b1)    1.80 um
=====================================  ==========

The call takes name value pairs: ``blocks``, ``ports``, ``gap`` (the space between blocks, and between columns and trunks, in um) and ``shield``. Each entry of ``blocks`` is ``{name {generator args...} placement map}``. The generator is one of ``yc_diffpair``, ``yc_mirror``, ``yc_stack``, ``yc_guardring``, ``yc_capunit`` and ``yc_fetrows`` (section 7.4), with its own parameters. The placement is ``auto`` (above the block before, in its column, column 0 at first), ``{column K}`` (above the last block of column K) or ``{column K Y}`` (in column K with its lower edge at Y um). The map is a list of port and net pairs and must name every port of the block exactly once. Two ports of one block may share a net (a PMOS load with S and B on VDD), and the assembly joins them. ``ports`` lists the top-level nets that become ports, in order. Every other net is labelled as well, without being a port, so a bench can probe it. A routed net is labelled on its first jog, between channel and column, and a net with one port on that port's own label.

An example is given below. It is the build of ``yc_asm_demo``.

.. code-block:: tcl

   set blocks {
       {mirror {yc_mirror type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 2 ratio 5}
               auto       {IN IN OUT OUT CASC CASC S VSS B VSS}}
       {cap    {yc_capunit w 8.0 l 8.0 shield VCM}
               auto       {TOP OUT BOT VSS VCM VSS}}
       {load   {yc_stack type pmos w 4.0 l 1.0 fingers1 8 fingers2 0}
               {column 1} {G VBP S VDD D1 OUT B VDD}}
   }
   yc_assemble blocks $blocks ports {IN CASC VBP OUT VDD VSS}

With ``shield NET`` set, a line of NET is placed on both sides of every channel line and every trunk, so that two routed nets are never neighbours. The shield lines run the full height of their channel and down to the lowest trunk row, and the shield trunks span every channel with a Via4 on each shield line they cross. NET itself gets no line or trunk of its own, and its ports are jogged to the shield line next to their column. The channels and the trunk rows are twice as wide, since the pitch between two signal lines becomes 1.00 um. NET must be a net of the cell.

The assembly stops with an error naming the block for an unknown port, a port mapped twice, an unmapped port, an empty map, a shape list without ports, a name used twice, a generator without access rules, a malformed placement, two blocks of one column closer than the gap, and a top-level port that is empty, repeated or used by no block, and a shield net that no block uses. Before it returns, it checks every route shape against the route shapes of other nets on the same layer, and against the blocks' own metal, for the 0.21 um space. A route may meet only the block metal that it is drawn to join, the exit route of a capacitor or the floor that a shield jog lands on.

Two signoff cells are built with it. ``yc_asm_demo`` is an NMOS mirror (the ``yc_mirror_n`` sizes) driving a single PMOS load (``yc_stack_p1``) and one unit capacitor from OUT to VSS, in two columns. ``yc_asm_mix`` places every generator over three columns at the sizes of the signoff cells. It is a wiring exercise, not a circuit. The schematics of both are built from the symbols of the concrete cells.

6 Drawing mends
===============

The transistor rows are painted directly, so Magic's FET generator and its default vias are not used. The rules that earlier drawings broke in the kit's KLayout deck, and the change made, are listed below.

=================================  ==================================================================================
Rule                               Mend
=================================  ==================================================================================
M2.c1, M3.c1, V1.c1, V2.c1         Metal2 lines, Metal3 straps and gate buses run 0.05 um past their last via, and the first track sits 0.05 um inside the Metal1 strip end
M2.d                               the Metal2 landing of the decap's ring tie is 0.40 um square, above the 0.144 um2 minimum area
=================================  ==================================================================================

7 Switches and control gates
============================

``yc_switch`` (``lib/yc_switch.tcl``) and ``yc_gate`` (``lib/yc_gate.tcl``) are CMOS cells of two halves. The NMOS rows sit in a p-tap ring on VSS and the PMOS rows are placed above them in an n-tap ring on VDD. The assembler of section 5 joins every net that both halves use, on Metal4 jogs and Metal5 channel lines. Every row is gated from above, and the driver rows lie at the foot of each half because their sources sit on the ring net. Every device body is on its ring, so NMOS bodies are on VSS and PMOS bodies on VDD.

7.1 Switch
----------

Each switch contains its own driver, so the block needs only the true clock EN. Every kind is closed while EN is high. The kinds are listed below.

=====  =============================  ===============================================================
Kind   Switch devices                 Gate drive
=====  =============================  ===============================================================
tg     NMOS and PMOS in parallel      NMOS gate on EN, PMOS gate on ENB from one inverter
n      NMOS                           EN through two inverters (ENB, then ENBUF)
p      PMOS                           ENB from one inverter
=====  =============================  ===============================================================

The n switch is driven through a buffer, so that EN sees only the small first inverter for every kind. ENB and ENBUF are labelled in the layout but are not ports. The driver devices are drawn at 0.3 um and share one size in each inverter.

The parameters are listed below. A length lies on the 5 nm grid.

===============  ====================  ===============================================
Parameter        Range                 Note
===============  ====================  ===============================================
kind             tg, n or p
wn               1.16 um to 20.0 um    NMOS finger width, read for tg and n
fingers_n        2 to 64, even         NMOS fingers, read for tg and n
wp               1.16 um to 20.0 um    PMOS finger width, read for tg and p
fingers_p        2 to 64, even         PMOS fingers, read for tg and p
l                0.3 um to 10.0 um     length of the switch devices
driver_wn        1.16 um to 20.0 um    NMOS finger width of each inverter
driver_wp        1.16 um to 20.0 um    PMOS finger width of each inverter
driver_fingers   2 to 16, even         fingers of each inverter device
ring             0.5 um to 2.0 um
===============  ====================  ===============================================

The ports are given in the table below, in their order.

=======  ===============================================
Port     Function
=======  ===============================================
A, B     switch terminals, A on the outer regions
EN       clock, switch closed while high
VDD      supply, PMOS bodies and n-tap ring
VSS      ground, NMOS bodies and p-tap ring
=======  ===============================================

7.2 Gates
---------

``yc_gate`` draws an inverter, a NAND2 or a NOR2 with one input per row. The series devices of NAND2 (NMOS) and NOR2 (PMOS) take the inner node X as their middle region, so X carries the least diffusion. The parameters are listed below.

=========  ====================  ===============================
Parameter  Range                 Note
=========  ====================  ===============================
function   inv, nand2 or nor2
wn         1.16 um to 20.0 um    NMOS finger width
wp         1.16 um to 20.0 um    PMOS finger width
l          0.3 um to 10.0 um
fingers    2 to 16, even         fingers of every device
ring       0.5 um to 2.0 um
=========  ====================  ===============================

The ports are ``A Y VDD VSS`` for the inverter and ``A B Y VDD VSS`` for NAND2 and NOR2.

7.3 Cells and on-resistance
---------------------------

Each bottom-plate switch drives one 8 um MIM unit of about 100 fF, and its on-resistance must stay at or under 500 ohm over its signal range at ss and 125 C with VDD at 1.2 V. The top-plate VCMI switch drives a whole side of about 1.4 pF and is a separate cell. It was first drawn at 8 fingers (about 110 ohm), whose turn-off charge pulled the summing nodes 14 mV below VCMI in PH2 on the extracted MDAC. It is now 2 fingers, about 430 ohm, which still settles a side well within PH1. Every device is drawn at 0.3 um, the least length of the row generator (``yc::fet::min_l``). The gate contact is placed on the poly stripe itself, and at the kit's 0.13 um Magic's DRC reports the 0.07 um poly enclosure of that contact as broken on a trial row, so the rows do not support shorter gates.

The cells are listed below. Every driver is 2 x 2.0 um NMOS and 2 x 4.0 um PMOS. Their on-resistance and turn-off charge on the extracted netlists are given in ``doc/switch.rst``.

==================  =====  ====================================  ======================
Cell                Kind   Switch devices                        Signal range
==================  =====  ====================================  ======================
``yc_switch_tg``    tg     NMOS 4 x 3.0 um, PMOS 8 x 4.0 um      0.35 V to 0.85 V
``yc_switch_n``     n      NMOS 4 x 2.0 um                       0.35 V (VREFN, VCMI)
``yc_switch_ntop``  n      NMOS 2 x 2.5 um                       0.40 V (VCMI, top)
``yc_switch_p``     p      PMOS 8 x 4.0 um                       0.85 V (VREFP)
``yc_switch_cm``    tg     NMOS 2 x 2.0 um, PMOS 2 x 2.0 um      0.60 V to 0.75 V
==================  =====  ====================================  ======================

The CMFB switch is kept small because it loads only the small CMFB capacitors. The gate cells are sized as below, all with 2 fingers per device at 0.3 um.

===================  ========  ========
Cell                 wn        wp
===================  ========  ========
``yc_gate_inv``      2.0 um    4.0 um
``yc_gate_nand2``    3.0 um    3.0 um
``yc_gate_nor2``     2.0 um    6.0 um
===================  ========  ========

The schematics are written by ``make views`` from ``design/yc_switch.spice``, which lists the dummy pair of every row with all its terminals on the outer net of that row. Every cell declares one p-tap ring on VSS and one n-tap ring on VDD.

7.4 Free rows
-------------

``yc_fetrows`` (``lib/yc_fetrows.tcl``) is the half of both cells. It takes rows as ``{l w units}`` in um, each unit as in section 1 (``{gate outer middle top|bottom}``), and draws them in one ring on ``net``. Every net of the rows becomes a port. A row needs w of at least 0.58 um plus 0.42 um for each of its source and drain nets. The strap of the ring net drops to the ring 0.6 um below its lowest Metal2 link, so when the ring net is a source or drain the first row must open with it as the outer net and be gated on top. Otherwise the drop would meet another net's Metal2.

8 Tap rows and latch-up
=======================

The kit's rule LU.a allows at most 20 um from any point of P+ diffusion in an n-well to an n-tap, and LU.b requires some point of every N+ diffusion island in the substrate to lie within 20 um of a p-tap. Signoff's DRC runs both. Inside a guard ring the only taps are the ring's inner edges, so two long PMOS rows near the 20 um width limit leave the diffusion between them out of reach (review finding R4.4).

``yc::fet::enclosed`` therefore takes the distance from each diffusion rectangle of a block to the ring's sides and to the nearest tap below and above it, and places a tap row in the gap between two rows wherever a distance would exceed 19.5 um, the rule's 20 um less a margin of 0.5 um (``lu_reach`` and ``lu_margin`` in ``lib/yc_fet.tcl``). A PMOS row is judged by its farthest point and an NMOS island by its nearest edge, as the two rules are written. Tap rows are chosen from the bottom up, each in the highest gap that still serves the lowest row out of reach, which gives the fewest rows. Every generator that draws transistor rows in a ring goes through this procedure, so it covers ``yc_diffpair``, ``yc_mirror``, ``yc_stack``, ``yc_guardring``, ``yc_fetrows`` and the switches and gates built on it. A block that needs no tap row is drawn exactly as before, and no cell of the Makefile's ``CELLS`` list takes one.

The tap row is drawn as listed below.

=======================================  ===========================================================
Item                                     Value
=======================================  ===========================================================
tap                                      nSD in the ring's n-well for PMOS rows, pSD for NMOS rows
height                                   the ring width
space to the diffusion below and above   1.00 um each
contact strip                            0.16 um, centred, ending 0.34 um from the ring's strip at a 0.5 um ring
left end                                 0.40 um left of the rows
right end                                joined to the ring's right side on the tap and Metal1
=======================================  ===========================================================

A tap row adds the ring width and 1.00 um to the height of its block. Its left end stays clear of the Metal1 that joins the ring net's strap to the ring, and the Metal2 and Metal3 straps pass over it. Because the tap row joins the ring on one side only, the ring check of section 4 sees it as a spur of the same ring, so the ring count is unchanged, a cut anywhere in the ring still opens it, and a cut across the tap row leaves the ring closed (cases ``tap_row_ok``, ``tap_row_gap`` and ``tap_row_cut`` of ``tests/cases/rings_cases.tcl``). A row that no tap row could bring within reach would stop the generator with an error naming LU.a or LU.b. With rows of at most 20 um a tap row in the gap next to any row brings it within reach, so no accepted parameter set meets that error.

The points at which a tap row is first drawn, as held by ``tests/latchup.test``, are listed below.

=====================================================================  ======================  ======================
Set                                                                    No tap row              One tap row
=====================================================================  ======================  ======================
``yc_diffpair`` pmos, l 7 um, 4 fingers, ab                            w 18.125 um             w 18.13 um
``yc_mirror`` pmos, l 10 um both rows, 1:2, main row 17.7 um           cascode_w 17.125 um     cascode_w 17.13 um
``yc_mirror`` pmos, l 10 um both rows, 1:2, cascode row 17.7 um        w 16.745 um             w 16.75 um
``yc_switch`` p, wp 20 um, 2 fingers, l 10 um                          driver_wp 15.4 um       driver_wp 15.45 um
``yc_fetrows`` nmos, N+ islands over a row of                          17.32 um                17.325 um
``yc_fetrows`` nmos, N+ islands under a row of                         17.125 um               17.13 um
=====================================================================  ======================  ======================

The six smallest failing sets of R4.4 are built by ``tests/cases/latchup_cells.tcl`` and judged in one run, ``signoff run tests/cases/latchup.toml --only drc,faults -j 2``. Each takes one n-tap row and passes DRC. The configuration's fault ``no_tap_rows`` plants ``tests/cases/latchup_no_taps.patch``, which leaves every tap row out, and under it each cell fails LU.a and no other rule. The markers that this run reported at commit 2bc84e0 are listed below. The run took 46 s on two cores, and the whole of ``tests/latchup.test`` took 51 s.

================================  ===========================================================  ===============
Cell                              Set                                                          LU.a markers
================================  ===========================================================  ===============
``yc_lu_pair_abba``               ``yc_diffpair`` pmos, w 18.65 um, l 10 um, 8 fingers, abba   2
``yc_lu_pair_ab``                 ``yc_diffpair`` pmos, w 18.7 um, l 7 um, 4 fingers, ab       2
``yc_lu_mirror``                  ``yc_mirror`` pmos, w 17.7 um, cascode_w 18.7 um, l 10 um    3
``yc_lu_stack``                   ``yc_stack`` pmos, fingers1 2, w 18.7 um, cascode_w 17.7 um  3
``yc_lu_switch``                  ``yc_switch`` p, wp 20 um, driver_wp 18.0 um, l 10 um        1
``yc_lu_nand2``                   ``yc_gate`` nand2, wp 18.7 um, l 4 um, 8 fingers             1
================================  ===========================================================  ===============
