v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {======================================================
 yc_diffpair_p.sch  PMOS input pair with end dummies
======================================================} -600 -400 0 0 0.3 0.3 {}
T {Input pair} -100 -160 0 0 0.3 0.3 {}
T {Dummies} 500 -160 0 0 0.3 0.3 {}
T {Ports} -600 -160 0 0 0.3 0.3 {}
T {The end dummies are held off with drain, gate and source all on S.} -600 280 0 0 0.25 0.25 {}
N -60 0 -20 0 {lab=G1}
N 20 -60 20 -30 {lab=S}
N 20 30 20 60 {lab=D1}
N 20 0 80 0 {lab=B}
N 220 0 260 0 {lab=G2}
N 300 -60 300 -30 {lab=S}
N 300 30 300 60 {lab=D2}
N 300 0 360 0 {lab=B}
N 540 0 580 0 {lab=S}
N 620 -60 620 -30 {lab=S}
N 620 30 620 60 {lab=S}
N 620 0 680 0 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=A
l=0.5u
w=4.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=G1}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=B
l=0.5u
w=4.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=G2}
C {lab_pin.sym} 300 -60 0 1 {name=l6 lab=S}
C {lab_pin.sym} 300 60 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=DUM
l=0.5u
w=4.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=S}
C {lab_pin.sym} 620 -60 0 1 {name=l10 lab=S}
C {lab_pin.sym} 620 60 0 1 {name=l11 lab=S}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=B}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=G1}
C {iopin.sym} -600 -60 0 0 {name=p2 lab=G2}
C {iopin.sym} -600 -20 0 0 {name=p3 lab=D1}
C {iopin.sym} -600 20 0 0 {name=p4 lab=D2}
C {iopin.sym} -600 60 0 0 {name=p5 lab=S}
C {iopin.sym} -600 100 0 0 {name=p6 lab=B}
