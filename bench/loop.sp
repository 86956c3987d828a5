Loop gains of the amplify phase, assembled from the extracted cells
* ============================================================================
*  loop.sp  Differential and common-mode loop gains of the MDAC in PH2
* ============================================================================

.param vcmi  = 0.40
.param vcm   = 0.60
.param vrefp = 0.85
.param vrefn = 0.35
.param kcm   = 10

* ----------------------------------------------------------------------------
*  Top-level wiring of yc_mdac3
* ----------------------------------------------------------------------------
* Written from the output of scripts/wiring.tcl on build/own, which subtracts
* the cells' own capacitance from each net of the extracted MDAC.  The test
* loop-wiring-current holds these values to a fresh extraction.

.param cwire_sump = 48.0f
.param cwire_sumn = 52.3f
.param cwire_outp = 109.8f
.param cwire_outn = 146.6f
.param cwire_cfp  = 56.0f
.param cwire_cfn  = 52.4f

* ----------------------------------------------------------------------------
*  Op-amp, probes at its outputs and between CMC_OUT and CMC_IN
* ----------------------------------------------------------------------------
* SUMP is the P top plates and INN, SUMN the N top plates and INP, so Cf of
* the P side closes the loop from OUTP.  Each probe is a series source from
* the driving node to the loaded node and a shunt source into the loaded node.

Xota    sumn sump ap an cmfb cmco cmci vbp ibias 0 vdd 0 yc_ota
Vip     bp      ap      dc 0 ac 0
Vin     bn      an      dc 0 ac 0
Iip     0       bp      dc 0 ac 0
Iin     0       bn      dc 0 ac 0
Vic     cmci    cmco    dc 0 ac 0
Iic     0       cmci    dc 0 ac 0

* ----------------------------------------------------------------------------
*  Capacitor array and switches in the PH2 state, code N = 4
* ----------------------------------------------------------------------------
* Units 1 to 4 of the P side sit on VREFP and units 5 to 8 on VREFN, the N
* side the other way round.  The open switches of each bottom plate, the open
* top-plate and reset switches and the closed Cf switches are all present.

Xarray  sump sump sump sump sump sump sump sump sump sump
+ sumn sumn sumn sumn sumn sumn sumn sumn sumn sumn
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 cfp cfp
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 cfn cfn
+ vcm 0 yc_caparray

Xsp1i  botp1 vinp  0    vdd 0 yc_switch_tg
Xsp1p  botp1 vrefp vdd  vdd 0 yc_switch_p
Xsp1n  botp1 vrefn 0    vdd 0 yc_switch_n
Xsp2i  botp2 vinp  0    vdd 0 yc_switch_tg
Xsp2p  botp2 vrefp vdd  vdd 0 yc_switch_p
Xsp2n  botp2 vrefn 0    vdd 0 yc_switch_n
Xsp3i  botp3 vinp  0    vdd 0 yc_switch_tg
Xsp3p  botp3 vrefp vdd  vdd 0 yc_switch_p
Xsp3n  botp3 vrefn 0    vdd 0 yc_switch_n
Xsp4i  botp4 vinp  0    vdd 0 yc_switch_tg
Xsp4p  botp4 vrefp vdd  vdd 0 yc_switch_p
Xsp4n  botp4 vrefn 0    vdd 0 yc_switch_n
Xsp5i  botp5 vinp  0    vdd 0 yc_switch_tg
Xsp5p  botp5 vrefp 0    vdd 0 yc_switch_p
Xsp5n  botp5 vrefn vdd  vdd 0 yc_switch_n
Xsp6i  botp6 vinp  0    vdd 0 yc_switch_tg
Xsp6p  botp6 vrefp 0    vdd 0 yc_switch_p
Xsp6n  botp6 vrefn vdd  vdd 0 yc_switch_n
Xsp7i  botp7 vinp  0    vdd 0 yc_switch_tg
Xsp7p  botp7 vrefp 0    vdd 0 yc_switch_p
Xsp7n  botp7 vrefn vdd  vdd 0 yc_switch_n
Xsp8i  botp8 vinp  0    vdd 0 yc_switch_tg
Xsp8p  botp8 vrefp 0    vdd 0 yc_switch_p
Xsp8n  botp8 vrefn vdd  vdd 0 yc_switch_n
Xsn1i  botn1 vinn  0    vdd 0 yc_switch_tg
Xsn1p  botn1 vrefp 0    vdd 0 yc_switch_p
Xsn1n  botn1 vrefn vdd  vdd 0 yc_switch_n
Xsn2i  botn2 vinn  0    vdd 0 yc_switch_tg
Xsn2p  botn2 vrefp 0    vdd 0 yc_switch_p
Xsn2n  botn2 vrefn vdd  vdd 0 yc_switch_n
Xsn3i  botn3 vinn  0    vdd 0 yc_switch_tg
Xsn3p  botn3 vrefp 0    vdd 0 yc_switch_p
Xsn3n  botn3 vrefn vdd  vdd 0 yc_switch_n
Xsn4i  botn4 vinn  0    vdd 0 yc_switch_tg
Xsn4p  botn4 vrefp 0    vdd 0 yc_switch_p
Xsn4n  botn4 vrefn vdd  vdd 0 yc_switch_n
Xsn5i  botn5 vinn  0    vdd 0 yc_switch_tg
Xsn5p  botn5 vrefp vdd  vdd 0 yc_switch_p
Xsn5n  botn5 vrefn 0    vdd 0 yc_switch_n
Xsn6i  botn6 vinn  0    vdd 0 yc_switch_tg
Xsn6p  botn6 vrefp vdd  vdd 0 yc_switch_p
Xsn6n  botn6 vrefn 0    vdd 0 yc_switch_n
Xsn7i  botn7 vinn  0    vdd 0 yc_switch_tg
Xsn7p  botn7 vrefp vdd  vdd 0 yc_switch_p
Xsn7n  botn7 vrefn 0    vdd 0 yc_switch_n
Xsn8i  botn8 vinn  0    vdd 0 yc_switch_tg
Xsn8p  botn8 vrefp vdd  vdd 0 yc_switch_p
Xsn8n  botn8 vrefn 0    vdd 0 yc_switch_n

Xcfp    cfp     bp      vdd  vdd 0 yc_switch_tg
Xcfn    cfn     bn      vdd  vdd 0 yc_switch_tg
Xcrp    cfp     vcm     0    vdd 0 yc_switch_n
Xcrn    cfn     vcm     0    vdd 0 yc_switch_n
Xtopp   sump    vcmi    0    vdd 0 yc_switch_ntop
Xtopn   sumn    vcmi    0    vdd 0 yc_switch_ntop
Xorp    bp      vcm     0    vdd 0 yc_switch_n
Xorn    bn      vcm     0    vdd 0 yc_switch_n

Xcmfb   bp bn vcm vbp cmfb 0 vdd vdd 0 yc_cmfb

Cwsp    sump    0       {cwire_sump}
Cwsn    sumn    0       {cwire_sumn}
Cwop    bp      0       {cwire_outp}
Cwon    bn      0       {cwire_outn}
Cwfp    cfp     0       {cwire_cfp}
Cwfn    cfn     0       {cwire_cfn}
Clp     bp      0       0.4p
Cln     bn      0       0.4p

* ----------------------------------------------------------------------------
*  Supplies, references and DC paths
* ----------------------------------------------------------------------------
* The 1 GH paths set the summing nodes to VCMI below the outputs and open
* the loops at AC.  The servo holds CMFB where the output common mode is VCM
* with a gain of only 10, so against the 1.3 pF of the CMFB node its own loop
* gain is 0.2 at 1 kHz and falls as 1/f^2; with a gain of 1000 it reached 20
* at 1 kHz.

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
Vsp     sp      0       dc {vcm}
Rsp     sp      vinp    50
Vsn     sn      0       dc {vcm}
Rsn     sn      vinn    50
Lfbp    bp      fbp     1G
Eshp    sump    fbp     vcmi    vcm     1
Lfbn    bn      fbn     1G
Eshn    sumn    fbn     vcmi    vcm     1
Lcm     cmfb    servo   1G
Bservo  servo   0       v = max(0, min({vdd}, v(vbp) + {kcm} * ((v(bp) + v(bn)) / 2 - v(vcm))))

.nodeset v(bp)=0.6 v(bn)=0.6 v(sump)=0.4 v(sumn)=0.4

.control
set num_threads = 1
set numdgt = 8
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------

op
let vin_cm = (v(sump) + v(sumn)) / 2
let vo1_cm = (v(xota.x1) + v(xota.x2)) / 2
let vrep = v(xota.vref)
let vout_cm = (v(bp) + v(bn)) / 2
let vcmfb = v(cmfb)
print vin_cm vo1_cm vrep vout_cm vcmfb

* ----------------------------------------------------------------------------
*  Loop gains, voltage then current injection for each loop
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = (1 - vb) / vb from the voltage
* run and Ti = -ib / (ib + 1) from the current run, vb and ib taken at the
* loaded node.  tests/cases/loop_probe.sp holds this against an exact break.
* The sweeps fill the plots ac1 to ac6 in this order.

* dm
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 10g
let vb = v(bp) - v(bn)
let tv = (1 - vb) / vb
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 40 1k 10g
let ib = -(i(vip) - i(vin))
let ti = -ib / (ib + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_dm.txt re im
alter iip ac = 0
alter iin ac = 0

* cm
alter vip ac = 0.5
alter vin ac = 0.5
ac dec 40 1k 10g
let vb = v(bp) + v(bn)
let tv = (1 - vb) / vb
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 10g
let ib = -(i(vip) + i(vin))
let ti = -ib / (ib + 1)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_cm.txt re im
alter iip ac = 0
alter iin ac = 0

* cm1
alter vic ac = 1
ac dec 40 1k 10g
let vb = v(cmci)
let tv = (1 - vb) / vb
alter vic ac = 0
alter iic ac = 1
ac dec 40 1k 10g
let ib = -i(vic)
let ti = -ib / (ib + 1)
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_cm1.txt re im
alter iic ac = 0

* ----------------------------------------------------------------------------
*  Loop gains at 1 mHz, for the sign of each loop
* ----------------------------------------------------------------------------
* The 1 GH paths close the bench's DC loops here, so a loop whose gain is
* negative at this point is positive feedback around the operating point.
* These sweeps fill the plots ac7 to ac12.

alter vip ac = 0.5
alter vin ac = -0.5
ac lin 1 1m 1m
let vb = v(bp) - v(bn)
let tv = (1 - vb) / vb
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac lin 1 1m 1m
let ib = -(i(vip) - i(vin))
let ti = -ib / (ib + 1)
let dm_dc = real((ac7.tv * ti - 1) / (ac7.tv + ti + 2))
print dm_dc
alter iip ac = 0
alter iin ac = 0

alter vip ac = 0.5
alter vin ac = 0.5
ac lin 1 1m 1m
let vb = v(bp) + v(bn)
let tv = (1 - vb) / vb
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac lin 1 1m 1m
let ib = -(i(vip) + i(vin))
let ti = -ib / (ib + 1)
let cm_dc = real((ac9.tv * ti - 1) / (ac9.tv + ti + 2))
print cm_dc
alter iip ac = 0
alter iin ac = 0

alter vic ac = 1
ac lin 1 1m 1m
let vb = v(cmci)
let tv = (1 - vb) / vb
alter vic ac = 0
alter iic ac = 1
ac lin 1 1m 1m
let ib = -i(vic)
let ti = -ib / (ib + 1)
let cm1_dc = real((ac11.tv * ti - 1) / (ac11.tv + ti + 2))
print cm1_dc
alter iic ac = 0

.endc

.end
