* check.sp  ideal switched-capacitor stage for the hand-analysis checks

* ----------------------------------------------------------------------------
*  Clocks: PH1 samples until 1 us, PH2 amplifies from 1.05 us
* ----------------------------------------------------------------------------

Vph1 ph1 0 pwl(0 1 1u 1 1.001u 0)
Vph2 ph2 0 pwl(0 0 1.05u 0 1.051u 1)
.model ideal sw vt=0.5 vh=0.1 ron=1k roff=1e15

* ----------------------------------------------------------------------------
*  Eight units, each bottom plate switched from p1_k in PH1 to p2_k in PH2
* ----------------------------------------------------------------------------

C1 x b1 {cunit * (1 + e1)}
C2 x b2 {cunit * (1 + e2)}
C3 x b3 {cunit * (1 + e3)}
C4 x b4 {cunit * (1 + e4)}
C5 x b5 {cunit * (1 + e5)}
C6 x b6 {cunit * (1 + e6)}
C7 x b7 {cunit * (1 + e7)}
C8 x b8 {cunit * (1 + e8)}

V11 a1 0 {p1_1}
V12 a2 0 {p1_2}
V13 a3 0 {p1_3}
V14 a4 0 {p1_4}
V15 a5 0 {p1_5}
V16 a6 0 {p1_6}
V17 a7 0 {p1_7}
V18 a8 0 {p1_8}

V21 c1 0 {p2_1}
V22 c2 0 {p2_2}
V23 c3 0 {p2_3}
V24 c4 0 {p2_4}
V25 c5 0 {p2_5}
V26 c6 0 {p2_6}
V27 c7 0 {p2_7}
V28 c8 0 {p2_8}

S11 b1 a1 ph1 0 ideal
S12 b2 a2 ph1 0 ideal
S13 b3 a3 ph1 0 ideal
S14 b4 a4 ph1 0 ideal
S15 b5 a5 ph1 0 ideal
S16 b6 a6 ph1 0 ideal
S17 b7 a7 ph1 0 ideal
S18 b8 a8 ph1 0 ideal

S21 b1 c1 ph2 0 ideal
S22 b2 c2 ph2 0 ideal
S23 b3 c3 ph2 0 ideal
S24 b4 c4 ph2 0 ideal
S25 b5 c5 ph2 0 ideal
S26 b6 c6 ph2 0 ideal
S27 b7 c7 ph2 0 ideal
S28 b8 c8 ph2 0 ideal

* ----------------------------------------------------------------------------
*  Feedback capacitor, summing node and op-amp of gain a0
* ----------------------------------------------------------------------------
* Cf's far plate sits at pf in PH1: 0 for a reset Cf, the input for a flip-around Cf.

Cf  x f  {cf}
Vf  g 0  {pf}
S1f f g   ph1 0 ideal
S2f f out ph2 0 ideal
S1x x 0   ph1 0 ideal
Cp  x 0  {cp}
Eamp out 0 0 x {a0}

* Switch feed-through: cft from PH2 to the summing node adds -cft V(ph2) / Cf at
* the output.  In PH2 it also loads the summing node, so it counts in Cp there.
Cft ph2 x {cft}
