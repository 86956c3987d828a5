* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
.include cells.spice
.param vcmi  = 0.40
.param vcm   = 0.60
.param vrefp = 0.85
.param vrefn = 0.35
.param kcm   = 10
.param cwire_sump = 48.0f
.param cwire_sumn = 52.3f
.param cwire_outp = 109.8f
.param cwire_outn = 146.6f
.param cwire_cfp  = 56.0f
.param cwire_cfn  = 52.4f
Xota    sumn sump ap an cmfb cmco cmci vbp ibias 0 vdd 0 yc_ota
Vip     bp      ap      dc 0 ac 0
Vin     bn      an      dc 0 ac 0
Iip     0       bp      dc 0 ac 0
Iin     0       bn      dc 0 ac 0
Vic     cmci    cmco    dc 0 ac 0
Iic     0       cmci    dc 0 ac 0
Xarray  sump sump sump sump sump sump sump sump sump sump  sumn sumn sumn sumn sumn sumn sumn sumn sumn sumn  botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 cfp cfp  botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 cfn cfn  vcm 0 yc_caparray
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
op
let vin_cm = (v(sump) + v(sumn)) / 2
let vo1_cm = (v(xota.x1) + v(xota.x2)) / 2
let vrep = v(xota.vref)
let vout_cm = (v(bp) + v(bn)) / 2
let vcmfb = v(cmfb)
print vin_cm vo1_cm vrep vout_cm vcmfb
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
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
