v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=============================================
 ota_cmpair.sch  generated from yc_ota.spice
=============================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_ota.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MA
w=1.6u
l=1.0u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MB
w=1.6u
l=1.0u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=D2}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=S}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=B}
C {iopin.sym} -400 400 0 0 {name=p1 lab=G1}
C {iopin.sym} -400 440 0 0 {name=p2 lab=G2}
C {iopin.sym} -400 480 0 0 {name=p3 lab=D1}
C {iopin.sym} -400 520 0 0 {name=p4 lab=D2}
C {iopin.sym} -400 560 0 0 {name=p5 lab=S}
C {iopin.sym} -400 600 0 0 {name=p6 lab=B}
