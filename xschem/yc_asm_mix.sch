v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {====================================================
 yc_asm_mix.sch  every generator over three columns
====================================================} -600 -440 0 0 0.3 0.3 {}
T {Blocks} -100 -320 0 0 0.3 0.3 {}
T {Ports} -600 -320 0 0 0.3 0.3 {}
T {A wiring exercise, not a circuit: every generator appears, over three columns.
The unit capacitor shields are tied to VSS.} -600 980 0 0 0.25 0.25 {}
C {yc_stack_n.sym} 0 -160 0 0 {name=XLOAD}
C {lab_pin.sym} -80 -200 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -80 -160 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} -80 -120 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 80 -180 0 1 {name=l4 lab=O1N}
C {lab_pin.sym} 80 -140 0 1 {name=l5 lab=O1P}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=VSS}
C {yc_guardring_p.sym} 360 -160 0 0 {name=XDECAPN}
C {lab_pin.sym} 300 -160 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 360 -100 0 0 {name=l8 lab=VSS}
C {yc_mirror_n.sym} 720 -160 0 0 {name=XBIAS}
C {lab_pin.sym} 640 -180 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 800 -160 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 640 -140 0 0 {name=l11 lab=VCN}
C {lab_pin.sym} 700 -80 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 740 -80 0 1 {name=l13 lab=VSS}
C {yc_diffpair_p.sym} 0 100 0 0 {name=XPAIR}
C {lab_pin.sym} -80 80 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -80 120 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 80 80 0 1 {name=l16 lab=O1N}
C {lab_pin.sym} 80 120 0 1 {name=l17 lab=O1P}
C {lab_pin.sym} -20 20 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 20 20 0 1 {name=l19 lab=VDD}
C {yc_stack_p1.sym} 360 100 0 0 {name=XTAIL}
C {lab_pin.sym} 280 80 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 280 120 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 440 100 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 340 180 0 0 {name=l23 lab=VDD}
C {yc_stack_p2.sym} 720 100 0 0 {name=XOUT}
C {lab_pin.sym} 640 40 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 640 80 0 0 {name=l25 lab=VCMFB}
C {lab_pin.sym} 640 120 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 640 160 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 800 80 0 1 {name=l28 lab=VBP}
C {lab_pin.sym} 800 120 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 700 220 0 0 {name=l30 lab=VDD}
C {yc_capunit.sym} 0 360 0 0 {name=XCCP}
C {lab_pin.sym} -60 340 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} -60 380 0 0 {name=l32 lab=O1N}
C {lab_pin.sym} 60 360 0 1 {name=l33 lab=VSS}
C {yc_capunit.sym} 360 360 0 0 {name=XCCN}
C {lab_pin.sym} 300 340 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 300 380 0 0 {name=l35 lab=O1P}
C {lab_pin.sym} 420 360 0 1 {name=l36 lab=VSS}
C {yc_guardring_n.sym} 720 360 0 0 {name=XDECAPP}
C {lab_pin.sym} 660 360 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 720 420 0 0 {name=l38 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -220 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=VBN}
C {iopin.sym} -600 -60 0 0 {name=p6 lab=VCN}
C {iopin.sym} -600 -20 0 0 {name=p7 lab=VCP}
C {iopin.sym} -600 20 0 0 {name=p8 lab=VBP}
C {iopin.sym} -600 60 0 0 {name=p9 lab=VCMFB}
C {iopin.sym} -600 100 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -600 140 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 180 0 0 {name=p12 lab=VSS}
