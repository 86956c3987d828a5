Input offset of the extracted PMOS pair
* ============================================================================
*  pair_offset.sp  Input offset of the extracted PMOS pair
* ============================================================================

.param vcmi = 0.40
.param vdrain = 0.30

Xpair g1 g2 d1 d2 s vdd yc_diffpair_p

Vdd     vdd    0      dc {vdd}
Itail   vdd    s      dc 100u
Vg1     g1     0      dc {vcmi}
Vg2     g2     0      dc {vcmi}
Vdrain  drain  0      dc {vdrain}
Vsense1 d1     drain  dc 0
Vsense2 d2     drain  dc 0

* ----------------------------------------------------------------------------
*  Balance point, then the operating point at it
* ----------------------------------------------------------------------------
* G1 is swept 10 mV either side of G2 in 50 uV steps.  That is more than
* fifteen sigma of the expected offset, and the current difference is close
* to linear over one step, so the interpolated crossing is exact to well
* under a microvolt.

.control
set num_threads = 1
set numdgt = 8

dc vg1 0.39 0.41 50u
let difference = i(vsense1) - i(vsense2)
meas dc g1_balance_v when difference = 0
* rounded to 10 nV, so that a balanced pair prints 0 and not 1e-14
let offset_mv = floor((g1_balance_v - v(g2)[0]) * 1e8 + 0.5) / 1e5
print offset_mv

alter vg1 dc = $&g1_balance_v
op
let vs_v = v(s)
let id1_ua = i(vsense1) * 1e6
let id2_ua = i(vsense2) * 1e6
print vs_v id1_ua id2_ua
.endc

.end
