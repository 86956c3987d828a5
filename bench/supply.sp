Mean supply current of yc_mdac3 at 10 MS/s with a full-scale sine input
* ============================================================================
*  supply.sp  Supply current over eight conversions of a sine
* ============================================================================

.param vcmi   = 0.40
.param vcm    = 0.60
.param vrefp  = 0.85
.param vrefn  = 0.35
.param cl     = 0.4p
.param period = 100n
.param edge   = 0.2n
.param gap    = 1.5n
.param early  = 1.0n

* sine, 1.0 Vpp differential, at 145 deg on the first code decision
.param fin    = 1.25meg
.param vpk    = 0.5
.param first  = 145
.param tdec   = 48.4e-9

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
* PH1 and PH1E are high at the start.  Every conversion is one PH1 and one
* PH2, and the code is decided as PH1 falls (tdec, its 50 % point).

Vph1    ph1     0       pulse({vdd} 0 {period / 2 - gap - edge} {edge} {edge} {period / 2 + gap} {period})
Vph1e   ph1e    0       pulse({vdd} 0 {period / 2 - gap - edge - early} {edge} {edge} {period / 2 + gap + early} {period})
Vph2    ph2     0       pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - gap - 2 * edge} {period})

* ----------------------------------------------------------------------------
*  Input and code
* ----------------------------------------------------------------------------
* The sine steps by 45 deg from one decision to the next, so conversions 3
* to 10 sit at 235, 280, 325, 10, 55, 100, 145 and 190 deg and take every
* code but 4, each at least 24 mV from its nearest threshold.  NCODE is the
* ideal sub-ADC's N in volts for those phases, and changes as PH1 falls.

Vvin    vin     0       sin(0 {vpk} {fin} 0 0 {first - 360 * fin * tdec})
Ecmp    sp      vcm     vin     0       0.5
Ecmn    sn      vcm     vin     0       -0.5
Rsp     sp      vinp    50
Rsn     sn      vinn    50

Vcode   ncode   0       pwl(
+   0n      6
+   148.3n  6       148.5n  3
+   248.3n  3       248.5n  1
+   348.3n  1       348.5n  0
+   448.3n  0       448.5n  2
+   548.3n  2       548.5n  5
+   648.3n  5       648.5n  7
+   748.3n  7       748.5n  8
+   848.3n  8       848.5n  6
+   948.3n  6       948.5n  3)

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

* ----------------------------------------------------------------------------
*  Ten conversions
* ----------------------------------------------------------------------------
* Steps are held to 0.5 ns (doc/ci_budget.rst section 3).

tran 0.05n 1000n 0 0.5n
let out_cm = (v(voutp) + v(voutn)) / 2
let in_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
echo "conversions_run = 10"

* mean VDD current over conversions 3 to 10
meas tran idd_mean avg i(vdd) from = 200e-9 to = 1000e-9
let idd_ma = -idd_mean * 1e3
print idd_ma

* common modes 0.1 ns before each measured PH2 falls
foreach k 3 4 5 6 7 8 9 10
  let t_end = $k * 100e-9 - 1.8e-9
  meas tran vin_cm_$k find in_cm at = $&t_end
  meas tran vout_cm_$k find out_cm at = $&t_end
end

* ----------------------------------------------------------------------------
*  Margins at the end of the run
* ----------------------------------------------------------------------------
* With the outputs holding the last residue.  The post step picks the
* op-amp's devices out of this table by their nets.

show n : vds vdss
.endc

.end
