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
C {cmfb_c1.sym} 0 100 0 0 {name=Xc1p}
C {lab_pin.sym} -80 60 0 0 {name=l1 lab=CMFB}
C {lab_pin.sym} -80 100 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} -80 140 0 0 {name=l3 lab=VSS}
C {cmfb_c1.sym} 300 100 0 0 {name=Xc1n}
C {lab_pin.sym} 220 60 0 0 {name=l4 lab=CMFB}
C {lab_pin.sym} 220 100 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 220 140 0 0 {name=l6 lab=VSS}
C {cmfb_c2.sym} 600 100 0 0 {name=Xc2p}
C {lab_pin.sym} 520 60 0 0 {name=l7 lab=GATEP}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=SENSEP}
C {lab_pin.sym} 520 140 0 0 {name=l9 lab=VSS}
C {yc_switch_cm.sym} 900 100 0 0 {name=Xs1p}
C {lab_pin.sym} 820 20 0 0 {name=l10 lab=SENSEP}
C {lab_pin.sym} 820 60 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=PH1}
C {lab_pin.sym} 820 140 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 180 0 0 {name=l14 lab=VSS}
C {yc_switch_cm.sym} 1200 100 0 0 {name=Xs2p}
C {lab_pin.sym} 1120 20 0 0 {name=l15 lab=GATEP}
C {lab_pin.sym} 1120 60 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 1120 100 0 0 {name=l17 lab=PH1}
C {lab_pin.sym} 1120 140 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1120 180 0 0 {name=l19 lab=VSS}
C {yc_switch_cm.sym} 1500 100 0 0 {name=Xs3p}
C {lab_pin.sym} 1420 20 0 0 {name=l20 lab=SENSEP}
C {lab_pin.sym} 1420 60 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1420 100 0 0 {name=l22 lab=PH2}
C {lab_pin.sym} 1420 140 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 180 0 0 {name=l24 lab=VSS}
C {yc_switch_cm.sym} 0 400 0 0 {name=Xs4p}
C {lab_pin.sym} -80 320 0 0 {name=l25 lab=GATEP}
C {lab_pin.sym} -80 360 0 0 {name=l26 lab=CMFB}
C {lab_pin.sym} -80 400 0 0 {name=l27 lab=PH2}
C {lab_pin.sym} -80 440 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -80 480 0 0 {name=l29 lab=VSS}
C {cmfb_c2.sym} 300 400 0 0 {name=Xc2n}
C {lab_pin.sym} 220 360 0 0 {name=l30 lab=GATEN}
C {lab_pin.sym} 220 400 0 0 {name=l31 lab=SENSEN}
C {lab_pin.sym} 220 440 0 0 {name=l32 lab=VSS}
C {yc_switch_cm.sym} 600 400 0 0 {name=Xs1n}
C {lab_pin.sym} 520 320 0 0 {name=l33 lab=SENSEN}
C {lab_pin.sym} 520 360 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 520 400 0 0 {name=l35 lab=PH1}
C {lab_pin.sym} 520 440 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 520 480 0 0 {name=l37 lab=VSS}
C {yc_switch_cm.sym} 900 400 0 0 {name=Xs2n}
C {lab_pin.sym} 820 320 0 0 {name=l38 lab=GATEN}
C {lab_pin.sym} 820 360 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=PH1}
C {lab_pin.sym} 820 440 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l42 lab=VSS}
C {yc_switch_cm.sym} 1200 400 0 0 {name=Xs3n}
C {lab_pin.sym} 1120 320 0 0 {name=l43 lab=SENSEN}
C {lab_pin.sym} 1120 360 0 0 {name=l44 lab=OUTN}
C {lab_pin.sym} 1120 400 0 0 {name=l45 lab=PH2}
C {lab_pin.sym} 1120 440 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1120 480 0 0 {name=l47 lab=VSS}
C {yc_switch_cm.sym} 1500 400 0 0 {name=Xs4n}
C {lab_pin.sym} 1420 320 0 0 {name=l48 lab=GATEN}
C {lab_pin.sym} 1420 360 0 0 {name=l49 lab=CMFB}
C {lab_pin.sym} 1420 400 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 1420 440 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1420 480 0 0 {name=l52 lab=VSS}
C {iopin.sym} -400 700 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 740 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 780 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 820 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 860 0 0 {name=p5 lab=CMFB}
C {iopin.sym} -400 900 0 0 {name=p6 lab=PH1}
C {iopin.sym} -400 940 0 0 {name=p7 lab=PH2}
C {iopin.sym} -400 980 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 1020 0 0 {name=p9 lab=VSS}
