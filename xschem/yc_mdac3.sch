v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=============================================
 yc_mdac3.sch  generated from yc_mdac3.spice
=============================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_mdac3.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {yc_caparray.sym} 0 220 0 0 {name=Xarray}
C {lab_pin.sym} -100 200 0 0 {name=l1 lab=SUMP,SUMP,SUMP,SUMP,SUMP,SUMP,SUMP,SUMP,SUMP,SUMP}
C {lab_pin.sym} -100 240 0 0 {name=l2 lab=SUMN,SUMN,SUMN,SUMN,SUMN,SUMN,SUMN,SUMN,SUMN,SUMN}
C {lab_pin.sym} 100 200 0 0 {name=l3 lab=BP1,BP2,BP3,BP4,BP5,BP6,BP7,BP8,CFP,CFP}
C {lab_pin.sym} 100 240 0 0 {name=l4 lab=BN1,BN2,BN3,BN4,BN5,BN6,BN7,BN8,CFN,CFN}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 20 300 0 0 {name=l6 lab=PH2}
C {yc_ota.sym} 300 220 0 0 {name=Xota}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=SUMN}
C {lab_pin.sym} 220 40 0 0 {name=l8 lab=SUMP}
C {lab_pin.sym} 220 80 0 0 {name=l9 lab=VOUTP}
C {lab_pin.sym} 220 120 0 0 {name=l10 lab=VOUTN}
C {lab_pin.sym} 220 160 0 0 {name=l11 lab=CMFB}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=CMC}
C {lab_pin.sym} 220 240 0 0 {name=l13 lab=CMC}
C {lab_pin.sym} 220 280 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 320 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 220 360 0 0 {name=l16 lab=PH1}
C {lab_pin.sym} 220 400 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 440 0 0 {name=l18 lab=VSS}
C {yc_cmfb.sym} 600 220 0 0 {name=Xcmfb}
C {lab_pin.sym} 520 60 0 0 {name=l19 lab=VOUTP}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=VOUTN}
C {lab_pin.sym} 520 140 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 520 180 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 520 220 0 0 {name=l23 lab=CMFB}
C {lab_pin.sym} 520 260 0 0 {name=l24 lab=PH1}
C {lab_pin.sym} 520 300 0 0 {name=l25 lab=PH2}
C {lab_pin.sym} 520 340 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 520 380 0 0 {name=l27 lab=VSS}
C {yc_switch_tg.sym} 900 220 0 0 {name=Xcfp}
C {lab_pin.sym} 820 140 0 0 {name=l28 lab=CFP}
C {lab_pin.sym} 820 180 0 0 {name=l29 lab=VOUTP}
C {lab_pin.sym} 820 220 0 0 {name=l30 lab=PH2}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VSS}
C {yc_switch_n.sym} 1200 220 0 0 {name=Xcrp}
C {lab_pin.sym} 1120 140 0 0 {name=l33 lab=CFP}
C {lab_pin.sym} 1120 180 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 1120 220 0 0 {name=l35 lab=PH1}
C {lab_pin.sym} 1120 260 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1120 300 0 0 {name=l37 lab=VSS}
C {yc_switch_n.sym} 1500 220 0 0 {name=Xorp}
C {lab_pin.sym} 1420 140 0 0 {name=l38 lab=VOUTP}
C {lab_pin.sym} 1420 180 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 1420 220 0 0 {name=l40 lab=PH1}
C {lab_pin.sym} 1420 260 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=VSS}
C {yc_switch_ntop.sym} 0 640 0 0 {name=Xtopp}
C {lab_pin.sym} -80 560 0 0 {name=l43 lab=SUMP}
C {lab_pin.sym} -80 600 0 0 {name=l44 lab=VCMI}
C {lab_pin.sym} -80 640 0 0 {name=l45 lab=PH1E}
C {lab_pin.sym} -80 680 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -80 720 0 0 {name=l47 lab=VSS}
C {yc_switch_tg.sym} 300 640 0 0 {name=Xcfn}
C {lab_pin.sym} 220 560 0 0 {name=l48 lab=CFN}
C {lab_pin.sym} 220 600 0 0 {name=l49 lab=VOUTN}
C {lab_pin.sym} 220 640 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 220 680 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l52 lab=VSS}
C {yc_switch_n.sym} 600 640 0 0 {name=Xcrn}
C {lab_pin.sym} 520 560 0 0 {name=l53 lab=CFN}
C {lab_pin.sym} 520 600 0 0 {name=l54 lab=VCM}
C {lab_pin.sym} 520 640 0 0 {name=l55 lab=PH1}
C {lab_pin.sym} 520 680 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 520 720 0 0 {name=l57 lab=VSS}
C {yc_switch_n.sym} 900 640 0 0 {name=Xorn}
C {lab_pin.sym} 820 560 0 0 {name=l58 lab=VOUTN}
C {lab_pin.sym} 820 600 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=PH1}
C {lab_pin.sym} 820 680 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 820 720 0 0 {name=l62 lab=VSS}
C {yc_switch_ntop.sym} 1200 640 0 0 {name=Xtopn}
C {lab_pin.sym} 1120 560 0 0 {name=l63 lab=SUMN}
C {lab_pin.sym} 1120 600 0 0 {name=l64 lab=VCMI}
C {lab_pin.sym} 1120 640 0 0 {name=l65 lab=PH1E}
C {lab_pin.sym} 1120 680 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1120 720 0 0 {name=l67 lab=VSS}
C {yc_gate_inv.sym} 1500 640 0 0 {name=XgPcal}
C {lab_pin.sym} 1420 580 0 0 {name=l68 lab=CAL}
C {lab_pin.sym} 1420 620 0 0 {name=l69 lab=CALBP}
C {lab_pin.sym} 1420 660 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1420 700 0 0 {name=l71 lab=VSS}
C {yc_gate_inv.sym} 0 940 0 0 {name=XgPph1}
C {lab_pin.sym} -80 880 0 0 {name=l72 lab=PH1}
C {lab_pin.sym} -80 920 0 0 {name=l73 lab=PH1BP}
C {lab_pin.sym} -80 960 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -80 1000 0 0 {name=l75 lab=VSS}
C {yc_gate_nor2.sym} 300 940 0 0 {name=XgPsmp}
C {lab_pin.sym} 220 860 0 0 {name=l76 lab=PH1BP}
C {lab_pin.sym} 220 900 0 0 {name=l77 lab=CAL}
C {lab_pin.sym} 220 940 0 0 {name=l78 lab=SMPP}
C {lab_pin.sym} 220 980 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 220 1020 0 0 {name=l80 lab=VSS}
C {yc_gate_nor2.sym} 600 940 0 0 {name=XgPpc}
C {lab_pin.sym} 520 860 0 0 {name=l81 lab=PH1BP}
C {lab_pin.sym} 520 900 0 0 {name=l82 lab=CALBP}
C {lab_pin.sym} 520 940 0 0 {name=l83 lab=PCP}
C {lab_pin.sym} 520 980 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 520 1020 0 0 {name=l85 lab=VSS}
C {yc_gate_nor2.sym} 900 940 0 0 {name=XgPamp}
C {lab_pin.sym} 820 860 0 0 {name=l86 lab=PH2}
C {lab_pin.sym} 820 900 0 0 {name=l87 lab=PCP}
C {lab_pin.sym} 820 940 0 0 {name=l88 lab=AMPBP}
C {lab_pin.sym} 820 980 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 820 1020 0 0 {name=l90 lab=VSS}
C {yc_gate_inv.sym} 1200 940 0 0 {name=XgP1i}
C {lab_pin.sym} 1120 880 0 0 {name=l91 lab=D1}
C {lab_pin.sym} 1120 920 0 0 {name=l92 lab=DBP1}
C {lab_pin.sym} 1120 960 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1120 1000 0 0 {name=l94 lab=VSS}
C {yc_gate_nor2.sym} 1500 940 0 0 {name=XgP1h}
C {lab_pin.sym} 1420 860 0 0 {name=l95 lab=DBP1}
C {lab_pin.sym} 1420 900 0 0 {name=l96 lab=AMPBP}
C {lab_pin.sym} 1420 940 0 0 {name=l97 lab=HIP1}
C {lab_pin.sym} 1420 980 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1420 1020 0 0 {name=l99 lab=VSS}
C {yc_gate_nor2.sym} 0 1240 0 0 {name=XgP1l}
C {lab_pin.sym} -80 1160 0 0 {name=l100 lab=D1}
C {lab_pin.sym} -80 1200 0 0 {name=l101 lab=AMPBP}
C {lab_pin.sym} -80 1240 0 0 {name=l102 lab=LOP1}
C {lab_pin.sym} -80 1280 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -80 1320 0 0 {name=l104 lab=VSS}
C {yc_gate_inv.sym} 300 1240 0 0 {name=XgP2i}
C {lab_pin.sym} 220 1180 0 0 {name=l105 lab=D2}
C {lab_pin.sym} 220 1220 0 0 {name=l106 lab=DBP2}
C {lab_pin.sym} 220 1260 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 220 1300 0 0 {name=l108 lab=VSS}
C {yc_gate_nor2.sym} 600 1240 0 0 {name=XgP2h}
C {lab_pin.sym} 520 1160 0 0 {name=l109 lab=DBP2}
C {lab_pin.sym} 520 1200 0 0 {name=l110 lab=AMPBP}
C {lab_pin.sym} 520 1240 0 0 {name=l111 lab=HIP2}
C {lab_pin.sym} 520 1280 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 520 1320 0 0 {name=l113 lab=VSS}
C {yc_gate_nor2.sym} 900 1240 0 0 {name=XgP2l}
C {lab_pin.sym} 820 1160 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 820 1200 0 0 {name=l115 lab=AMPBP}
C {lab_pin.sym} 820 1240 0 0 {name=l116 lab=LOP2}
C {lab_pin.sym} 820 1280 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 820 1320 0 0 {name=l118 lab=VSS}
C {yc_gate_inv.sym} 1200 1240 0 0 {name=XgP3i}
C {lab_pin.sym} 1120 1180 0 0 {name=l119 lab=D3}
C {lab_pin.sym} 1120 1220 0 0 {name=l120 lab=DBP3}
C {lab_pin.sym} 1120 1260 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1120 1300 0 0 {name=l122 lab=VSS}
C {yc_gate_nor2.sym} 1500 1240 0 0 {name=XgP3h}
C {lab_pin.sym} 1420 1160 0 0 {name=l123 lab=DBP3}
C {lab_pin.sym} 1420 1200 0 0 {name=l124 lab=AMPBP}
C {lab_pin.sym} 1420 1240 0 0 {name=l125 lab=HIP3}
C {lab_pin.sym} 1420 1280 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1420 1320 0 0 {name=l127 lab=VSS}
C {yc_gate_nor2.sym} 0 1540 0 0 {name=XgP3l}
C {lab_pin.sym} -80 1460 0 0 {name=l128 lab=D3}
C {lab_pin.sym} -80 1500 0 0 {name=l129 lab=AMPBP}
C {lab_pin.sym} -80 1540 0 0 {name=l130 lab=LOP3}
C {lab_pin.sym} -80 1580 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} -80 1620 0 0 {name=l132 lab=VSS}
C {yc_gate_inv.sym} 300 1540 0 0 {name=XgP4i}
C {lab_pin.sym} 220 1480 0 0 {name=l133 lab=D4}
C {lab_pin.sym} 220 1520 0 0 {name=l134 lab=DBP4}
C {lab_pin.sym} 220 1560 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l136 lab=VSS}
C {yc_gate_nor2.sym} 600 1540 0 0 {name=XgP4h}
C {lab_pin.sym} 520 1460 0 0 {name=l137 lab=DBP4}
C {lab_pin.sym} 520 1500 0 0 {name=l138 lab=AMPBP}
C {lab_pin.sym} 520 1540 0 0 {name=l139 lab=HIP4}
C {lab_pin.sym} 520 1580 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 520 1620 0 0 {name=l141 lab=VSS}
C {yc_gate_nor2.sym} 900 1540 0 0 {name=XgP4l}
C {lab_pin.sym} 820 1460 0 0 {name=l142 lab=D4}
C {lab_pin.sym} 820 1500 0 0 {name=l143 lab=AMPBP}
C {lab_pin.sym} 820 1540 0 0 {name=l144 lab=LOP4}
C {lab_pin.sym} 820 1580 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 820 1620 0 0 {name=l146 lab=VSS}
C {yc_gate_inv.sym} 1200 1540 0 0 {name=XgP5i}
C {lab_pin.sym} 1120 1480 0 0 {name=l147 lab=D5}
C {lab_pin.sym} 1120 1520 0 0 {name=l148 lab=DBP5}
C {lab_pin.sym} 1120 1560 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1120 1600 0 0 {name=l150 lab=VSS}
C {yc_gate_nor2.sym} 1500 1540 0 0 {name=XgP5h}
C {lab_pin.sym} 1420 1460 0 0 {name=l151 lab=DBP5}
C {lab_pin.sym} 1420 1500 0 0 {name=l152 lab=AMPBP}
C {lab_pin.sym} 1420 1540 0 0 {name=l153 lab=HIP5}
C {lab_pin.sym} 1420 1580 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1420 1620 0 0 {name=l155 lab=VSS}
C {yc_gate_nor2.sym} 0 1840 0 0 {name=XgP5l}
C {lab_pin.sym} -80 1760 0 0 {name=l156 lab=D5}
C {lab_pin.sym} -80 1800 0 0 {name=l157 lab=AMPBP}
C {lab_pin.sym} -80 1840 0 0 {name=l158 lab=LOP5}
C {lab_pin.sym} -80 1880 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} -80 1920 0 0 {name=l160 lab=VSS}
C {yc_gate_inv.sym} 300 1840 0 0 {name=XgP6i}
C {lab_pin.sym} 220 1780 0 0 {name=l161 lab=D6}
C {lab_pin.sym} 220 1820 0 0 {name=l162 lab=DBP6}
C {lab_pin.sym} 220 1860 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 220 1900 0 0 {name=l164 lab=VSS}
C {yc_gate_nor2.sym} 600 1840 0 0 {name=XgP6h}
C {lab_pin.sym} 520 1760 0 0 {name=l165 lab=DBP6}
C {lab_pin.sym} 520 1800 0 0 {name=l166 lab=AMPBP}
C {lab_pin.sym} 520 1840 0 0 {name=l167 lab=HIP6}
C {lab_pin.sym} 520 1880 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 520 1920 0 0 {name=l169 lab=VSS}
C {yc_gate_nor2.sym} 900 1840 0 0 {name=XgP6l}
C {lab_pin.sym} 820 1760 0 0 {name=l170 lab=D6}
C {lab_pin.sym} 820 1800 0 0 {name=l171 lab=AMPBP}
C {lab_pin.sym} 820 1840 0 0 {name=l172 lab=LOP6}
C {lab_pin.sym} 820 1880 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l174 lab=VSS}
C {yc_gate_inv.sym} 1200 1840 0 0 {name=XgP7i}
C {lab_pin.sym} 1120 1780 0 0 {name=l175 lab=D7}
C {lab_pin.sym} 1120 1820 0 0 {name=l176 lab=DBP7}
C {lab_pin.sym} 1120 1860 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1120 1900 0 0 {name=l178 lab=VSS}
C {yc_gate_nor2.sym} 1500 1840 0 0 {name=XgP7h}
C {lab_pin.sym} 1420 1760 0 0 {name=l179 lab=DBP7}
C {lab_pin.sym} 1420 1800 0 0 {name=l180 lab=AMPBP}
C {lab_pin.sym} 1420 1840 0 0 {name=l181 lab=HIP7}
C {lab_pin.sym} 1420 1880 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1420 1920 0 0 {name=l183 lab=VSS}
C {yc_gate_nor2.sym} 0 2140 0 0 {name=XgP7l}
C {lab_pin.sym} -80 2060 0 0 {name=l184 lab=D7}
C {lab_pin.sym} -80 2100 0 0 {name=l185 lab=AMPBP}
C {lab_pin.sym} -80 2140 0 0 {name=l186 lab=LOP7}
C {lab_pin.sym} -80 2180 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} -80 2220 0 0 {name=l188 lab=VSS}
C {yc_gate_inv.sym} 300 2140 0 0 {name=XgP8i}
C {lab_pin.sym} 220 2080 0 0 {name=l189 lab=D8}
C {lab_pin.sym} 220 2120 0 0 {name=l190 lab=DBP8}
C {lab_pin.sym} 220 2160 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 220 2200 0 0 {name=l192 lab=VSS}
C {yc_gate_nor2.sym} 600 2140 0 0 {name=XgP8h}
C {lab_pin.sym} 520 2060 0 0 {name=l193 lab=DBP8}
C {lab_pin.sym} 520 2100 0 0 {name=l194 lab=AMPBP}
C {lab_pin.sym} 520 2140 0 0 {name=l195 lab=HIP8}
C {lab_pin.sym} 520 2180 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 520 2220 0 0 {name=l197 lab=VSS}
C {yc_gate_nor2.sym} 900 2140 0 0 {name=XgP8l}
C {lab_pin.sym} 820 2060 0 0 {name=l198 lab=D8}
C {lab_pin.sym} 820 2100 0 0 {name=l199 lab=AMPBP}
C {lab_pin.sym} 820 2140 0 0 {name=l200 lab=LOP8}
C {lab_pin.sym} 820 2180 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 820 2220 0 0 {name=l202 lab=VSS}
C {yc_gate_inv.sym} 1200 2140 0 0 {name=XgNcal}
C {lab_pin.sym} 1120 2080 0 0 {name=l203 lab=CAL}
C {lab_pin.sym} 1120 2120 0 0 {name=l204 lab=CALBN}
C {lab_pin.sym} 1120 2160 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1120 2200 0 0 {name=l206 lab=VSS}
C {yc_gate_inv.sym} 1500 2140 0 0 {name=XgNph1}
C {lab_pin.sym} 1420 2080 0 0 {name=l207 lab=PH1}
C {lab_pin.sym} 1420 2120 0 0 {name=l208 lab=PH1BN}
C {lab_pin.sym} 1420 2160 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l210 lab=VSS}
C {yc_gate_nor2.sym} 0 2440 0 0 {name=XgNsmp}
C {lab_pin.sym} -80 2360 0 0 {name=l211 lab=PH1BN}
C {lab_pin.sym} -80 2400 0 0 {name=l212 lab=CAL}
C {lab_pin.sym} -80 2440 0 0 {name=l213 lab=SMPN}
C {lab_pin.sym} -80 2480 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} -80 2520 0 0 {name=l215 lab=VSS}
C {yc_gate_nor2.sym} 300 2440 0 0 {name=XgNpc}
C {lab_pin.sym} 220 2360 0 0 {name=l216 lab=PH1BN}
C {lab_pin.sym} 220 2400 0 0 {name=l217 lab=CALBN}
C {lab_pin.sym} 220 2440 0 0 {name=l218 lab=PCN}
C {lab_pin.sym} 220 2480 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 220 2520 0 0 {name=l220 lab=VSS}
C {yc_gate_nor2.sym} 600 2440 0 0 {name=XgNamp}
C {lab_pin.sym} 520 2360 0 0 {name=l221 lab=PH2}
C {lab_pin.sym} 520 2400 0 0 {name=l222 lab=PCN}
C {lab_pin.sym} 520 2440 0 0 {name=l223 lab=AMPBN}
C {lab_pin.sym} 520 2480 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 520 2520 0 0 {name=l225 lab=VSS}
C {yc_gate_inv.sym} 900 2440 0 0 {name=XgN1i}
C {lab_pin.sym} 820 2380 0 0 {name=l226 lab=D1}
C {lab_pin.sym} 820 2420 0 0 {name=l227 lab=DBN1}
C {lab_pin.sym} 820 2460 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 820 2500 0 0 {name=l229 lab=VSS}
C {yc_gate_nor2.sym} 1200 2440 0 0 {name=XgN1h}
C {lab_pin.sym} 1120 2360 0 0 {name=l230 lab=DBN1}
C {lab_pin.sym} 1120 2400 0 0 {name=l231 lab=AMPBN}
C {lab_pin.sym} 1120 2440 0 0 {name=l232 lab=HIN1}
C {lab_pin.sym} 1120 2480 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1120 2520 0 0 {name=l234 lab=VSS}
C {yc_gate_nor2.sym} 1500 2440 0 0 {name=XgN1l}
C {lab_pin.sym} 1420 2360 0 0 {name=l235 lab=D1}
C {lab_pin.sym} 1420 2400 0 0 {name=l236 lab=AMPBN}
C {lab_pin.sym} 1420 2440 0 0 {name=l237 lab=LON1}
C {lab_pin.sym} 1420 2480 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 1420 2520 0 0 {name=l239 lab=VSS}
C {yc_gate_inv.sym} 0 2740 0 0 {name=XgN2i}
C {lab_pin.sym} -80 2680 0 0 {name=l240 lab=D2}
C {lab_pin.sym} -80 2720 0 0 {name=l241 lab=DBN2}
C {lab_pin.sym} -80 2760 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} -80 2800 0 0 {name=l243 lab=VSS}
C {yc_gate_nor2.sym} 300 2740 0 0 {name=XgN2h}
C {lab_pin.sym} 220 2660 0 0 {name=l244 lab=DBN2}
C {lab_pin.sym} 220 2700 0 0 {name=l245 lab=AMPBN}
C {lab_pin.sym} 220 2740 0 0 {name=l246 lab=HIN2}
C {lab_pin.sym} 220 2780 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 220 2820 0 0 {name=l248 lab=VSS}
C {yc_gate_nor2.sym} 600 2740 0 0 {name=XgN2l}
C {lab_pin.sym} 520 2660 0 0 {name=l249 lab=D2}
C {lab_pin.sym} 520 2700 0 0 {name=l250 lab=AMPBN}
C {lab_pin.sym} 520 2740 0 0 {name=l251 lab=LON2}
C {lab_pin.sym} 520 2780 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 520 2820 0 0 {name=l253 lab=VSS}
C {yc_gate_inv.sym} 900 2740 0 0 {name=XgN3i}
C {lab_pin.sym} 820 2680 0 0 {name=l254 lab=D3}
C {lab_pin.sym} 820 2720 0 0 {name=l255 lab=DBN3}
C {lab_pin.sym} 820 2760 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 820 2800 0 0 {name=l257 lab=VSS}
C {yc_gate_nor2.sym} 1200 2740 0 0 {name=XgN3h}
C {lab_pin.sym} 1120 2660 0 0 {name=l258 lab=DBN3}
C {lab_pin.sym} 1120 2700 0 0 {name=l259 lab=AMPBN}
C {lab_pin.sym} 1120 2740 0 0 {name=l260 lab=HIN3}
C {lab_pin.sym} 1120 2780 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1120 2820 0 0 {name=l262 lab=VSS}
C {yc_gate_nor2.sym} 1500 2740 0 0 {name=XgN3l}
C {lab_pin.sym} 1420 2660 0 0 {name=l263 lab=D3}
C {lab_pin.sym} 1420 2700 0 0 {name=l264 lab=AMPBN}
C {lab_pin.sym} 1420 2740 0 0 {name=l265 lab=LON3}
C {lab_pin.sym} 1420 2780 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 1420 2820 0 0 {name=l267 lab=VSS}
C {yc_gate_inv.sym} 0 3040 0 0 {name=XgN4i}
C {lab_pin.sym} -80 2980 0 0 {name=l268 lab=D4}
C {lab_pin.sym} -80 3020 0 0 {name=l269 lab=DBN4}
C {lab_pin.sym} -80 3060 0 0 {name=l270 lab=VDD}
C {lab_pin.sym} -80 3100 0 0 {name=l271 lab=VSS}
C {yc_gate_nor2.sym} 300 3040 0 0 {name=XgN4h}
C {lab_pin.sym} 220 2960 0 0 {name=l272 lab=DBN4}
C {lab_pin.sym} 220 3000 0 0 {name=l273 lab=AMPBN}
C {lab_pin.sym} 220 3040 0 0 {name=l274 lab=HIN4}
C {lab_pin.sym} 220 3080 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 220 3120 0 0 {name=l276 lab=VSS}
C {yc_gate_nor2.sym} 600 3040 0 0 {name=XgN4l}
C {lab_pin.sym} 520 2960 0 0 {name=l277 lab=D4}
C {lab_pin.sym} 520 3000 0 0 {name=l278 lab=AMPBN}
C {lab_pin.sym} 520 3040 0 0 {name=l279 lab=LON4}
C {lab_pin.sym} 520 3080 0 0 {name=l280 lab=VDD}
C {lab_pin.sym} 520 3120 0 0 {name=l281 lab=VSS}
C {yc_gate_inv.sym} 900 3040 0 0 {name=XgN5i}
C {lab_pin.sym} 820 2980 0 0 {name=l282 lab=D5}
C {lab_pin.sym} 820 3020 0 0 {name=l283 lab=DBN5}
C {lab_pin.sym} 820 3060 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 820 3100 0 0 {name=l285 lab=VSS}
C {yc_gate_nor2.sym} 1200 3040 0 0 {name=XgN5h}
C {lab_pin.sym} 1120 2960 0 0 {name=l286 lab=DBN5}
C {lab_pin.sym} 1120 3000 0 0 {name=l287 lab=AMPBN}
C {lab_pin.sym} 1120 3040 0 0 {name=l288 lab=HIN5}
C {lab_pin.sym} 1120 3080 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 1120 3120 0 0 {name=l290 lab=VSS}
C {yc_gate_nor2.sym} 1500 3040 0 0 {name=XgN5l}
C {lab_pin.sym} 1420 2960 0 0 {name=l291 lab=D5}
C {lab_pin.sym} 1420 3000 0 0 {name=l292 lab=AMPBN}
C {lab_pin.sym} 1420 3040 0 0 {name=l293 lab=LON5}
C {lab_pin.sym} 1420 3080 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 1420 3120 0 0 {name=l295 lab=VSS}
C {yc_gate_inv.sym} 0 3340 0 0 {name=XgN6i}
C {lab_pin.sym} -80 3280 0 0 {name=l296 lab=D6}
C {lab_pin.sym} -80 3320 0 0 {name=l297 lab=DBN6}
C {lab_pin.sym} -80 3360 0 0 {name=l298 lab=VDD}
C {lab_pin.sym} -80 3400 0 0 {name=l299 lab=VSS}
C {yc_gate_nor2.sym} 300 3340 0 0 {name=XgN6h}
C {lab_pin.sym} 220 3260 0 0 {name=l300 lab=DBN6}
C {lab_pin.sym} 220 3300 0 0 {name=l301 lab=AMPBN}
C {lab_pin.sym} 220 3340 0 0 {name=l302 lab=HIN6}
C {lab_pin.sym} 220 3380 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 220 3420 0 0 {name=l304 lab=VSS}
C {yc_gate_nor2.sym} 600 3340 0 0 {name=XgN6l}
C {lab_pin.sym} 520 3260 0 0 {name=l305 lab=D6}
C {lab_pin.sym} 520 3300 0 0 {name=l306 lab=AMPBN}
C {lab_pin.sym} 520 3340 0 0 {name=l307 lab=LON6}
C {lab_pin.sym} 520 3380 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 520 3420 0 0 {name=l309 lab=VSS}
C {yc_gate_inv.sym} 900 3340 0 0 {name=XgN7i}
C {lab_pin.sym} 820 3280 0 0 {name=l310 lab=D7}
C {lab_pin.sym} 820 3320 0 0 {name=l311 lab=DBN7}
C {lab_pin.sym} 820 3360 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 820 3400 0 0 {name=l313 lab=VSS}
C {yc_gate_nor2.sym} 1200 3340 0 0 {name=XgN7h}
C {lab_pin.sym} 1120 3260 0 0 {name=l314 lab=DBN7}
C {lab_pin.sym} 1120 3300 0 0 {name=l315 lab=AMPBN}
C {lab_pin.sym} 1120 3340 0 0 {name=l316 lab=HIN7}
C {lab_pin.sym} 1120 3380 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 1120 3420 0 0 {name=l318 lab=VSS}
C {yc_gate_nor2.sym} 1500 3340 0 0 {name=XgN7l}
C {lab_pin.sym} 1420 3260 0 0 {name=l319 lab=D7}
C {lab_pin.sym} 1420 3300 0 0 {name=l320 lab=AMPBN}
C {lab_pin.sym} 1420 3340 0 0 {name=l321 lab=LON7}
C {lab_pin.sym} 1420 3380 0 0 {name=l322 lab=VDD}
C {lab_pin.sym} 1420 3420 0 0 {name=l323 lab=VSS}
C {yc_gate_inv.sym} 0 3640 0 0 {name=XgN8i}
C {lab_pin.sym} -80 3580 0 0 {name=l324 lab=D8}
C {lab_pin.sym} -80 3620 0 0 {name=l325 lab=DBN8}
C {lab_pin.sym} -80 3660 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} -80 3700 0 0 {name=l327 lab=VSS}
C {yc_gate_nor2.sym} 300 3640 0 0 {name=XgN8h}
C {lab_pin.sym} 220 3560 0 0 {name=l328 lab=DBN8}
C {lab_pin.sym} 220 3600 0 0 {name=l329 lab=AMPBN}
C {lab_pin.sym} 220 3640 0 0 {name=l330 lab=HIN8}
C {lab_pin.sym} 220 3680 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 220 3720 0 0 {name=l332 lab=VSS}
C {yc_gate_nor2.sym} 600 3640 0 0 {name=XgN8l}
C {lab_pin.sym} 520 3560 0 0 {name=l333 lab=D8}
C {lab_pin.sym} 520 3600 0 0 {name=l334 lab=AMPBN}
C {lab_pin.sym} 520 3640 0 0 {name=l335 lab=LON8}
C {lab_pin.sym} 520 3680 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 520 3720 0 0 {name=l337 lab=VSS}
C {yc_switch_tg.sym} 900 3640 0 0 {name=XsP1i}
C {lab_pin.sym} 820 3560 0 0 {name=l338 lab=BP1}
C {lab_pin.sym} 820 3600 0 0 {name=l339 lab=VINP}
C {lab_pin.sym} 820 3640 0 0 {name=l340 lab=SMPP}
C {lab_pin.sym} 820 3680 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 820 3720 0 0 {name=l342 lab=VSS}
C {yc_switch_p.sym} 1200 3640 0 0 {name=XsP1p}
C {lab_pin.sym} 1120 3560 0 0 {name=l343 lab=BP1}
C {lab_pin.sym} 1120 3600 0 0 {name=l344 lab=VREFP}
C {lab_pin.sym} 1120 3640 0 0 {name=l345 lab=HIP1}
C {lab_pin.sym} 1120 3680 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 1120 3720 0 0 {name=l347 lab=VSS}
C {yc_switch_n.sym} 1500 3640 0 0 {name=XsP1n}
C {lab_pin.sym} 1420 3560 0 0 {name=l348 lab=BP1}
C {lab_pin.sym} 1420 3600 0 0 {name=l349 lab=VREFN}
C {lab_pin.sym} 1420 3640 0 0 {name=l350 lab=LOP1}
C {lab_pin.sym} 1420 3680 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 1420 3720 0 0 {name=l352 lab=VSS}
C {yc_switch_tg.sym} 0 3940 0 0 {name=XsP2i}
C {lab_pin.sym} -80 3860 0 0 {name=l353 lab=BP2}
C {lab_pin.sym} -80 3900 0 0 {name=l354 lab=VINP}
C {lab_pin.sym} -80 3940 0 0 {name=l355 lab=SMPP}
C {lab_pin.sym} -80 3980 0 0 {name=l356 lab=VDD}
C {lab_pin.sym} -80 4020 0 0 {name=l357 lab=VSS}
C {yc_switch_p.sym} 300 3940 0 0 {name=XsP2p}
C {lab_pin.sym} 220 3860 0 0 {name=l358 lab=BP2}
C {lab_pin.sym} 220 3900 0 0 {name=l359 lab=VREFP}
C {lab_pin.sym} 220 3940 0 0 {name=l360 lab=HIP2}
C {lab_pin.sym} 220 3980 0 0 {name=l361 lab=VDD}
C {lab_pin.sym} 220 4020 0 0 {name=l362 lab=VSS}
C {yc_switch_n.sym} 600 3940 0 0 {name=XsP2n}
C {lab_pin.sym} 520 3860 0 0 {name=l363 lab=BP2}
C {lab_pin.sym} 520 3900 0 0 {name=l364 lab=VREFN}
C {lab_pin.sym} 520 3940 0 0 {name=l365 lab=LOP2}
C {lab_pin.sym} 520 3980 0 0 {name=l366 lab=VDD}
C {lab_pin.sym} 520 4020 0 0 {name=l367 lab=VSS}
C {yc_switch_tg.sym} 900 3940 0 0 {name=XsP3i}
C {lab_pin.sym} 820 3860 0 0 {name=l368 lab=BP3}
C {lab_pin.sym} 820 3900 0 0 {name=l369 lab=VINP}
C {lab_pin.sym} 820 3940 0 0 {name=l370 lab=SMPP}
C {lab_pin.sym} 820 3980 0 0 {name=l371 lab=VDD}
C {lab_pin.sym} 820 4020 0 0 {name=l372 lab=VSS}
C {yc_switch_p.sym} 1200 3940 0 0 {name=XsP3p}
C {lab_pin.sym} 1120 3860 0 0 {name=l373 lab=BP3}
C {lab_pin.sym} 1120 3900 0 0 {name=l374 lab=VREFP}
C {lab_pin.sym} 1120 3940 0 0 {name=l375 lab=HIP3}
C {lab_pin.sym} 1120 3980 0 0 {name=l376 lab=VDD}
C {lab_pin.sym} 1120 4020 0 0 {name=l377 lab=VSS}
C {yc_switch_n.sym} 1500 3940 0 0 {name=XsP3n}
C {lab_pin.sym} 1420 3860 0 0 {name=l378 lab=BP3}
C {lab_pin.sym} 1420 3900 0 0 {name=l379 lab=VREFN}
C {lab_pin.sym} 1420 3940 0 0 {name=l380 lab=LOP3}
C {lab_pin.sym} 1420 3980 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 1420 4020 0 0 {name=l382 lab=VSS}
C {yc_switch_tg.sym} 0 4240 0 0 {name=XsP4i}
C {lab_pin.sym} -80 4160 0 0 {name=l383 lab=BP4}
C {lab_pin.sym} -80 4200 0 0 {name=l384 lab=VINP}
C {lab_pin.sym} -80 4240 0 0 {name=l385 lab=SMPP}
C {lab_pin.sym} -80 4280 0 0 {name=l386 lab=VDD}
C {lab_pin.sym} -80 4320 0 0 {name=l387 lab=VSS}
C {yc_switch_p.sym} 300 4240 0 0 {name=XsP4p}
C {lab_pin.sym} 220 4160 0 0 {name=l388 lab=BP4}
C {lab_pin.sym} 220 4200 0 0 {name=l389 lab=VREFP}
C {lab_pin.sym} 220 4240 0 0 {name=l390 lab=HIP4}
C {lab_pin.sym} 220 4280 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 220 4320 0 0 {name=l392 lab=VSS}
C {yc_switch_n.sym} 600 4240 0 0 {name=XsP4n}
C {lab_pin.sym} 520 4160 0 0 {name=l393 lab=BP4}
C {lab_pin.sym} 520 4200 0 0 {name=l394 lab=VREFN}
C {lab_pin.sym} 520 4240 0 0 {name=l395 lab=LOP4}
C {lab_pin.sym} 520 4280 0 0 {name=l396 lab=VDD}
C {lab_pin.sym} 520 4320 0 0 {name=l397 lab=VSS}
C {yc_switch_tg.sym} 900 4240 0 0 {name=XsP5i}
C {lab_pin.sym} 820 4160 0 0 {name=l398 lab=BP5}
C {lab_pin.sym} 820 4200 0 0 {name=l399 lab=VINP}
C {lab_pin.sym} 820 4240 0 0 {name=l400 lab=SMPP}
C {lab_pin.sym} 820 4280 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 820 4320 0 0 {name=l402 lab=VSS}
C {yc_switch_p.sym} 1200 4240 0 0 {name=XsP5p}
C {lab_pin.sym} 1120 4160 0 0 {name=l403 lab=BP5}
C {lab_pin.sym} 1120 4200 0 0 {name=l404 lab=VREFP}
C {lab_pin.sym} 1120 4240 0 0 {name=l405 lab=HIP5}
C {lab_pin.sym} 1120 4280 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 1120 4320 0 0 {name=l407 lab=VSS}
C {yc_switch_n.sym} 1500 4240 0 0 {name=XsP5n}
C {lab_pin.sym} 1420 4160 0 0 {name=l408 lab=BP5}
C {lab_pin.sym} 1420 4200 0 0 {name=l409 lab=VREFN}
C {lab_pin.sym} 1420 4240 0 0 {name=l410 lab=LOP5}
C {lab_pin.sym} 1420 4280 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 1420 4320 0 0 {name=l412 lab=VSS}
C {yc_switch_tg.sym} 0 4540 0 0 {name=XsP6i}
C {lab_pin.sym} -80 4460 0 0 {name=l413 lab=BP6}
C {lab_pin.sym} -80 4500 0 0 {name=l414 lab=VINP}
C {lab_pin.sym} -80 4540 0 0 {name=l415 lab=SMPP}
C {lab_pin.sym} -80 4580 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} -80 4620 0 0 {name=l417 lab=VSS}
C {yc_switch_p.sym} 300 4540 0 0 {name=XsP6p}
C {lab_pin.sym} 220 4460 0 0 {name=l418 lab=BP6}
C {lab_pin.sym} 220 4500 0 0 {name=l419 lab=VREFP}
C {lab_pin.sym} 220 4540 0 0 {name=l420 lab=HIP6}
C {lab_pin.sym} 220 4580 0 0 {name=l421 lab=VDD}
C {lab_pin.sym} 220 4620 0 0 {name=l422 lab=VSS}
C {yc_switch_n.sym} 600 4540 0 0 {name=XsP6n}
C {lab_pin.sym} 520 4460 0 0 {name=l423 lab=BP6}
C {lab_pin.sym} 520 4500 0 0 {name=l424 lab=VREFN}
C {lab_pin.sym} 520 4540 0 0 {name=l425 lab=LOP6}
C {lab_pin.sym} 520 4580 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 520 4620 0 0 {name=l427 lab=VSS}
C {yc_switch_tg.sym} 900 4540 0 0 {name=XsP7i}
C {lab_pin.sym} 820 4460 0 0 {name=l428 lab=BP7}
C {lab_pin.sym} 820 4500 0 0 {name=l429 lab=VINP}
C {lab_pin.sym} 820 4540 0 0 {name=l430 lab=SMPP}
C {lab_pin.sym} 820 4580 0 0 {name=l431 lab=VDD}
C {lab_pin.sym} 820 4620 0 0 {name=l432 lab=VSS}
C {yc_switch_p.sym} 1200 4540 0 0 {name=XsP7p}
C {lab_pin.sym} 1120 4460 0 0 {name=l433 lab=BP7}
C {lab_pin.sym} 1120 4500 0 0 {name=l434 lab=VREFP}
C {lab_pin.sym} 1120 4540 0 0 {name=l435 lab=HIP7}
C {lab_pin.sym} 1120 4580 0 0 {name=l436 lab=VDD}
C {lab_pin.sym} 1120 4620 0 0 {name=l437 lab=VSS}
C {yc_switch_n.sym} 1500 4540 0 0 {name=XsP7n}
C {lab_pin.sym} 1420 4460 0 0 {name=l438 lab=BP7}
C {lab_pin.sym} 1420 4500 0 0 {name=l439 lab=VREFN}
C {lab_pin.sym} 1420 4540 0 0 {name=l440 lab=LOP7}
C {lab_pin.sym} 1420 4580 0 0 {name=l441 lab=VDD}
C {lab_pin.sym} 1420 4620 0 0 {name=l442 lab=VSS}
C {yc_switch_tg.sym} 0 4840 0 0 {name=XsP8i}
C {lab_pin.sym} -80 4760 0 0 {name=l443 lab=BP8}
C {lab_pin.sym} -80 4800 0 0 {name=l444 lab=VINP}
C {lab_pin.sym} -80 4840 0 0 {name=l445 lab=SMPP}
C {lab_pin.sym} -80 4880 0 0 {name=l446 lab=VDD}
C {lab_pin.sym} -80 4920 0 0 {name=l447 lab=VSS}
C {yc_switch_p.sym} 300 4840 0 0 {name=XsP8p}
C {lab_pin.sym} 220 4760 0 0 {name=l448 lab=BP8}
C {lab_pin.sym} 220 4800 0 0 {name=l449 lab=VREFP}
C {lab_pin.sym} 220 4840 0 0 {name=l450 lab=HIP8}
C {lab_pin.sym} 220 4880 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 220 4920 0 0 {name=l452 lab=VSS}
C {yc_switch_n.sym} 600 4840 0 0 {name=XsP8n}
C {lab_pin.sym} 520 4760 0 0 {name=l453 lab=BP8}
C {lab_pin.sym} 520 4800 0 0 {name=l454 lab=VREFN}
C {lab_pin.sym} 520 4840 0 0 {name=l455 lab=LOP8}
C {lab_pin.sym} 520 4880 0 0 {name=l456 lab=VDD}
C {lab_pin.sym} 520 4920 0 0 {name=l457 lab=VSS}
C {yc_switch_tg.sym} 900 4840 0 0 {name=XsN1i}
C {lab_pin.sym} 820 4760 0 0 {name=l458 lab=BN1}
C {lab_pin.sym} 820 4800 0 0 {name=l459 lab=VINN}
C {lab_pin.sym} 820 4840 0 0 {name=l460 lab=SMPN}
C {lab_pin.sym} 820 4880 0 0 {name=l461 lab=VDD}
C {lab_pin.sym} 820 4920 0 0 {name=l462 lab=VSS}
C {yc_switch_p.sym} 1200 4840 0 0 {name=XsN1p}
C {lab_pin.sym} 1120 4760 0 0 {name=l463 lab=BN1}
C {lab_pin.sym} 1120 4800 0 0 {name=l464 lab=VREFP}
C {lab_pin.sym} 1120 4840 0 0 {name=l465 lab=LON1}
C {lab_pin.sym} 1120 4880 0 0 {name=l466 lab=VDD}
C {lab_pin.sym} 1120 4920 0 0 {name=l467 lab=VSS}
C {yc_switch_n.sym} 1500 4840 0 0 {name=XsN1n}
C {lab_pin.sym} 1420 4760 0 0 {name=l468 lab=BN1}
C {lab_pin.sym} 1420 4800 0 0 {name=l469 lab=VREFN}
C {lab_pin.sym} 1420 4840 0 0 {name=l470 lab=HIN1}
C {lab_pin.sym} 1420 4880 0 0 {name=l471 lab=VDD}
C {lab_pin.sym} 1420 4920 0 0 {name=l472 lab=VSS}
C {yc_switch_tg.sym} 0 5140 0 0 {name=XsN2i}
C {lab_pin.sym} -80 5060 0 0 {name=l473 lab=BN2}
C {lab_pin.sym} -80 5100 0 0 {name=l474 lab=VINN}
C {lab_pin.sym} -80 5140 0 0 {name=l475 lab=SMPN}
C {lab_pin.sym} -80 5180 0 0 {name=l476 lab=VDD}
C {lab_pin.sym} -80 5220 0 0 {name=l477 lab=VSS}
C {yc_switch_p.sym} 300 5140 0 0 {name=XsN2p}
C {lab_pin.sym} 220 5060 0 0 {name=l478 lab=BN2}
C {lab_pin.sym} 220 5100 0 0 {name=l479 lab=VREFP}
C {lab_pin.sym} 220 5140 0 0 {name=l480 lab=LON2}
C {lab_pin.sym} 220 5180 0 0 {name=l481 lab=VDD}
C {lab_pin.sym} 220 5220 0 0 {name=l482 lab=VSS}
C {yc_switch_n.sym} 600 5140 0 0 {name=XsN2n}
C {lab_pin.sym} 520 5060 0 0 {name=l483 lab=BN2}
C {lab_pin.sym} 520 5100 0 0 {name=l484 lab=VREFN}
C {lab_pin.sym} 520 5140 0 0 {name=l485 lab=HIN2}
C {lab_pin.sym} 520 5180 0 0 {name=l486 lab=VDD}
C {lab_pin.sym} 520 5220 0 0 {name=l487 lab=VSS}
C {yc_switch_tg.sym} 900 5140 0 0 {name=XsN3i}
C {lab_pin.sym} 820 5060 0 0 {name=l488 lab=BN3}
C {lab_pin.sym} 820 5100 0 0 {name=l489 lab=VINN}
C {lab_pin.sym} 820 5140 0 0 {name=l490 lab=SMPN}
C {lab_pin.sym} 820 5180 0 0 {name=l491 lab=VDD}
C {lab_pin.sym} 820 5220 0 0 {name=l492 lab=VSS}
C {yc_switch_p.sym} 1200 5140 0 0 {name=XsN3p}
C {lab_pin.sym} 1120 5060 0 0 {name=l493 lab=BN3}
C {lab_pin.sym} 1120 5100 0 0 {name=l494 lab=VREFP}
C {lab_pin.sym} 1120 5140 0 0 {name=l495 lab=LON3}
C {lab_pin.sym} 1120 5180 0 0 {name=l496 lab=VDD}
C {lab_pin.sym} 1120 5220 0 0 {name=l497 lab=VSS}
C {yc_switch_n.sym} 1500 5140 0 0 {name=XsN3n}
C {lab_pin.sym} 1420 5060 0 0 {name=l498 lab=BN3}
C {lab_pin.sym} 1420 5100 0 0 {name=l499 lab=VREFN}
C {lab_pin.sym} 1420 5140 0 0 {name=l500 lab=HIN3}
C {lab_pin.sym} 1420 5180 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} 1420 5220 0 0 {name=l502 lab=VSS}
C {yc_switch_tg.sym} 0 5440 0 0 {name=XsN4i}
C {lab_pin.sym} -80 5360 0 0 {name=l503 lab=BN4}
C {lab_pin.sym} -80 5400 0 0 {name=l504 lab=VINN}
C {lab_pin.sym} -80 5440 0 0 {name=l505 lab=SMPN}
C {lab_pin.sym} -80 5480 0 0 {name=l506 lab=VDD}
C {lab_pin.sym} -80 5520 0 0 {name=l507 lab=VSS}
C {yc_switch_p.sym} 300 5440 0 0 {name=XsN4p}
C {lab_pin.sym} 220 5360 0 0 {name=l508 lab=BN4}
C {lab_pin.sym} 220 5400 0 0 {name=l509 lab=VREFP}
C {lab_pin.sym} 220 5440 0 0 {name=l510 lab=LON4}
C {lab_pin.sym} 220 5480 0 0 {name=l511 lab=VDD}
C {lab_pin.sym} 220 5520 0 0 {name=l512 lab=VSS}
C {yc_switch_n.sym} 600 5440 0 0 {name=XsN4n}
C {lab_pin.sym} 520 5360 0 0 {name=l513 lab=BN4}
C {lab_pin.sym} 520 5400 0 0 {name=l514 lab=VREFN}
C {lab_pin.sym} 520 5440 0 0 {name=l515 lab=HIN4}
C {lab_pin.sym} 520 5480 0 0 {name=l516 lab=VDD}
C {lab_pin.sym} 520 5520 0 0 {name=l517 lab=VSS}
C {yc_switch_tg.sym} 900 5440 0 0 {name=XsN5i}
C {lab_pin.sym} 820 5360 0 0 {name=l518 lab=BN5}
C {lab_pin.sym} 820 5400 0 0 {name=l519 lab=VINN}
C {lab_pin.sym} 820 5440 0 0 {name=l520 lab=SMPN}
C {lab_pin.sym} 820 5480 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} 820 5520 0 0 {name=l522 lab=VSS}
C {yc_switch_p.sym} 1200 5440 0 0 {name=XsN5p}
C {lab_pin.sym} 1120 5360 0 0 {name=l523 lab=BN5}
C {lab_pin.sym} 1120 5400 0 0 {name=l524 lab=VREFP}
C {lab_pin.sym} 1120 5440 0 0 {name=l525 lab=LON5}
C {lab_pin.sym} 1120 5480 0 0 {name=l526 lab=VDD}
C {lab_pin.sym} 1120 5520 0 0 {name=l527 lab=VSS}
C {yc_switch_n.sym} 1500 5440 0 0 {name=XsN5n}
C {lab_pin.sym} 1420 5360 0 0 {name=l528 lab=BN5}
C {lab_pin.sym} 1420 5400 0 0 {name=l529 lab=VREFN}
C {lab_pin.sym} 1420 5440 0 0 {name=l530 lab=HIN5}
C {lab_pin.sym} 1420 5480 0 0 {name=l531 lab=VDD}
C {lab_pin.sym} 1420 5520 0 0 {name=l532 lab=VSS}
C {yc_switch_tg.sym} 0 5740 0 0 {name=XsN6i}
C {lab_pin.sym} -80 5660 0 0 {name=l533 lab=BN6}
C {lab_pin.sym} -80 5700 0 0 {name=l534 lab=VINN}
C {lab_pin.sym} -80 5740 0 0 {name=l535 lab=SMPN}
C {lab_pin.sym} -80 5780 0 0 {name=l536 lab=VDD}
C {lab_pin.sym} -80 5820 0 0 {name=l537 lab=VSS}
C {yc_switch_p.sym} 300 5740 0 0 {name=XsN6p}
C {lab_pin.sym} 220 5660 0 0 {name=l538 lab=BN6}
C {lab_pin.sym} 220 5700 0 0 {name=l539 lab=VREFP}
C {lab_pin.sym} 220 5740 0 0 {name=l540 lab=LON6}
C {lab_pin.sym} 220 5780 0 0 {name=l541 lab=VDD}
C {lab_pin.sym} 220 5820 0 0 {name=l542 lab=VSS}
C {yc_switch_n.sym} 600 5740 0 0 {name=XsN6n}
C {lab_pin.sym} 520 5660 0 0 {name=l543 lab=BN6}
C {lab_pin.sym} 520 5700 0 0 {name=l544 lab=VREFN}
C {lab_pin.sym} 520 5740 0 0 {name=l545 lab=HIN6}
C {lab_pin.sym} 520 5780 0 0 {name=l546 lab=VDD}
C {lab_pin.sym} 520 5820 0 0 {name=l547 lab=VSS}
C {yc_switch_tg.sym} 900 5740 0 0 {name=XsN7i}
C {lab_pin.sym} 820 5660 0 0 {name=l548 lab=BN7}
C {lab_pin.sym} 820 5700 0 0 {name=l549 lab=VINN}
C {lab_pin.sym} 820 5740 0 0 {name=l550 lab=SMPN}
C {lab_pin.sym} 820 5780 0 0 {name=l551 lab=VDD}
C {lab_pin.sym} 820 5820 0 0 {name=l552 lab=VSS}
C {yc_switch_p.sym} 1200 5740 0 0 {name=XsN7p}
C {lab_pin.sym} 1120 5660 0 0 {name=l553 lab=BN7}
C {lab_pin.sym} 1120 5700 0 0 {name=l554 lab=VREFP}
C {lab_pin.sym} 1120 5740 0 0 {name=l555 lab=LON7}
C {lab_pin.sym} 1120 5780 0 0 {name=l556 lab=VDD}
C {lab_pin.sym} 1120 5820 0 0 {name=l557 lab=VSS}
C {yc_switch_n.sym} 1500 5740 0 0 {name=XsN7n}
C {lab_pin.sym} 1420 5660 0 0 {name=l558 lab=BN7}
C {lab_pin.sym} 1420 5700 0 0 {name=l559 lab=VREFN}
C {lab_pin.sym} 1420 5740 0 0 {name=l560 lab=HIN7}
C {lab_pin.sym} 1420 5780 0 0 {name=l561 lab=VDD}
C {lab_pin.sym} 1420 5820 0 0 {name=l562 lab=VSS}
C {yc_switch_tg.sym} 0 6040 0 0 {name=XsN8i}
C {lab_pin.sym} -80 5960 0 0 {name=l563 lab=BN8}
C {lab_pin.sym} -80 6000 0 0 {name=l564 lab=VINN}
C {lab_pin.sym} -80 6040 0 0 {name=l565 lab=SMPN}
C {lab_pin.sym} -80 6080 0 0 {name=l566 lab=VDD}
C {lab_pin.sym} -80 6120 0 0 {name=l567 lab=VSS}
C {yc_switch_p.sym} 300 6040 0 0 {name=XsN8p}
C {lab_pin.sym} 220 5960 0 0 {name=l568 lab=BN8}
C {lab_pin.sym} 220 6000 0 0 {name=l569 lab=VREFP}
C {lab_pin.sym} 220 6040 0 0 {name=l570 lab=LON8}
C {lab_pin.sym} 220 6080 0 0 {name=l571 lab=VDD}
C {lab_pin.sym} 220 6120 0 0 {name=l572 lab=VSS}
C {yc_switch_n.sym} 600 6040 0 0 {name=XsN8n}
C {lab_pin.sym} 520 5960 0 0 {name=l573 lab=BN8}
C {lab_pin.sym} 520 6000 0 0 {name=l574 lab=VREFN}
C {lab_pin.sym} 520 6040 0 0 {name=l575 lab=HIN8}
C {lab_pin.sym} 520 6080 0 0 {name=l576 lab=VDD}
C {lab_pin.sym} 520 6120 0 0 {name=l577 lab=VSS}
C {iopin.sym} -400 6340 0 0 {name=p1 lab=VINP}
C {iopin.sym} -400 6380 0 0 {name=p2 lab=VINN}
C {iopin.sym} -400 6420 0 0 {name=p3 lab=VOUTP}
C {iopin.sym} -400 6460 0 0 {name=p4 lab=VOUTN}
C {iopin.sym} -400 6500 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -400 6540 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -400 6580 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 6620 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -400 6660 0 0 {name=p9 lab=IBIAS}
C {iopin.sym} -400 6700 0 0 {name=p10 lab=PH1}
C {iopin.sym} -400 6740 0 0 {name=p11 lab=PH1E}
C {iopin.sym} -400 6780 0 0 {name=p12 lab=PH2}
C {iopin.sym} -400 6820 0 0 {name=p13 lab=D1}
C {iopin.sym} -400 6860 0 0 {name=p14 lab=D2}
C {iopin.sym} -400 6900 0 0 {name=p15 lab=D3}
C {iopin.sym} -400 6940 0 0 {name=p16 lab=D4}
C {iopin.sym} -400 6980 0 0 {name=p17 lab=D5}
C {iopin.sym} -400 7020 0 0 {name=p18 lab=D6}
C {iopin.sym} -400 7060 0 0 {name=p19 lab=D7}
C {iopin.sym} -400 7100 0 0 {name=p20 lab=D8}
C {iopin.sym} -400 7140 0 0 {name=p21 lab=CAL}
C {iopin.sym} -400 7180 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 7220 0 0 {name=p23 lab=VSS}
