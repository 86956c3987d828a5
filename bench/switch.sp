On-resistance and injected charge of the extracted switch cells
* ============================================================================
*  switch.sp  On-resistance and turn-off charge of the switch cells
* ============================================================================

.param itest = 10u
.param chold = 100f

* ----------------------------------------------------------------------------
*  On-resistance
* ----------------------------------------------------------------------------
* Every switch is closed, A sits at its signal level and ITEST is drawn out
* of B, so Ron = (V(A) - V(B)) / ITEST.  The drop stays under 25 mV.

Xtg    a_tg    b_tg    vdd  vdd 0  yc_switch_tg
Xn     a_n     b_n     vdd  vdd 0  yc_switch_n
Xntop  a_ntop  b_ntop  vdd  vdd 0  yc_switch_ntop
Xp     a_p     b_p     vdd  vdd 0  yc_switch_p
Xcm    a_cm    b_cm    vdd  vdd 0  yc_switch_cm

Vdd    vdd     0       dc {vdd}
Vtg    a_tg    0       dc 0.60
Vn     a_n     0       dc 0.35
Vntop  a_ntop  0       dc 0.40
Vp     a_p     0       dc 0.85
Vcm    a_cm    0       dc 0.60
Itg    b_tg    0       dc {itest}
In     b_n     0       dc {itest}
Intop  b_ntop  0       dc {itest}
Ip     b_p     0       dc {itest}
Icm    b_cm    0       dc {itest}

* ----------------------------------------------------------------------------
*  Injected charge
* ----------------------------------------------------------------------------
* EN falls at 5 ns with the 0.2 ns clock edge and the switch leaves its
* charge on CHOLD.  EN starts high, so the operating point has these
* switches closed as well.

Xqtg   s_tg    h_tg    en   vdd 0  yc_switch_tg
Xqn    s_n     h_n     en   vdd 0  yc_switch_n
Xqp    s_p     h_p     en   vdd 0  yc_switch_p

Ven    en      0       pulse({vdd} 0 5n 0.2n 0.2n 1u 2u)
Vqtg   s_tg    0       dc 0.60
Vqn    s_n     0       dc 0.35
Vqp    s_p     0       dc 0.85
Ctg    h_tg    0       {chold}
Cn     h_n     0       {chold}
Cp     h_p     0       {chold}

.control
set num_threads = 1
set numdgt = 8
set nobreak
set width = 200
let itest = 10u
let chold = 100f

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------

op
let ron_n_ohm = (v(a_n) - v(b_n)) / itest
let ron_ntop_ohm = (v(a_ntop) - v(b_ntop)) / itest
let ron_p_ohm = (v(a_p) - v(b_p)) / itest
let ron_tg_mid_ohm = (v(a_tg) - v(b_tg)) / itest
let ron_cm_low_ohm = (v(a_cm) - v(b_cm)) / itest
print ron_n_ohm ron_ntop_ohm ron_p_ohm ron_tg_mid_ohm ron_cm_low_ohm

* channel terms for the hand checks; the OSDI devices are all of type n
show n : gds vgs vds vth

* ----------------------------------------------------------------------------
*  Sweeps over the signal range
* ----------------------------------------------------------------------------
* Read by bench/switch_post.tcl, which picks the largest Ron of each.

dc vtg 0.35 0.85 0.01
let sweep_tg = (v(a_tg) - v(b_tg)) / itest
print v(a_tg) sweep_tg

dc vcm 0.60 0.75 0.01
let sweep_cm = (v(a_cm) - v(b_cm)) / itest
print v(a_cm) sweep_cm

* ----------------------------------------------------------------------------
*  Turn-off charge
* ----------------------------------------------------------------------------

tran 2p 10n
meas tran held_tg_v find v(h_tg) at = 4.9n
meas tran held_n_v find v(h_n) at = 4.9n
meas tran held_p_v find v(h_p) at = 4.9n
meas tran open_tg_v find v(h_tg) at = 10n
meas tran open_n_v find v(h_n) at = 10n
meas tran open_p_v find v(h_p) at = 10n
let q_tg_fc = (open_tg_v - held_tg_v) * chold * 1e15
let q_n_fc = (open_n_v - held_n_v) * chold * 1e15
let q_p_fc = (open_p_v - held_p_v) * chold * 1e15
print q_tg_fc q_n_fc q_p_fc
.endc

.end
