Output common-mode recovery of yc_ota and yc_cmfb from outputs at VDD
* ============================================================================
*  cm_recover.sp  Recovery of both common-mode loops from a rail
* ============================================================================

.param vcmi   = 0.40
.param vcm    = 0.60
.param cf     = 214f
.param csp    = 1046f
.param cl     = 0.4p
.param period = 100n
.param edge   = 0.2n
.param gap    = 1.5n
.param cin    = 165f
.param cmfb0  = 0

Xota  inp  inn  outp outn cmfb cmc cmc vbp ibias 0 vdd 0 yc_ota
Xcmfb outp outn vcm  vbp  cmfb ph1 ph2 vdd 0 yc_cmfb

* ----------------------------------------------------------------------------
*  Supplies and references
* ----------------------------------------------------------------------------
* IBIAS comes from a supply of its own, so i(vdd) is the op-amp's current.

Vdd     vdd     0       dc {vdd}
Vbsup   bsup    0       dc {vdd}
Ibias   bsup    ibias   dc 10u
Vcmi    vcmi    0       dc {vcmi}
Vcm     vcm     0       dc {vcm}

* ----------------------------------------------------------------------------
*  Amplify-phase network and loads
* ----------------------------------------------------------------------------
* Cs + Cp of every unit and the summing node in one capacitor a side.  The
* 1 Gohm resistors define the summing nodes at DC and move them by under
* 0.1 mV during the run.

Cfp     outp    inn     {cf}
Cfn     outn    inp     {cf}
Csp     inp     vcmi    {csp}
Csn     inn     vcmi    {csp}
Rdcp    inp     vcmi    1G
Rdcn    inn     vcmi    1G
Clp     outp    0       {cl}
Cln     outn    0       {cl}

* ----------------------------------------------------------------------------
*  Clocks
* ----------------------------------------------------------------------------
* PH1 is high at the start and every conversion is one PH1 and one PH2.

Vph1    ph1     0       pulse({vdd} 0 {period / 2 - gap - edge} {edge} {edge} {period / 2 + gap} {period})
Vph2    ph2     0       pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - gap - 2 * edge} {period})

* ----------------------------------------------------------------------------
*  Start at the rail
* ----------------------------------------------------------------------------
* Both outputs at VDD with the load gates at VSS (cmfb0), the state that the
* op-amp latches into at power-up.  The summing nodes start where Cf leaves
* them at VCMI once the outputs reach VCM.  cin is the input pair's own
* gate capacitance, from the divider seen in a tt run.

.ic v(outp)={vdd} v(outn)={vdd} v(cmfb)={cmfb0}
+   v(inp)={vcmi + (vdd - vcm) * cf / (cf + csp + cin)}
+   v(inn)={vcmi + (vdd - vcm) * cf / (cf + csp + cin)}

.control
set num_threads = 1
set numdgt = 6

* ----------------------------------------------------------------------------
*  Fifteen conversions
* ----------------------------------------------------------------------------
* Steps are held to 0.5 ns.  Without a ceiling ngspice holds them to the
* 0.05 ns print step (doc/ci_budget.rst section 3).

tran 0.05n 1.5u 0 0.5n
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp) + v(inn)) / 2
let first_cm = (v(xota.x1) + v(xota.x2)) / 2
echo "conversions_run = 15"

* output common mode 0.1 ns before each PH2 falls
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_end = $k * 100e-9 - 1.8e-9
  meas tran cm_end_$k find out_cm at = $&t_end
end

* operating point at the end of the last PH2
meas tran vout_cm find out_cm at = 1498.2e-9
meas tran vin_cm find in_cm at = 1498.2e-9
meas tran vo1_cm find first_cm at = 1498.2e-9
meas tran vrep find v(xota.vref) at = 1498.2e-9
meas tran vcmfb find v(cmfb) at = 1498.2e-9
meas tran vbias_p find v(vbp) at = 1498.2e-9
.endc

.end
