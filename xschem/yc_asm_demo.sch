v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
 yc_asm_demo.sch  NMOS mirror into a PMOS load, with Cload
==========================================================} -600 -440 0 0 0.3 0.3 {}
T {Blocks} -100 -320 0 0 0.3 0.3 {}
T {Ports} -600 -320 0 0 0.3 0.3 {}
T {The unit capacitor's shield is tied to VSS.} -600 300 0 0 0.25 0.25 {}
C {yc_mirror_n.sym} 0 -160 0 0 {name=XMIRROR}
C {lab_pin.sym} -80 -180 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -80 -140 0 0 {name=l2 lab=CASC}
C {lab_pin.sym} 80 -160 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} -20 -80 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=VSS}
C {yc_stack_p1.sym} 300 -160 0 0 {name=XLOAD}
C {lab_pin.sym} 220 -180 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -140 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 -160 0 1 {name=l8 lab=OUT}
C {lab_pin.sym} 280 -80 0 0 {name=l9 lab=VDD}
C {yc_capunit.sym} 0 100 0 0 {name=XCAP}
C {lab_pin.sym} -60 80 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} -60 120 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 60 100 0 1 {name=l12 lab=VSS}
C {iopin.sym} -600 -260 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -220 0 0 {name=p2 lab=CASC}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -140 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -60 0 0 {name=p6 lab=VSS}
