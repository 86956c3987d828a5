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
Metal5                  1.48 um walls, 0.21 um clear of the bottom plates
TopMetal1               1.90 um walls carrying TopVia2, with the top-plate opening
TopMetal2               lid over the unit
======================  ==========================================================

The top plate leaves through a 1.64 um TopMetal1 stub in a 4.92 um opening and drops through TopVia1, Via4 and Via3 to Metal3 inside the wall band. The bottom plate drops through a hole in the Metal4 floor. Both exits then run on Metal3 between the Metal4 floor and the Metal1 floor. Dummy units carry the same opening and hole, mirrored left to right, and tie both plates to the Metal3 wall. The mirror keeps the exits of an active unit clear of the dummy that they pass under.

2 Array
=======

The upper half of the array exits north and the lower half south, so every active top-plate net has the same shape by mirror symmetry. The AGG channel is 4.92 um high. AGG runs on Metal5 across the whole channel, 0.21 um from the Metal5 walls, and on a 1.64 um TopMetal1 strip 1.64 um from the TopMetal1 walls. Metal1 to Metal3 bridges at both channel ends join the two halves of the shield.

3 Drawing mends
===============

Each rule that an earlier drawing broke, and the change made, is listed below. All were found with the kit's KLayout deck (``run_drc.py`` with its extra rules) and then held by ``signoff run signoff/mdac.toml --only drc,lvs,pex``.

=============  ===============================================================================
Rule           Mend
=============  ===============================================================================
TV1.d          wall TopVia1 strips stop 0.35 um short of the TopMetal1 opening, so the last via keeps its 0.42 um TopMetal1 enclosure
Slt.c.M1       one Metal1 sheet under the whole array is wider than 30 um in both directions, so each unit carries its own floor and the channel has none
(connection)   without the channel bridges the lower half of the shield was a net of its own, and LVS still matched, because shorted dummies are dropped and the N units reach VCM only through the shield
=============  ===============================================================================

Magic's coupling halo is 8 um, so extraction couples nothing farther apart than that.
