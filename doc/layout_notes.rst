==========================================
Layout notes: unit capacitor and array
==========================================

1 Unit enclosure
================

The unit is a ``cap_cmim`` painted directly in Magic, so the kit's capacitor generator is not used. The Metal5 bottom plate encloses the MIM by 0.60 um, and the TopMetal1 top plate and Vmim field sit 1.04 um inside the MIM edge. The shield band runs from 0.60 um to 2.50 um outside the MIM edge on every layer, so two units 3.10 um apart share one 1.90 um wall. The unit pitch is 11.10 um at w = l = 8.0 um.

The layers of the enclosure are listed below.

======================  ==========================================================
Layer                   Shape
======================  ==========================================================
Metal1                  floor sheet over the whole unit
Metal2, Metal3          1.90 um walls, Metal3 cut only where an exit passes
Metal4                  floor sheet with the drop hole and the bottom-plate hole
Metal5                  1.42 um walls, 0.24 um clear of the bottom plates (see 1.1)
TopMetal1               1.90 um walls carrying TopVia2, with the top-plate opening
TopMetal2               lid over the unit
======================  ==========================================================

The top plate leaves through a 1.64 um TopMetal1 stub in a 4.92 um opening and drops through TopVia1, Via4 and Via3 to Metal3 inside the wall band. The bottom plate drops through a hole in the Metal4 floor. Both exits then run on Metal3 between the Metal4 floor and the Metal1 floor. Dummy units carry the same opening and hole, mirrored left to right, and tie both plates to the Metal3 wall. The mirror keeps the exits of an active unit clear of the dummy that they pass under.

1.1 Larger units
----------------

The generator accepts w and l from 5.0 um to 30.0 um on a 10 nm grid, and the band, the pitch rule and the exits stay the same over that range. Two rules of the kit's deck change the drawing of larger units, at the thresholds given below. Units under both thresholds, the 8.0 um unit among them, are drawn exactly as in section 1.

==========================================  ======================================================================
Threshold                                   Change
==========================================  ======================================================================
bottom plate wider than 10 um both ways,    Metal5 wall 0.70 um wide and 0.60 um clear of the plate (M5.f), via
so w and l both over 8.80 um                strips 0.60 um wide so that Via4 keeps at least 0.05 um of Metal5
floor and lid sheet over 30 um both ways    slits in the Metal1 and Metal4 floors and the TopMetal2 lid (Slt.c)
==========================================  ======================================================================

The Metal5 wall stays centred in the band, so two units still share one wall. TopVia1 keeps 0.14 um of Metal5 around it in the narrower wall.

A sheet is the union of the outer boxes of units that touch, so a single unit takes slits when w and l both exceed 25.0 um, and an array takes them when l exceeds 10.95 um (two rows and their shared wall are 2 l + 8.1 um high). Each slit is 2.8 um wide and at most 20 um long, and ends 0.4 um inside the MIM edge, which puts it 1.0 um from the wall band and its TopVia2. Rows and columns of slits split the unit pitch evenly, one for a pitch up to 25 um and two above that, so the metal between slits is at most 22.2 um wide and the pattern repeats across an array. Metal4 and TopMetal2 take east-west slits and Metal1 north-south ones, so the two floors are open together only where the slits cross. Magic has no slit layer, so the slits are drawn as holes in the metal. The deck's slit rules (Slt.a, Slt.b, Slt.f, Slt.h) apply only to the slit layer, and the holes are drawn to their values all the same.

2 Array
=======

The upper half of the array exits north and the lower half south, so every active top-plate net has the same shape by mirror symmetry. The AGG channel is 5.00 um high, so the TopMetal2 lids of the two halves keep the 5.0 um that TM2.bR asks beside lines over 5 um wide and 50 um long. AGG runs on Metal5 across the whole channel, 0.24 um from the Metal5 walls (0.60 um at the narrower walls of section 1.1), and on a 1.72 um TopMetal1 strip 1.64 um from the TopMetal1 walls. Metal1 to Metal3 bridges at both channel ends join the two halves of the shield. The signoff array of 8.0 um units is 24.1 um high in each half, so it has no slits.

3 Drawing mends
===============

Each rule that an earlier drawing broke, and the change made, is listed below. The first three were found with the kit's KLayout deck (``run_drc.py`` with its extra rules) the next four with ``signoff run --only drc``, which runs the kit's deck too. All are held by ``signoff run signoff/mdac.toml --only drc,lvs,pex``.

=============  ===============================================================================
Rule           Mend
=============  ===============================================================================
TV1.d          wall TopVia1 strips stop 0.35 um short of the TopMetal1 opening, so the last via keeps its 0.42 um TopMetal1 enclosure
Slt.c.M1       one Metal1 sheet under the whole array is wider than 30 um in both directions, so each unit carries its own floor and the channel has none
(connection)   without the channel bridges the lower half of the shield was a net of its own, and LVS still matched, because shorted dummies are dropped and the N units reach VCM only through the shield
M5.f           a bottom plate over 10 um wide both ways sat 0.21 um from the Metal5 wall, in every unit with w and l over 8.80 um, first reported at w 12.52, l 11.8 on three sides, where the exit cut splits the fourth side into pieces under 10 um; the wall now keeps 0.60 um from such a plate (section 1.1)
Slt.c.M1       the Metal1 floors of the 30 um unit and of the array of 30 um units had no slit; every floor or lid sheet over 30 um both ways now takes slits (section 1.1)
Slt.c.M4       the same for the Metal4 floor, whose two exit holes do not break the sheet
Slt.c.TM2      the same for the TopMetal2 lid
M5.e           the Metal5 wall of a unit under 10 um sat 0.21 um from the bottom plate and from the Metal5 AGG line, where both lines are wider than 0.39 um and need 0.24 um; the wall is now 1.42 um wide and 0.24 um clear
TM2.bR         the TopMetal2 lids of the two array halves were 4.92 um apart over the AGG channel, along the whole array; the channel is now 5.00 um high
=============  ===============================================================================

The last two rows were reported on commit 4e9c2c9 in yc_capunit, yc_caparray, yc_caparray_w12, yc_caparray_w30, yc_asm_demo, yc_asm_mix, yc_cmfb and yc_mdac3, none of which signoff's DRC had failed. The kit's deck checks these rules as the space between a layer and its own wide part, and KLayout shields that check, so where the other line is wide too its own edge stands between the pair and nothing is reported. ``checks/wide_space.drc`` runs M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR with the kit's values as a space check of each layer alone, and keeps a pair when either of its edges runs along the wide part (README section 5). Run on the cells built from that commit, it gave the four items named in the report with the same counts and places (M5.e 5 times in yc_asm_demo, 10 in yc_asm_mix and 266 in yc_caparray, TM2.bR once in yc_caparray), and six more, as many as the report counted without naming them (M5.e in yc_capunit, yc_cmfb and yc_mdac3, TM2.bR in yc_caparray_w12, yc_caparray_w30 and yc_mdac3). After the two mends it reports nothing in any cell.

The M5.f to Slt.c.TM2 rows were found by ``signoff run --only drc`` on yc_capunit_w12, yc_capunit_w26 (then 26.0 um x 17.5 um), yc_capunit_w30 and yc_caparray_w30 built from commit a2dfac7. The first three cells failed M5.f, the 30 um unit also failed the three slit rules, and the array failed all four. The mends were checked by the run of section 4.

Magic's coupling halo is 8 um, so extraction couples nothing farther apart than that.

4 Size checks
=============

The cells below are built at fixed sizes only to hold the generators clean across their range, and are signed off with the rest of the library.

==================  ====================================  =======================================
Cell                Parameters                            Reason
==================  ====================================  =======================================
yc_capunit_w12      w 12.52, l 11.8                       size of the M5.f report
yc_capunit_w26      w 26.0, l 25.2                        sheet 31.0 um x 30.2 um, just past Slt.c
yc_capunit_w30      w 30.0, l 30.0                        largest unit
yc_caparray_w12     w 12.52, l 11.8, 6 columns            array with one slit row and column
yc_caparray_w30     w 30.0, l 30.0, 6 columns             array at the largest unit
==================  ====================================  =======================================

``signoff run signoff/mdac.toml -j 2 --only drc,lvs,pex`` passed drc, lvs and pex on all twelve library cells in 23 s of wall time on the sizes branch (drc 22 s, lvs 10 s and pex 10 s as signoff reports them). A wider sweep of 28 cells built from the same generators outside the library passed drc in the same way. It held units of 5.0, 8.80, 8.81, 10.0, 21.9, 21.91, 25.0 and 25.01 um square and of 5.0 x 30.0, 30.0 x 5.0, 8.81 x 30.0, 25.01 x 30.0, 29.99 x 25.2 and 17.33 x 28.47 um. The arrays in it had 6 or 8 columns of units of 5.0, 8.81, 10.95, 10.96, 16.0, 21.9, 21.91 and 25.01 um square and of 12.52 x 11.8, 5.0 x 30.0, 30.0 x 5.0, 30.0 x 12.0 and 12.0 x 30.0 um, and one had 22 columns of 30 um units. Those cells are not committed.
