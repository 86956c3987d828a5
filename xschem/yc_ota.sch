v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=========================================
 yc_ota.sch  generated from yc_ota.spice
=========================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_ota.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {ota_bias_nref.sym} 0 0 0 0 {name=Xnref}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=NB}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VSS}
C {ota_bias_ncas.sym} 300 0 0 0 {name=Xncas}
C {lab_pin.sym} 220 -60 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 220 -20 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 220 20 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 220 60 0 0 {name=l8 lab=VSS}
C {ota_bias_nsink.sym} 600 0 0 0 {name=Xnsinkt}
C {lab_pin.sym} 520 -80 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 520 -40 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 40 0 0 {name=l12 lab=VBT}
C {lab_pin.sym} 520 80 0 0 {name=l13 lab=VSS}
C {ota_bias_nsink.sym} 900 0 0 0 {name=Xnsinkp}
C {lab_pin.sym} 820 -80 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 820 -40 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 820 40 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 820 80 0 0 {name=l18 lab=VSS}
C {ota_bias_vcpsink.sym} 1200 0 0 0 {name=Xvcpsnk}
C {lab_pin.sym} 1120 -60 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 1120 -20 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1120 20 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1120 60 0 0 {name=l22 lab=VSS}
C {ota_bias_p.sym} 1500 0 0 0 {name=Xbiaspt}
C {lab_pin.sym} 1420 -60 0 0 {name=l23 lab=VBT}
C {lab_pin.sym} 1420 -20 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1420 20 0 0 {name=l25 lab=VBT}
C {lab_pin.sym} 1420 60 0 0 {name=l26 lab=VDD}
C {ota_bias_p.sym} 0 300 0 0 {name=Xbiaspn}
C {lab_pin.sym} -80 240 0 0 {name=l27 lab=VBT}
C {lab_pin.sym} -80 280 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -80 320 0 0 {name=l29 lab=VCN}
C {lab_pin.sym} -80 360 0 0 {name=l30 lab=VDD}
C {ota_bias_p.sym} 300 300 0 0 {name=Xbiasp3}
C {lab_pin.sym} 220 240 0 0 {name=l31 lab=VBT}
C {lab_pin.sym} 220 280 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l33 lab=VCN2}
C {lab_pin.sym} 220 360 0 0 {name=l34 lab=VDD}
C {ota_bias_p2.sym} 600 300 0 0 {name=Xbiasp2}
C {lab_pin.sym} 520 220 0 0 {name=l35 lab=VBT}
C {lab_pin.sym} 520 260 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 520 300 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 520 340 0 0 {name=l38 lab=CMT}
C {lab_pin.sym} 520 380 0 0 {name=l39 lab=VDD}
C {ota_vcna.sym} 900 300 0 0 {name=Xvcna}
C {lab_pin.sym} 820 240 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 820 280 0 0 {name=l41 lab=VCNL}
C {lab_pin.sym} 820 320 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 820 360 0 0 {name=l43 lab=VSS}
C {ota_vcnb.sym} 1200 300 0 0 {name=Xvcnb}
C {lab_pin.sym} 1120 240 0 0 {name=l44 lab=VCNL}
C {lab_pin.sym} 1120 280 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1120 320 0 0 {name=l46 lab=VCNL}
C {lab_pin.sym} 1120 360 0 0 {name=l47 lab=VSS}
C {ota_vcn2.sym} 1500 300 0 0 {name=Xvcn2a}
C {lab_pin.sym} 1420 240 0 0 {name=l48 lab=VCN2}
C {lab_pin.sym} 1420 280 0 0 {name=l49 lab=VCNM}
C {lab_pin.sym} 1420 320 0 0 {name=l50 lab=VCN2}
C {lab_pin.sym} 1420 360 0 0 {name=l51 lab=VSS}
C {ota_vcn2.sym} 0 600 0 0 {name=Xvcn2b}
C {lab_pin.sym} -80 540 0 0 {name=l52 lab=VCNM}
C {lab_pin.sym} -80 580 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} -80 620 0 0 {name=l54 lab=VCNM}
C {lab_pin.sym} -80 660 0 0 {name=l55 lab=VSS}
C {ota_vcp.sym} 300 600 0 0 {name=Xvcp}
C {lab_pin.sym} 220 540 0 0 {name=l56 lab=VCP}
C {lab_pin.sym} 220 580 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 220 620 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 220 660 0 0 {name=l59 lab=VDD}
C {ota_rep.sym} 600 600 0 0 {name=Xrep}
C {lab_pin.sym} 520 540 0 0 {name=l60 lab=VREF}
C {lab_pin.sym} 520 580 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 520 620 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} 520 660 0 0 {name=l63 lab=VSS}
C {ota_repp.sym} 900 600 0 0 {name=Xrepp}
C {lab_pin.sym} 820 540 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 820 580 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 620 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 820 660 0 0 {name=l67 lab=VDD}
C {ota_tail.sym} 1200 600 0 0 {name=Xtail}
C {lab_pin.sym} 1120 540 0 0 {name=l68 lab=VBT}
C {lab_pin.sym} 1120 580 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1120 620 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 1120 660 0 0 {name=l71 lab=VDD}
C {ota_pair.sym} 1500 600 0 0 {name=Xpair}
C {lab_pin.sym} 1420 500 0 0 {name=l72 lab=INP}
C {lab_pin.sym} 1420 540 0 0 {name=l73 lab=INN}
C {lab_pin.sym} 1420 580 0 0 {name=l74 lab=X1}
C {lab_pin.sym} 1420 620 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 1420 660 0 0 {name=l76 lab=TAIL}
C {lab_pin.sym} 1420 700 0 0 {name=l77 lab=VDD}
C {ota_load1.sym} 0 900 0 0 {name=Xload1}
C {lab_pin.sym} -80 800 0 0 {name=l78 lab=CMC_IN}
C {lab_pin.sym} -80 840 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} -80 880 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -80 920 0 0 {name=l81 lab=X1}
C {lab_pin.sym} -80 960 0 0 {name=l82 lab=X2}
C {lab_pin.sym} -80 1000 0 0 {name=l83 lab=VSS}
C {ota_cmpair.sym} 300 900 0 0 {name=Xcmpa}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=X1}
C {lab_pin.sym} 220 840 0 0 {name=l85 lab=VREF}
C {lab_pin.sym} 220 880 0 0 {name=l86 lab=CMD}
C {lab_pin.sym} 220 920 0 0 {name=l87 lab=CMC_OUT}
C {lab_pin.sym} 220 960 0 0 {name=l88 lab=CMT}
C {lab_pin.sym} 220 1000 0 0 {name=l89 lab=VDD}
C {ota_cmpair.sym} 600 900 0 0 {name=Xcmpb}
C {lab_pin.sym} 520 800 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 520 840 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 520 880 0 0 {name=l92 lab=CMD}
C {lab_pin.sym} 520 920 0 0 {name=l93 lab=CMC_OUT}
C {lab_pin.sym} 520 960 0 0 {name=l94 lab=CMT}
C {lab_pin.sym} 520 1000 0 0 {name=l95 lab=VDD}
C {ota_cmload.sym} 900 900 0 0 {name=Xcmload}
C {lab_pin.sym} 820 800 0 0 {name=l96 lab=CMC_OUT}
C {lab_pin.sym} 820 840 0 0 {name=l97 lab=CMD}
C {lab_pin.sym} 820 880 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 820 920 0 0 {name=l99 lab=CMC_OUT}
C {lab_pin.sym} 820 960 0 0 {name=l100 lab=CMD}
C {lab_pin.sym} 820 1000 0 0 {name=l101 lab=VSS}
C {ota_gain2.sym} 1200 900 0 0 {name=Xgain2}
C {lab_pin.sym} 1120 780 0 0 {name=l102 lab=X1}
C {lab_pin.sym} 1120 820 0 0 {name=l103 lab=X2}
C {lab_pin.sym} 1120 860 0 0 {name=l104 lab=VCN2}
C {lab_pin.sym} 1120 900 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1120 940 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 1120 980 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 1120 1020 0 0 {name=l108 lab=VSS}
C {ota_load2.sym} 1500 900 0 0 {name=Xload2}
C {lab_pin.sym} 1420 800 0 0 {name=l109 lab=CMFB}
C {lab_pin.sym} 1420 840 0 0 {name=l110 lab=VCP}
C {lab_pin.sym} 1420 880 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1420 920 0 0 {name=l112 lab=OUTP}
C {lab_pin.sym} 1420 960 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 1420 1000 0 0 {name=l114 lab=VDD}
C {ota_null.sym} 0 1200 0 0 {name=Xnull1}
C {lab_pin.sym} -80 1140 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} -80 1180 0 0 {name=l116 lab=X1}
C {lab_pin.sym} -80 1220 0 0 {name=l117 lab=R1}
C {lab_pin.sym} -80 1260 0 0 {name=l118 lab=VSS}
C {ota_null.sym} 300 1200 0 0 {name=Xnull2}
C {lab_pin.sym} 220 1140 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 220 1180 0 0 {name=l120 lab=X2}
C {lab_pin.sym} 220 1220 0 0 {name=l121 lab=R2}
C {lab_pin.sym} 220 1260 0 0 {name=l122 lab=VSS}
C {ota_cc.sym} 600 1200 0 0 {name=Xcc1}
C {lab_pin.sym} 520 1160 0 0 {name=l123 lab=R1}
C {lab_pin.sym} 520 1200 0 0 {name=l124 lab=OUTP}
C {lab_pin.sym} 520 1240 0 0 {name=l125 lab=VSS}
C {ota_cc.sym} 900 1200 0 0 {name=Xcc2}
C {lab_pin.sym} 820 1160 0 0 {name=l126 lab=R2}
C {lab_pin.sym} 820 1200 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 820 1240 0 0 {name=l128 lab=VSS}
C {iopin.sym} -400 1600 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 1640 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 1680 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 1720 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 1760 0 0 {name=p5 lab=CMFB}
C {iopin.sym} -400 1800 0 0 {name=p6 lab=CMC_OUT}
C {iopin.sym} -400 1840 0 0 {name=p7 lab=CMC_IN}
C {iopin.sym} -400 1880 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 1920 0 0 {name=p9 lab=IBIAS}
C {iopin.sym} -400 1960 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 2000 0 0 {name=p11 lab=VSS}
