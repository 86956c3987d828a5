v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
 yc_caparray_w12.sch  24-position array of 12.52 um units, 6 columns
=====================================================================} -800 -560 0 0 0.3 0.3 {}
T {Active units} -100 -420 0 0 0.3 0.3 {}
T {Dummy units} -100 120 0 0 0.3 0.3 {}
T {Ports} -800 360 0 0 0.3 0.3 {}
T {AGG is the aggressor wire routed over the array in layout; it has no device here.} -800 680 0 0 0.25 0.25 {}
C {yc_capunit_w12.sym} 0 -300 0 0 {name=XP[1:4]}
C {lab_pin.sym} -60 -320 0 0 {name=l1 lab=TOP_P1,TOP_P2,TOP_P3,TOP_P4}
C {lab_pin.sym} -60 -280 0 0 {name=l2 lab=BOT_P1,BOT_P2,BOT_P3,BOT_P4}
C {lab_pin.sym} 60 -300 0 1 {name=l3 lab=VCM}
C {yc_capunit_w12.sym} 0 -100 0 0 {name=XN[1:4]}
C {lab_pin.sym} -60 -120 0 0 {name=l4 lab=TOP_N1,TOP_N2,TOP_N3,TOP_N4}
C {lab_pin.sym} -60 -80 0 0 {name=l5 lab=BOT_N1,BOT_N2,BOT_N3,BOT_N4}
C {lab_pin.sym} 60 -100 0 1 {name=l6 lab=VCM}
C {yc_capunit_w12.sym} 0 200 0 0 {name=XD[1:16]}
C {lab_pin.sym} -60 180 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} -60 220 0 0 {name=l8 lab=VCM}
C {lab_pin.sym} 60 200 0 1 {name=l9 lab=VCM}
C {iopin.sym} -800 420 0 0 {name=p1 lab=TOP_P1,TOP_P2,TOP_P3,TOP_P4}
C {iopin.sym} -800 460 0 0 {name=p2 lab=TOP_N1,TOP_N2,TOP_N3,TOP_N4}
C {iopin.sym} -800 500 0 0 {name=p3 lab=BOT_P1,BOT_P2,BOT_P3,BOT_P4}
C {iopin.sym} -800 540 0 0 {name=p4 lab=BOT_N1,BOT_N2,BOT_N3,BOT_N4}
C {iopin.sym} -800 580 0 0 {name=p5 lab=VCM}
C {iopin.sym} -800 620 0 0 {name=p6 lab=AGG}
