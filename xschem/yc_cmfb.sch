v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {===========================================
 yc_cmfb.sch  generated from yc_cmfb.spice
===========================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_cmfb.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {cmfb_c1.sym} 0 0 0 0 {name=Xc1p}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=CMFB}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VSS}
C {cmfb_c1.sym} 300 0 0 0 {name=Xc1n}
C {lab_pin.sym} 220 -40 0 0 {name=l4 lab=CMFB}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 220 40 0 0 {name=l6 lab=VSS}
C {cmfb_c2.sym} 600 0 0 0 {name=Xc2p}
C {lab_pin.sym} 520 -40 0 0 {name=l7 lab=GATEP}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=SENSEP}
C {lab_pin.sym} 520 40 0 0 {name=l9 lab=VSS}
C {yc_switch_cm.sym} 900 0 0 0 {name=Xs1p}
C {lab_pin.sym} 820 -80 0 0 {name=l10 lab=SENSEP}
C {lab_pin.sym} 820 -40 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=PH1}
C {lab_pin.sym} 820 40 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l14 lab=VSS}
C {yc_switch_cm.sym} 1200 0 0 0 {name=Xs2p}
C {lab_pin.sym} 1120 -80 0 0 {name=l15 lab=GATEP}
C {lab_pin.sym} 1120 -40 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 1120 0 0 0 {name=l17 lab=PH1}
C {lab_pin.sym} 1120 40 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1120 80 0 0 {name=l19 lab=VSS}
C {yc_switch_cm.sym} 1500 0 0 0 {name=Xs3p}
C {lab_pin.sym} 1420 -80 0 0 {name=l20 lab=SENSEP}
C {lab_pin.sym} 1420 -40 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=PH2}
C {lab_pin.sym} 1420 40 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l24 lab=VSS}
C {yc_switch_cm.sym} 0 300 0 0 {name=Xs4p}
C {lab_pin.sym} -80 220 0 0 {name=l25 lab=GATEP}
C {lab_pin.sym} -80 260 0 0 {name=l26 lab=CMFB}
C {lab_pin.sym} -80 300 0 0 {name=l27 lab=PH2}
C {lab_pin.sym} -80 340 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -80 380 0 0 {name=l29 lab=VSS}
C {cmfb_c2.sym} 300 300 0 0 {name=Xc2n}
C {lab_pin.sym} 220 260 0 0 {name=l30 lab=GATEN}
C {lab_pin.sym} 220 300 0 0 {name=l31 lab=SENSEN}
C {lab_pin.sym} 220 340 0 0 {name=l32 lab=VSS}
C {yc_switch_cm.sym} 600 300 0 0 {name=Xs1n}
C {lab_pin.sym} 520 220 0 0 {name=l33 lab=SENSEN}
C {lab_pin.sym} 520 260 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 520 300 0 0 {name=l35 lab=PH1}
C {lab_pin.sym} 520 340 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 520 380 0 0 {name=l37 lab=VSS}
C {yc_switch_cm.sym} 900 300 0 0 {name=Xs2n}
C {lab_pin.sym} 820 220 0 0 {name=l38 lab=GATEN}
C {lab_pin.sym} 820 260 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=PH1}
C {lab_pin.sym} 820 340 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 380 0 0 {name=l42 lab=VSS}
C {yc_switch_cm.sym} 1200 300 0 0 {name=Xs3n}
C {lab_pin.sym} 1120 220 0 0 {name=l43 lab=SENSEN}
C {lab_pin.sym} 1120 260 0 0 {name=l44 lab=OUTN}
C {lab_pin.sym} 1120 300 0 0 {name=l45 lab=PH2}
C {lab_pin.sym} 1120 340 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1120 380 0 0 {name=l47 lab=VSS}
C {yc_switch_cm.sym} 1500 300 0 0 {name=Xs4n}
C {lab_pin.sym} 1420 220 0 0 {name=l48 lab=GATEN}
C {lab_pin.sym} 1420 260 0 0 {name=l49 lab=CMFB}
C {lab_pin.sym} 1420 300 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 1420 340 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1420 380 0 0 {name=l52 lab=VSS}
C {iopin.sym} -400 1000 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 1040 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 1080 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 1120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 1160 0 0 {name=p5 lab=CMFB}
C {iopin.sym} -400 1200 0 0 {name=p6 lab=PH1}
C {iopin.sym} -400 1240 0 0 {name=p7 lab=PH2}
C {iopin.sym} -400 1280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 1320 0 0 {name=p9 lab=VSS}
