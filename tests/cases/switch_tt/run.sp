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
.param itest = 10u
.param chold = 100f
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
op
let ron_n_ohm = (v(a_n) - v(b_n)) / itest
let ron_ntop_ohm = (v(a_ntop) - v(b_ntop)) / itest
let ron_p_ohm = (v(a_p) - v(b_p)) / itest
let ron_tg_mid_ohm = (v(a_tg) - v(b_tg)) / itest
let ron_cm_low_ohm = (v(a_cm) - v(b_cm)) / itest
print ron_n_ohm ron_ntop_ohm ron_p_ohm ron_tg_mid_ohm ron_cm_low_ohm
show n : gds vgs vds vth
dc vtg 0.35 0.85 0.01
let sweep_tg = (v(a_tg) - v(b_tg)) / itest
print v(a_tg) sweep_tg
dc vcm 0.60 0.75 0.01
let sweep_cm = (v(a_cm) - v(b_cm)) / itest
print v(a_cm) sweep_cm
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
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
