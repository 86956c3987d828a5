Design bench of yc_ota at schematic level
* ============================================================================
*  ota_design.sp  Open-loop, beta-loop and CM-loop figures of yc_ota
* ============================================================================

.lib @KIT@/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib @KIT@/libs.tech/ngspice/models/cornerCAP.lib @CAP@
.include @NETLIST@
.temp @TEMP@

.param vdd = 1.2
.param vcm = 0.6
.param vcmi = 0.40
.param cf = 214f
.param cs = 856f
.param cp = 190f

Vdd vdd 0 dc {vdd}
Vcm vcmref 0 dc {vcm}

* ----------------------------------------------------------------------------
*  Open loop, 0.4 pF (gain) and 0.6 pF (f_u, phase margin)
* ----------------------------------------------------------------------------
* The 1 GH paths close the loop at DC only; the VCMI - VCM source in each
* keeps the input common mode at VCMI as in the MDAC.

.subckt openloop OUTP OUTN INP INN VDD VCMREF cl=0.4p
Xota INP INN OUTP OUTN CMFB CMC_OUT CMC_IN VBP IBIAS 0 VDD 0 yc_ota
Vcmc CMC_OUT CMC_IN dc 0
Ibias VDD IBIAS dc 10u
Lfbp OUTP shp 1G
Vshp shp INN dc {vcm - vcmi}
Lfbn OUTN shn 1G
Vshn shn INP dc {vcm - vcmi}
Cinp sigp INP 1
Cinn sign INN 1
Vsigp sigp 0 dc 0 ac 0.5
Vsign sign 0 dc 0 ac -0.5
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}
Ecmfb CMFB 0 value={max(0, min(1.2, 1e4 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMREF))))}
.ends

Xa outpa outna inpa inna vdd vcmref openloop cl=0.4p
Xb outpb outnb inpb innb vdd vcmref openloop cl=0.6p

* ----------------------------------------------------------------------------
*  Beta loop, broken at the feedback capacitors
* ----------------------------------------------------------------------------
* Cf is driven from test sources and each output carries Cf in series with
* Cs + Cp in its place, so the loop gain is (V(OUTP) - V(OUTN)) / V(test).

Xc INPC INNC OUTPC OUTNC CMFBC CMCC CMCC VBPC IBIASC 0 vdd 0 yc_ota
Ibiasc vdd IBIASC dc 10u
Lfcp OUTPC shcp 1G
Vshcp shcp INNC dc {vcm - vcmi}
Lfcn OUTNC shcn 1G
Vshcn shcn INPC dc {vcm - vcmi}
Csp INPC 0 {cs}
Csn INNC 0 {cs}
Cpp INPC 0 {cp}
Cpn INNC 0 {cp}
Cfp INPC testn {cf}
Cfn INNC testp {cf}
Vtestp testp 0 dc 0 ac -0.5
Vtestn testn 0 dc 0 ac 0.5
Clpc OUTPC 0 0.4p
Clnc OUTNC 0 0.4p
Cfrp OUTPC 0 {cf * (cs + cp) / (cf + cs + cp)}
Cfrn OUTNC 0 {cf * (cs + cp) / (cf + cs + cp)}
Ecmfbc CMFBC 0 value={max(0, min(1.2, 1e4 * ((v(OUTPC) + v(OUTNC)) / 2 - v(vcmref))))}

* ----------------------------------------------------------------------------
*  First-stage common-mode loop, series voltage probe at CMC_OUT
* ----------------------------------------------------------------------------

Xd INPD INND OUTPD OUTND CMFBD CMOD CMID VBPD IBIASD 0 vdd 0 yc_ota
Vprobe CMOD CMID dc 0 ac 1
Ibiasd vdd IBIASD dc 10u
Lfdp OUTPD shdp 1G
Vshdp shdp INND dc {vcm - vcmi}
Lfdn OUTND shdn 1G
Vshdn shdn INPD dc {vcm - vcmi}
Cldp OUTPD 0 0.6p
Cldn OUTND 0 0.6p
Ecmfbd CMFBD 0 value={max(0, min(1.2, 1e4 * ((v(OUTPD) + v(OUTND)) / 2 - v(vcmref))))}

* ----------------------------------------------------------------------------
*  Starting point
* ----------------------------------------------------------------------------
* The DC feedback also has a latched solution with both outputs at VDD and the
* input pair cut off, so the operating point starts from the intended state.

.nodeset v(outpa)=0.6 v(outna)=0.6 v(inpa)=0.4 v(inna)=0.4
.nodeset v(outpb)=0.6 v(outnb)=0.6 v(inpb)=0.4 v(innb)=0.4
.nodeset v(outpc)=0.6 v(outnc)=0.6 v(inpc)=0.4 v(innc)=0.4
.nodeset v(outpd)=0.6 v(outnd)=0.6 v(inpd)=0.4 v(innd)=0.4

.control
set num_threads = 1
pre_osdi @KIT@/libs.tech/ngspice/osdi/psp103.osdi
set numdgt = 6

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------

op
let idd_ua = -i(vdd) / 4 * 1e6 - 10
let vcmi_v = (v(inpb) + v(innb)) / 2
let vcm1_v = (v(xb.xota.x1) + v(xb.xota.x2)) / 2
let vcmo_v = (v(outpb) + v(outnb)) / 2
let vref_v = v(xb.xota.vref)
let vcmfb_v = v(xb.cmfb)
let vbp_v = v(xb.vbp)
let vcn_v = v(xb.xota.vcn)
let vcn2_v = v(xb.xota.vcn2)
let vcp_v = v(xb.xota.vcp)
let vbt_v = v(xb.xota.vbt)
let vcmc_v = v(xb.cmc_in)
let vtail_v = v(xb.xota.tail)
let vibias_v = v(xb.ibias)
print idd_ua vcmi_v vcm1_v vcmo_v vref_v vcmfb_v vbp_v vcn_v vcn2_v vcp_v vbt_v vcmc_v vtail_v vibias_v
show all : vds vdss ids gm gds

* ----------------------------------------------------------------------------
*  Small signal
* ----------------------------------------------------------------------------

ac dec 40 1 10G
let gain_a = (v(outpa) - v(outna)) / (v(inpa) - v(inna))
let gain_b = (v(outpb) - v(outnb)) / (v(inpb) - v(innb))
let loop_c = (v(outpc) - v(outnc)) / (v(testn) - v(testp))
let cm1_d = -v(cmod) / v(cmid)
let gdb_a = db(gain_a)
let gdb_b = db(gain_b)
let ph_b = 180 / pi * cph(gain_b)
let ldb_c = db(loop_c)
let lph_c = 180 / pi * cph(loop_c)
let cdb_d = db(cm1_d)
let cph_d = 180 / pi * cph(cm1_d)
let gain_db = gdb_a[0]
let cm1_dc_db = cdb_d[0]
let cm1_dc_sign = real(cm1_d[0])
print gain_db cm1_dc_db cm1_dc_sign
meas ac fu_hz when gdb_b = 0 fall = 1
meas ac pm_ph find ph_b when gdb_b = 0 fall = 1
meas ac xo_hz when ldb_c = 0 fall = 1
meas ac xo_ph find lph_c when ldb_c = 0 fall = 1
meas ac cm1_hz when cdb_d = 0 fall = 1
meas ac cm1_ph find cph_d when cdb_d = 0 fall = 1
let pm_deg = 180 + pm_ph
let loop_pm_deg = 180 + xo_ph
let cm1_pm_deg = 180 + cm1_ph
print pm_deg loop_pm_deg cm1_pm_deg
.endc

.end
