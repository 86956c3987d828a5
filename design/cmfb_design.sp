Design bench of yc_cmfb at schematic level
* ============================================================================
*  cmfb_design.sp  Output common-mode loop gain of yc_ota with yc_cmfb in PH2
* ============================================================================

.lib @KIT@/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib @KIT@/libs.tech/ngspice/models/cornerCAP.lib @CAP@
.include @NETLIST@
.include @CMFB@
.temp @TEMP@

.param vdd  = 1.2
.param vcm  = 0.6
.param vcmi = 0.40
.param cf   = 214f
.param csp  = 1046f
.param cl   = 0.4p

Vdd  vdd  0 dc {vdd}
Vcm  vcm  0 dc {vcm}
Vcmi vcmi 0 dc {vcmi}
Vph1 ph1  0 dc 0
Vph2 ph2  0 dc {vdd}

* ----------------------------------------------------------------------------
*  Op-amp and CMFB held in PH2
* ----------------------------------------------------------------------------
* A is the CMFB output, B the load gates.  The servo sets the DC level of B
* and the 1 GH paths with their VCMI - VCM sources set the summing nodes, as
* in the ota bench.  All of them are open at every analysis frequency.

.subckt cmloop A B VDD VCM VCMI PH1 PH2
Xota  INP  INN  OUTP OUTN B CMC CMC VBP IBIAS 0 VDD 0 yc_ota
Xcmfb OUTP OUTN VCM  VBP  A PH1 PH2 VDD 0 yc_cmfb
Ibias VDD IBIAS dc 10u
Cfp   OUTP INN {cf}
Cfn   OUTN INP {cf}
Csp   INP  VCMI {csp}
Csn   INN  VCMI {csp}
Lfbp  OUTP FBP 1G
Eshp  INN  FBP VCMI VCM 1
Lfbn  OUTN FBN 1G
Eshn  INP  FBN VCMI VCM 1
Clp   OUTP 0 {cl}
Cln   OUTN 0 {cl}
Bsrv  SRV 0 v = max(0, min({vdd}, v(VBP) + 1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))))
Lsrv  SRV B 1G
.ends

* ----------------------------------------------------------------------------
*  Middlebrook double injection at the break
* ----------------------------------------------------------------------------
* Copy v takes the series voltage, copy i the shunt current, so one AC run
* gives both ratios.

Xv av bv vdd vcm vcmi ph1 ph2 cmloop
Vxv bv av dc 0 ac 1

Xi ai bi vdd vcm vcmi ph1 ph2 cmloop
Vxi bi ai dc 0
Ixi 0  bi dc 0 ac 1

.nodeset v(xv.outp)=0.6 v(xv.outn)=0.6 v(xv.inp)=0.4 v(xv.inn)=0.4
.nodeset v(xi.outp)=0.6 v(xi.outn)=0.6 v(xi.inp)=0.4 v(xi.inn)=0.4

.control
set num_threads = 1
pre_osdi @KIT@/libs.tech/ngspice/osdi/psp103.osdi
set numdgt = 6

op
let vin_cm = (v(xv.inp) + v(xv.inn)) / 2
let vout_cm = (v(xv.outp) + v(xv.outn)) / 2
let vcmfb = v(bv)
let vbias_p = v(xv.vbp)
print vin_cm vout_cm vcmfb vbias_p

ac dec 40 10k 10G
let tv = -v(av) / v(bv)
let ti = i(vxi) / (1 - i(vxi))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let cm_10k_db = loop_db[0]
let cm_10k_sign = real(loop[0])
print cm_10k_db cm_10k_sign
meas ac cm_hz when loop_db = 0 fall = 1
meas ac cm_ph find loop_deg when loop_db = 0 fall = 1
let cm_mhz = cm_hz / 1e6
let cm_pm_deg = 180 + cm_ph
print cm_mhz cm_pm_deg
.endc

.end
