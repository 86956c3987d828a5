v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================
 ota_gain2.sch  generated from yc_ota.spice
============================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_ota.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
w=2.0u
l=0.5u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2
w=2.0u
l=0.5u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=X2}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=S}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC1
w=5.0u
l=0.3u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=C}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MC2
w=5.0u
l=0.3u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=D2}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=C}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=B}
C {iopin.sym} -400 400 0 0 {name=p1 lab=G1}
C {iopin.sym} -400 440 0 0 {name=p2 lab=G2}
C {iopin.sym} -400 480 0 0 {name=p3 lab=C}
C {iopin.sym} -400 520 0 0 {name=p4 lab=S}
C {iopin.sym} -400 560 0 0 {name=p5 lab=D1}
C {iopin.sym} -400 600 0 0 {name=p6 lab=D2}
C {iopin.sym} -400 640 0 0 {name=p7 lab=B}
