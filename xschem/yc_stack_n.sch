v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {================================================
 yc_stack_n.sch  NMOS cascoded stack, two sides
================================================} -600 -440 0 0 0.3 0.3 {}
T {Lower row} -100 60 0 0 0.3 0.3 {}
T {Cascode row} -100 -200 0 0 0.3 0.3 {}
T {Dummies} 500 -200 0 0 0.3 0.3 {}
T {Ports} -600 -200 0 0 0.3 0.3 {}
T {The rows end in side-1 units, so both cascode-row dummies sit on X1 and only
add capacitance there; the lower-row dummies are off with every terminal on S.} -600 420 0 0 0.25 0.25 {}
N -60 200 -20 200 {lab=G}
N 20 140 20 170 {lab=X1}
N 20 230 20 260 {lab=S}
N 20 200 80 200 {lab=B}
N 220 200 260 200 {lab=G}
N 300 140 300 170 {lab=X2}
N 300 230 300 260 {lab=S}
N 300 200 360 200 {lab=B}
N -60 -60 -20 -60 {lab=C}
N 20 -120 20 -90 {lab=D1}
N 20 -30 20 0 {lab=X1}
N 20 -60 80 -60 {lab=B}
N 220 -60 260 -60 {lab=C}
N 300 -120 300 -90 {lab=D2}
N 300 -30 300 0 {lab=X2}
N 300 -60 360 -60 {lab=B}
N 540 200 580 200 {lab=S}
N 620 140 620 170 {lab=S}
N 620 230 620 260 {lab=S}
N 620 200 680 200 {lab=B}
N 540 -60 580 -60 {lab=X1}
N 620 -120 620 -90 {lab=X1}
N 620 -30 620 0 {lab=X1}
N 620 -60 680 -60 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1
l=1u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 200 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 140 0 1 {name=l2 lab=X1}
C {lab_pin.sym} 20 260 0 1 {name=l3 lab=S}
C {lab_pin.sym} 80 200 0 1 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=M2
l=1u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l5 lab=G}
C {lab_pin.sym} 300 140 0 1 {name=l6 lab=X2}
C {lab_pin.sym} 300 260 0 1 {name=l7 lab=S}
C {lab_pin.sym} 360 200 0 1 {name=l8 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MC1
l=0.5u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -60 0 0 {name=l9 lab=C}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=D1}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=X1}
C {lab_pin.sym} 80 -60 0 1 {name=l12 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=MC2
l=0.5u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 0 0 {name=l13 lab=C}
C {lab_pin.sym} 300 -120 0 1 {name=l14 lab=D2}
C {lab_pin.sym} 300 0 0 1 {name=l15 lab=X2}
C {lab_pin.sym} 360 -60 0 1 {name=l16 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=DM
l=1u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 200 0 0 {name=l17 lab=S}
C {lab_pin.sym} 620 140 0 1 {name=l18 lab=S}
C {lab_pin.sym} 620 260 0 1 {name=l19 lab=S}
C {lab_pin.sym} 680 200 0 1 {name=l20 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=DC
l=0.5u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -60 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 620 -120 0 1 {name=l22 lab=X1}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 680 -60 0 1 {name=l24 lab=B}
C {iopin.sym} -600 -140 0 0 {name=p1 lab=G}
C {iopin.sym} -600 -100 0 0 {name=p2 lab=C}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=S}
C {iopin.sym} -600 -20 0 0 {name=p4 lab=D1}
C {iopin.sym} -600 20 0 0 {name=p5 lab=D2}
C {iopin.sym} -600 60 0 0 {name=p6 lab=B}
