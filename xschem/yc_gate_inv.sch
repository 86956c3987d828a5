v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=================================================
 yc_gate_inv.sch  generated from yc_switch.spice
=================================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_switch.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
w=2.0u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP
w=4.0u
l=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNX
w=2.0u
l=0.3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPX
w=4.0u
l=0.3u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 440 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 480 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p4 lab=VSS}
