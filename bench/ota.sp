Open-loop gain, unity-gain frequency and operating point of the extracted op-amp
* ============================================================================
*  ota.sp  Open-loop gain and operating point of yc_ota
* ============================================================================

.param vcmi  = 0.40
.param vcm   = 0.60
.param kcm   = 1000

Xota inp inn outp outn cmfb cmc cmc vbp ibias 0 vdd 0 yc_ota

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
*  DC feedback and AC drive
* ----------------------------------------------------------------------------
* Each output feeds the opposite input through 1 GH and a VCMI - VCM source,
* so the input common mode is VCMI.  The 1 F capacitors carry the AC drive.

Lfbp    outp    fbp     1G
Eshp    inn     fbp     vcmi    vcm     1
Lfbn    outn    fbn     1G
Eshn    inp     fbn     vcmi    vcm     1
Cinp    inp     acp     1
Cinn    inn     acn     1
Vacp    acp     0       dc 0 ac 0.5
Vacn    acn     0       dc 0 ac -0.5

* ----------------------------------------------------------------------------
*  Loads and output common-mode servo
* ----------------------------------------------------------------------------
* The servo trims the PMOS load gates from VBP until the output common mode
* sits on VCM, within the rails.  It stands in for the switched-capacitor
* CMFB.

Clp     outp    0       0.4p
Cln     outn    0       0.4p
Bcmfb   cmfb    0       v = max(0, min({vdd}, v(vbp) + {kcm} * ((v(outp) + v(outn)) / 2 - v(vcm))))

* ----------------------------------------------------------------------------
*  Starting point
* ----------------------------------------------------------------------------
* The DC feedback also has a state with both outputs at VDD, the inputs near
* 1.0 V and the input pair off.  The node sets start the solver at the
* amplifying state instead.

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.4 v(inn)=0.4

.control
set num_threads = 1
set numdgt = 8

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------

op
let vin_cm = (v(inp) + v(inn)) / 2
let vo1_cm = (v(xota.x1) + v(xota.x2)) / 2
let vrep = v(xota.vref)
let vout_cm = (v(outp) + v(outn)) / 2
let vcmfb = v(cmfb)
let vbias_p = v(vbp)
let idd_ua = -i(vdd) * 1e6
print vin_cm vo1_cm vrep vout_cm vcmfb vbias_p idd_ua

* margins for bench/ota_post.tcl, small-signal terms for the gain test
show n : gm gds gmb vds vdss

* ----------------------------------------------------------------------------
*  Gain at 1 Hz with 0.4 pF loads
* ----------------------------------------------------------------------------

ac lin 1 1 1
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_db

* ----------------------------------------------------------------------------
*  Unity-gain frequency and phase margin with 0.6 pF loads
* ----------------------------------------------------------------------------

alter clp 0.6p
alter cln 0.6p
ac dec 40 1 10g
let loop = (v(outp) - v(outn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_deg find loop_deg at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg
.endc

.end
