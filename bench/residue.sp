Residue of yc_mdac3 on every code, over each code range and VREF / 8 beyond it
* ============================================================================
*  residue.sp  Residue error of the MDAC against the ideal stage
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
*  Clocks, 100 ns per conversion
* ----------------------------------------------------------------------------
* PH1 and PH1E start high so that the operating point has the stage reset.

Vph1    ph1     0       pulse({vdd} 0 48.3n 0.2n 0.2n 51.5n 100n)
Vph1e   ph1e    0       pulse({vdd} 0 47.3n 0.2n 0.2n 52.5n 100n)
Vph2    ph2     0       pulse(0 {vdd} 50n 0.2n 0.2n 48.1n 100n)

* ----------------------------------------------------------------------------
*  Input and code
* ----------------------------------------------------------------------------
* Conversions 0 and 1 are the warm-up, with the ideal sub-ADC's codes (5 at
* +0.125 V, 3 at -0.125 V).  Conversions 2 to 44 take each code N = 0..8,
* in that order, VREF / 8 above the top of its range, at the top, the
* middle and the bottom, and VREF / 8 below the bottom.  The range ends are
* the sub-ADC thresholds (2k - 9) VREF / 8, and every input is clipped to
* +/-0.5 V, so the residue spans +/-0.5 V.  A clipped point that falls on a
* range end is taken once, so codes 0 and 8 take four inputs each.  The
* input moves 1 ns after PH1 rises and the code as PH1 falls.

Vvin    vin     0       pwl(
+   0n      0.125
+   100n    0.125       101n    -0.125
+   200n    -0.125      201n    -0.375
+   300n    -0.375      301n    -0.4375
+   400n    -0.4375     401n    -0.46875
+   500n    -0.46875    501n    -0.5
+   600n    -0.5        601n    -0.25
+   700n    -0.25       701n    -0.3125
+   800n    -0.3125     801n    -0.375
+   900n    -0.375      901n    -0.4375
+   1000n   -0.4375     1001n   -0.5
+   1100n   -0.5        1101n   -0.125
+   1200n   -0.125      1201n   -0.1875
+   1300n   -0.1875     1301n   -0.25
+   1400n   -0.25       1401n   -0.3125
+   1500n   -0.3125     1501n   -0.375
+   1600n   -0.375      1601n   0
+   1700n   0           1701n   -0.0625
+   1800n   -0.0625     1801n   -0.125
+   1900n   -0.125      1901n   -0.1875
+   2000n   -0.1875     2001n   -0.25
+   2100n   -0.25       2101n   0.125
+   2200n   0.125       2201n   0.0625
+   2300n   0.0625      2301n   0
+   2400n   0           2401n   -0.0625
+   2500n   -0.0625     2501n   -0.125
+   2600n   -0.125      2601n   0.25
+   2700n   0.25        2701n   0.1875
+   2800n   0.1875      2801n   0.125
+   2900n   0.125       2901n   0.0625
+   3000n   0.0625      3001n   0
+   3100n   0           3101n   0.375
+   3200n   0.375       3201n   0.3125
+   3300n   0.3125      3301n   0.25
+   3400n   0.25        3401n   0.1875
+   3500n   0.1875      3501n   0.125
+   3600n   0.125       3601n   0.5
+   3700n   0.5         3701n   0.4375
+   3800n   0.4375      3801n   0.375
+   3900n   0.375       3901n   0.3125
+   4000n   0.3125      4001n   0.25
+   4100n   0.25        4101n   0.5
+   4200n   0.5         4201n   0.46875
+   4300n   0.46875     4301n   0.4375
+   4400n   0.4375      4401n   0.375)
Ecmp    sp      vcm     vin     0       0.5
Ecmn    sn      vcm     vin     0       -0.5
Rsp     sp      vinp    50
Rsn     sn      vinn    50

Vcode   ncode   0       pwl(
+   0n      5
+   148.3n  5       148.5n  3
+   248.3n  3       248.5n  0
+   648.3n  0       648.5n  1
+   1148.3n 1       1148.5n 2
+   1648.3n 2       1648.5n 3
+   2148.3n 3       2148.5n 4
+   2648.3n 4       2648.5n 5
+   3148.3n 5       3148.5n 6
+   3648.3n 6       3648.5n 7
+   4148.3n 7       4148.5n 8)

* thermometer code, D1 to DN high
Bd1     d1      0       v = v(ncode) > 0.5 ? {vdd} : 0
Bd2     d2      0       v = v(ncode) > 1.5 ? {vdd} : 0
Bd3     d3      0       v = v(ncode) > 2.5 ? {vdd} : 0
Bd4     d4      0       v = v(ncode) > 3.5 ? {vdd} : 0
Bd5     d5      0       v = v(ncode) > 4.5 ? {vdd} : 0
Bd6     d6      0       v = v(ncode) > 5.5 ? {vdd} : 0
Bd7     d7      0       v = v(ncode) > 6.5 ? {vdd} : 0
Bd8     d8      0       v = v(ncode) > 7.5 ? {vdd} : 0

.options chgtol=1e-13

.control
set num_threads = 1
set numdgt = 8

* ----------------------------------------------------------------------------
*  Forty-five conversions
* ----------------------------------------------------------------------------
* Steps are held to 0.6 ns, and the charge floor of the truncation-error
* test is 0.1 fC, ten times the default, which cut the rejected steps at tt
* from 954 to 395 (doc/ci_budget.rst section 3).  A 1 ns ceiling broke the
* post step on code 8.

tran 0.05n 4498.2n 0 0.6n
let vod = v(voutp) - v(voutn)
let out_cm = (v(voutp) + v(voutn)) / 2
let in_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vdiff = v(sp) - v(sn)
let vref = v(rp) - v(rn)
let vsum = v(xdut.sump) - v(xdut.sumn)
echo "conversions_run = 43"
echo "first_conversion = 2"
meas tran vref_set find vref at = 0

* ----------------------------------------------------------------------------
*  Each conversion
* ----------------------------------------------------------------------------
* The input is read as PH1E falls, the code in PH2 and the residue and
* common modes 0.1 ns before PH2 falls.

let k = 2
while k < 45
  set label = "$&k"
  let t_sample = k * 100e-9 + 47.3e-9
  let t_code = k * 100e-9 + 75e-9
  let t_end = k * 100e-9 + 98.2e-9
  meas tran vin_$label find vdiff at = $&t_sample
  meas tran code_$label find v(ncode) at = $&t_code
  meas tran vres_$label find vod at = $&t_end
  meas tran vsum_$label find vsum at = $&t_end
  meas tran vin_cm_$label find in_cm at = $&t_end
  meas tran vout_cm_$label find out_cm at = $&t_end
  let k = k + 1
end

* ----------------------------------------------------------------------------
*  Margins at the end of the last PH2
* ----------------------------------------------------------------------------
* The last conversion, code 8 at +0.375 V, leaves a -0.5 V residue.  The
* post step picks the op-amp's devices out of this table by their nets.

show n : vds vdss
.endc

.end
