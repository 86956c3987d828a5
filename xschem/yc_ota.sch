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
C {ota_bias_nref.sym} 0 100 0 0 {name=Xnref}
C {lab_pin.sym} -80 40 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -80 80 0 0 {name=l2 lab=NB}
C {lab_pin.sym} -80 120 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l4 lab=VSS}
C {ota_bias_ncas.sym} 300 100 0 0 {name=Xncas}
C {lab_pin.sym} 220 40 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 220 80 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 220 120 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 220 160 0 0 {name=l8 lab=VSS}
C {ota_bias_nsink.sym} 600 100 0 0 {name=Xnsinkt}
C {lab_pin.sym} 520 20 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 520 60 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 140 0 0 {name=l12 lab=VBT}
C {lab_pin.sym} 520 180 0 0 {name=l13 lab=VSS}
C {ota_bias_nsink.sym} 900 100 0 0 {name=Xnsinkp}
C {lab_pin.sym} 820 20 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 820 60 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 820 140 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 820 180 0 0 {name=l18 lab=VSS}
C {ota_bias_vcpsink.sym} 1200 100 0 0 {name=Xvcpsnk}
C {lab_pin.sym} 1120 40 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 1120 80 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1120 120 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1120 160 0 0 {name=l22 lab=VSS}
C {ota_bias_p.sym} 1500 100 0 0 {name=Xbiaspt}
C {lab_pin.sym} 1420 40 0 0 {name=l23 lab=VBT}
C {lab_pin.sym} 1420 80 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1420 120 0 0 {name=l25 lab=VBT}
C {lab_pin.sym} 1420 160 0 0 {name=l26 lab=VDD}
C {ota_bias_p.sym} 0 400 0 0 {name=Xbiaspn}
C {lab_pin.sym} -80 340 0 0 {name=l27 lab=VBT}
C {lab_pin.sym} -80 380 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -80 420 0 0 {name=l29 lab=VCN}
C {lab_pin.sym} -80 460 0 0 {name=l30 lab=VDD}
C {ota_bias_p.sym} 300 400 0 0 {name=Xbiasp3}
C {lab_pin.sym} 220 340 0 0 {name=l31 lab=VBT}
C {lab_pin.sym} 220 380 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 220 420 0 0 {name=l33 lab=VCN2}
C {lab_pin.sym} 220 460 0 0 {name=l34 lab=VDD}
C {ota_bias_p2.sym} 600 400 0 0 {name=Xbiasp2}
C {lab_pin.sym} 520 320 0 0 {name=l35 lab=VBT}
C {lab_pin.sym} 520 360 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 520 400 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 520 440 0 0 {name=l38 lab=CMT}
C {lab_pin.sym} 520 480 0 0 {name=l39 lab=VDD}
C {ota_vcna.sym} 900 400 0 0 {name=Xvcna}
C {lab_pin.sym} 820 340 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 820 380 0 0 {name=l41 lab=VCNL}
C {lab_pin.sym} 820 420 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 820 460 0 0 {name=l43 lab=VSS}
C {ota_vcnb.sym} 1200 400 0 0 {name=Xvcnb}
C {lab_pin.sym} 1120 340 0 0 {name=l44 lab=VCNL}
C {lab_pin.sym} 1120 380 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1120 420 0 0 {name=l46 lab=VCNL}
C {lab_pin.sym} 1120 460 0 0 {name=l47 lab=VSS}
C {ota_vcn2.sym} 1500 400 0 0 {name=Xvcn2a}
C {lab_pin.sym} 1420 340 0 0 {name=l48 lab=VCN2}
C {lab_pin.sym} 1420 380 0 0 {name=l49 lab=VCNM}
C {lab_pin.sym} 1420 420 0 0 {name=l50 lab=VCN2}
C {lab_pin.sym} 1420 460 0 0 {name=l51 lab=VSS}
C {ota_vcn2.sym} 0 700 0 0 {name=Xvcn2b}
C {lab_pin.sym} -80 640 0 0 {name=l52 lab=VCNM}
C {lab_pin.sym} -80 680 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} -80 720 0 0 {name=l54 lab=VCNM}
C {lab_pin.sym} -80 760 0 0 {name=l55 lab=VSS}
C {ota_vcp.sym} 300 700 0 0 {name=Xvcp}
C {lab_pin.sym} 220 640 0 0 {name=l56 lab=VCP}
C {lab_pin.sym} 220 680 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 220 760 0 0 {name=l59 lab=VDD}
C {ota_rep.sym} 600 700 0 0 {name=Xrep}
C {lab_pin.sym} 520 640 0 0 {name=l60 lab=VREF}
C {lab_pin.sym} 520 680 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 520 720 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} 520 760 0 0 {name=l63 lab=VSS}
C {ota_repp.sym} 900 700 0 0 {name=Xrepp}
C {lab_pin.sym} 820 640 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 820 680 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 720 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 820 760 0 0 {name=l67 lab=VDD}
C {ota_tail.sym} 1200 700 0 0 {name=Xtail}
C {lab_pin.sym} 1120 640 0 0 {name=l68 lab=VBT}
C {lab_pin.sym} 1120 680 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1120 720 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 1120 760 0 0 {name=l71 lab=VDD}
C {ota_pair.sym} 1500 700 0 0 {name=Xpair}
C {lab_pin.sym} 1420 600 0 0 {name=l72 lab=INP}
C {lab_pin.sym} 1420 640 0 0 {name=l73 lab=INN}
C {lab_pin.sym} 1420 680 0 0 {name=l74 lab=X1}
C {lab_pin.sym} 1420 720 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 1420 760 0 0 {name=l76 lab=TAIL}
C {lab_pin.sym} 1420 800 0 0 {name=l77 lab=VDD}
C {ota_load1.sym} 0 1020 0 0 {name=Xload1}
C {lab_pin.sym} -80 920 0 0 {name=l78 lab=CMC_IN}
C {lab_pin.sym} -80 960 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} -80 1000 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -80 1040 0 0 {name=l81 lab=X1}
C {lab_pin.sym} -80 1080 0 0 {name=l82 lab=X2}
C {lab_pin.sym} -80 1120 0 0 {name=l83 lab=VSS}
C {ota_reset.sym} 300 1020 0 0 {name=Xreset}
C {lab_pin.sym} 220 960 0 0 {name=l84 lab=RST}
C {lab_pin.sym} 220 1000 0 0 {name=l85 lab=X1}
C {lab_pin.sym} 220 1040 0 0 {name=l86 lab=X2}
C {lab_pin.sym} 220 1080 0 0 {name=l87 lab=VSS}
C {ota_cmpair.sym} 600 1020 0 0 {name=Xcmpa}
C {lab_pin.sym} 520 920 0 0 {name=l88 lab=X1}
C {lab_pin.sym} 520 960 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 520 1000 0 0 {name=l90 lab=CMD}
C {lab_pin.sym} 520 1040 0 0 {name=l91 lab=CMC_OUT}
C {lab_pin.sym} 520 1080 0 0 {name=l92 lab=CMT}
C {lab_pin.sym} 520 1120 0 0 {name=l93 lab=VDD}
C {ota_cmpair.sym} 900 1020 0 0 {name=Xcmpb}
C {lab_pin.sym} 820 920 0 0 {name=l94 lab=X2}
C {lab_pin.sym} 820 960 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 820 1000 0 0 {name=l96 lab=CMD}
C {lab_pin.sym} 820 1040 0 0 {name=l97 lab=CMC_OUT}
C {lab_pin.sym} 820 1080 0 0 {name=l98 lab=CMT}
C {lab_pin.sym} 820 1120 0 0 {name=l99 lab=VDD}
C {ota_cmload.sym} 1200 1020 0 0 {name=Xcmload}
C {lab_pin.sym} 1120 920 0 0 {name=l100 lab=CMC_OUT}
C {lab_pin.sym} 1120 960 0 0 {name=l101 lab=CMD}
C {lab_pin.sym} 1120 1000 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1120 1040 0 0 {name=l103 lab=CMC_OUT}
C {lab_pin.sym} 1120 1080 0 0 {name=l104 lab=CMD}
C {lab_pin.sym} 1120 1120 0 0 {name=l105 lab=VSS}
C {ota_gain2.sym} 1500 1020 0 0 {name=Xgain2}
C {lab_pin.sym} 1420 900 0 0 {name=l106 lab=X1}
C {lab_pin.sym} 1420 940 0 0 {name=l107 lab=X2}
C {lab_pin.sym} 1420 980 0 0 {name=l108 lab=VCN2}
C {lab_pin.sym} 1420 1020 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 1060 0 0 {name=l110 lab=OUTP}
C {lab_pin.sym} 1420 1100 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 1420 1140 0 0 {name=l112 lab=VSS}
C {ota_load2.sym} 0 1340 0 0 {name=Xload2}
C {lab_pin.sym} -80 1240 0 0 {name=l113 lab=CMFB}
C {lab_pin.sym} -80 1280 0 0 {name=l114 lab=VCP}
C {lab_pin.sym} -80 1320 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} -80 1360 0 0 {name=l116 lab=OUTP}
C {lab_pin.sym} -80 1400 0 0 {name=l117 lab=OUTN}
C {lab_pin.sym} -80 1440 0 0 {name=l118 lab=VDD}
C {ota_null.sym} 300 1340 0 0 {name=Xnull1}
C {lab_pin.sym} 220 1280 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 220 1320 0 0 {name=l120 lab=X1}
C {lab_pin.sym} 220 1360 0 0 {name=l121 lab=R1}
C {lab_pin.sym} 220 1400 0 0 {name=l122 lab=VSS}
C {ota_null.sym} 600 1340 0 0 {name=Xnull2}
C {lab_pin.sym} 520 1280 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 520 1320 0 0 {name=l124 lab=X2}
C {lab_pin.sym} 520 1360 0 0 {name=l125 lab=R2}
C {lab_pin.sym} 520 1400 0 0 {name=l126 lab=VSS}
C {ota_cc.sym} 900 1340 0 0 {name=Xcc1}
C {lab_pin.sym} 820 1300 0 0 {name=l127 lab=R1}
C {lab_pin.sym} 820 1340 0 0 {name=l128 lab=OUTP}
C {lab_pin.sym} 820 1380 0 0 {name=l129 lab=VSS}
C {ota_cc.sym} 1200 1340 0 0 {name=Xcc2}
C {lab_pin.sym} 1120 1300 0 0 {name=l130 lab=R2}
C {lab_pin.sym} 1120 1340 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 1120 1380 0 0 {name=l132 lab=VSS}
C {iopin.sym} -400 1640 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 1680 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 1720 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 1760 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 1800 0 0 {name=p5 lab=CMFB}
C {iopin.sym} -400 1840 0 0 {name=p6 lab=CMC_OUT}
C {iopin.sym} -400 1880 0 0 {name=p7 lab=CMC_IN}
C {iopin.sym} -400 1920 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 1960 0 0 {name=p9 lab=IBIAS}
C {iopin.sym} -400 2000 0 0 {name=p10 lab=RST}
C {iopin.sym} -400 2040 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 2080 0 0 {name=p12 lab=VSS}
