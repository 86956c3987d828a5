v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
 yc_guardring_n.sch  n-tap ring around a PMOS decap
==============================================} -400 -300 0 0 0.3 0.3 {}
T {The ring is VDD. The decap has drain, source and body on VDD; the end dummies have every terminal on VDD.} -400 200 0 0 0.25 0.25 {}
N -60 0 -20 0 {lab=C}
N 20 -60 20 -30 {lab=VDD}
N 20 30 20 60 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N 220 0 260 0 {lab=VDD}
N 300 -60 300 -30 {lab=VDD}
N 300 30 300 60 {lab=VDD}
N 300 0 360 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=CAP
l=2u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=C}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=DUM
l=2u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 300 60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=C}
C {iopin.sym} -400 -60 0 1 {name=p2 lab=VDD}
