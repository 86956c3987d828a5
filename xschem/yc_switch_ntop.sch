v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {====================================================
 yc_switch_ntop.sch  generated from yc_switch.spice
====================================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_switch.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
w=2.5u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=B}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ENBUF}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MDN1
w=2.0u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MDP1
w=4.0u
l=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MDN2
w=2.0u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=ENBUF}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MDP2
w=4.0u
l=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 0 {name=l17 lab=ENBUF}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1220 70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNX
w=2.5u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=A}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=A}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDNX
w=2.0u
l=0.3u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MDPX
w=4.0u
l=0.3u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=VDD}
C {iopin.sym} -400 700 0 0 {name=p1 lab=A}
C {iopin.sym} -400 740 0 0 {name=p2 lab=B}
C {iopin.sym} -400 780 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 820 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 860 0 0 {name=p5 lab=VSS}
