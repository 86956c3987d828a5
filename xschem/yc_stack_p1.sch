v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {================================================
 yc_stack_p1.sch  single PMOS device, 8 fingers
================================================} -600 -440 0 0 0.3 0.3 {}
T {Device} -100 -200 0 0 0.3 0.3 {}
T {Dummies} 500 -200 0 0 0.3 0.3 {}
T {Ports} -600 -200 0 0 0.3 0.3 {}
T {The row-end dummies are off with every terminal on S.} -600 420 0 0 0.25 0.25 {}
N -60 -60 -20 -60 {lab=G}
N 20 -120 20 -90 {lab=S}
N 20 -30 20 0 {lab=D1}
N 20 -60 80 -60 {lab=B}
N 540 -60 580 -60 {lab=S}
N 620 -120 620 -90 {lab=S}
N 620 -30 620 0 {lab=S}
N 620 -60 680 -60 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1
l=1u
w=4u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -60 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=DM
l=1u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -60 0 0 {name=l5 lab=S}
C {lab_pin.sym} 620 -120 0 1 {name=l6 lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=S}
C {lab_pin.sym} 680 -60 0 1 {name=l8 lab=B}
C {iopin.sym} -600 -140 0 0 {name=p1 lab=G}
C {iopin.sym} -600 -100 0 0 {name=p2 lab=S}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=D1}
C {iopin.sym} -600 -20 0 0 {name=p4 lab=B}
