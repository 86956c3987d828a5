v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {===========================================
 cmfb_c2.sch  generated from yc_cmfb.spice
===========================================} -400 -400 0 0 0.3 0.3 {}
T {Written by scripts/spice_xschem.tcl from yc_cmfb.spice, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=MC1
w=5e-6
l=5e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=MC2
w=5e-6
l=5e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 300 70 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 300 130 0 0 {name=l4 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=MC3
w=5e-6
l=5e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 600 70 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=MC4
w=5e-6
l=5e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 900 130 0 0 {name=l8 lab=BOT}
C {iopin.sym} -400 400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 440 0 0 {name=p2 lab=BOT}
C {iopin.sym} -400 480 0 0 {name=p3 lab=SHIELD}
