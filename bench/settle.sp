Residue settling of yc_mdac3 after a +0.5 V and a -0.5 V step
* ============================================================================
*  settle.sp  Residue settling after full-scale steps
* ============================================================================

.param vcmi  = 0.40
.param vcm   = 0.60
.param vrefp = 0.85
.param vrefn = 0.35
.param cl    = 0.4p

Xdut vinp vinn voutp voutn vrefp vrefn vcm vcmi ibias ph1 ph1e ph2
+    d1 d2 d3 d4 d5 d6 d7 d8 0 vdd 0 yc_mdac3

* ----------------------------------------------------------------------------
*  Supplies, references and loads
* ----------------------------------------------------------------------------
* IBIAS comes from a supply of its own, so i(vdd) is the stage's current.

Vdd     vdd     0       dc {vdd}
Vbsup   bsup    0       dc {vdd}
Ibias   bsup    ibias   dc 10u
Vcm     vcm     0       dc {vcm}
Vcmi    vcmi    0       dc {vcmi}
Vrp     rp      0       dc {vrefp}
Rrp     rp      vrefp   10
Crp     vrefp   0       100p
Vrn     rn      0       dc {vrefn}
Rrn     rn      vrefn   10
Crn     vrefn   0       100p
Clp     voutp   0       {cl}
Cln     voutn   0       {cl}

* ----------------------------------------------------------------------------
*  Start of the CMFB node
* ----------------------------------------------------------------------------
* The operating point has the stage reset, PH1 high, but CMFB has no DC
* path in PH1 and lands where the leakage of the open switches puts it
* (0.987 V at tt).  Sstart holds CMFB at VBP, within about 1.2 mV of its
* value at the end of a settled PH1, through the operating point and the
* first nanosecond, and then opens for good.

Sstart  xdut.cmfb xdut.vbp hold 0 sstart
Vhold   hold    0       pwl(0 {vdd} 1n {vdd} 1.2n 0)
.model  sstart  sw vt = {vdd / 2} vh = 0 ron = 1k roff = 1e15

* ----------------------------------------------------------------------------
*  Clocks
* ----------------------------------------------------------------------------
* Times in ns.  Conversions 1 and 2 are the warm-up, 100 ns each.  PH2 of
* conversions 3 and 4 lasts 200 ns, so each is 250 ns long and the run ends
* 0.1 ns before the last PH2 falls.

Vph1    ph1     0       pwl(
+   0n      {vdd}   48.3n   {vdd}   48.5n   0
+   100n    0       100.2n  {vdd}   148.3n  {vdd}   148.5n  0
+   200n    0       200.2n  {vdd}   248.3n  {vdd}   248.5n  0
+   450n    0       450.2n  {vdd}   498.3n  {vdd}   498.5n  0)
Vph1e   ph1e    0       pwl(
+   0n      {vdd}   47.3n   {vdd}   47.5n   0
+   100n    0       100.2n  {vdd}   147.3n  {vdd}   147.5n  0
+   200n    0       200.2n  {vdd}   247.3n  {vdd}   247.5n  0
+   450n    0       450.2n  {vdd}   497.3n  {vdd}   497.5n  0)
Vph2    ph2     0       pwl(
+   0n      0       50n     0       50.2n   {vdd}   98.3n   {vdd}   98.5n   0
+   150n    0       150.2n  {vdd}   198.3n  {vdd}   198.5n  0
+   250n    0       250.2n  {vdd}   448.3n  {vdd}   448.5n  0
+   500n    0       500.2n  {vdd}   698.3n  {vdd}   698.5n  0)

* ----------------------------------------------------------------------------
*  Input and code
* ----------------------------------------------------------------------------
* The differential input changes at the start of each PH1, through 50 ohm
* on each side.  NCODE is N in volts and changes as PH1 falls.  The warm-up
* codes are the ideal sub-ADC's (5 at +0.125 V, 3 at -0.125 V).  Conversions
* 3 and 4 hold N = 4, one code off, which gives the full-scale residue of
* +0.5 V and -0.5 V.

Vvin    vin     0       pwl(
+   0n      0.125
+   100n    0.125   101n    -0.125
+   200n    -0.125  201n    0.125
+   450n    0.125   451n    -0.125)
Ecmp    sp      vcm     vin     0       0.5
Ecmn    sn      vcm     vin     0       -0.5
Rsp     sp      vinp    50
Rsn     sn      vinn    50

Vcode   ncode   0       pwl(
+   0n      5
+   148.3n  5       148.5n  3
+   248.3n  3       248.5n  4)

* thermometer code, D1 to DN high
Bd1     d1      0       v = v(ncode) > 0.5 ? {vdd} : 0
Bd2     d2      0       v = v(ncode) > 1.5 ? {vdd} : 0
Bd3     d3      0       v = v(ncode) > 2.5 ? {vdd} : 0
Bd4     d4      0       v = v(ncode) > 3.5 ? {vdd} : 0
Bd5     d5      0       v = v(ncode) > 4.5 ? {vdd} : 0
Bd6     d6      0       v = v(ncode) > 5.5 ? {vdd} : 0
Bd7     d7      0       v = v(ncode) > 6.5 ? {vdd} : 0
Bd8     d8      0       v = v(ncode) > 7.5 ? {vdd} : 0

.control
set num_threads = 1
set numdgt = 8
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
*  Four conversions
* ----------------------------------------------------------------------------
* Steps are held to 0.5 ns (doc/ci_budget.rst section 3).

tran 0.05n 698.2n 0 0.5n
let vod = v(voutp) - v(voutn)
let out_cm = (v(voutp) + v(voutn)) / 2
let in_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vhalf = v(vdd)[0] / 2
echo "conversions_run = 4"

* ----------------------------------------------------------------------------
*  Step edges and end points
* ----------------------------------------------------------------------------

meas tran t_rise_pos when v(ph2) = $&vhalf rise = 3
meas tran t_rise_neg when v(ph2) = $&vhalf rise = 4
echo "t_end_pos = 448.2e-9"
echo "t_end_neg = 698.2e-9"
meas tran vout_cm_pos find out_cm at = 448.2e-9
meas tran vout_cm_neg find out_cm at = 698.2e-9
meas tran vin_cm_pos find in_cm at = 448.2e-9
meas tran vin_cm_neg find in_cm at = 698.2e-9
meas tran vcmfb find v(xdut.cmfb) at = 698.2e-9
wrdata settle_wave.txt vod

* ----------------------------------------------------------------------------
*  Margins at the end of the last PH2
* ----------------------------------------------------------------------------
* Device values after a transient are those of its last point.  The post
* step picks the op-amp's devices out of this table by their nets.

show n : vds vdss
.endc

.end
