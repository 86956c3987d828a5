v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {===========================================
 ota_repp.sch  generated from yc_ota.spice
===========================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_ota.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1
w=4.15u
l=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=B}
C {iopin.sym} -400 400 0 0 {name=p1 lab=G}
C {iopin.sym} -400 440 0 0 {name=p2 lab=S}
C {iopin.sym} -400 480 0 0 {name=p3 lab=D1}
C {iopin.sym} -400 520 0 0 {name=p4 lab=B}
