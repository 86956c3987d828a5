v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {===========================================
 cmfb_c1.sch  generated from yc_cmfb.spice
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
C {iopin.sym} -400 400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 440 0 0 {name=p2 lab=BOT}
C {iopin.sym} -400 480 0 0 {name=p3 lab=SHIELD}
