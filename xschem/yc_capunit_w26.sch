v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=========================================================
 yc_capunit_w26.sch  shielded 26.0 um x 25.2 um MIM unit
=========================================================} -240 -200 0 0 0.3 0.3 {}
T {VCM is the shield ring around the plates; it has no device in the schematic.} -240 120 0 0 0.25 0.25 {}
N -120 -60 0 -60 {lab=TOP}
N 0 -60 0 -30 {lab=TOP}
N -120 60 0 60 {lab=BOT}
N 0 30 0 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=26.0e-6
l=25.2e-6
m=1
spiceprefix=X
}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=TOP}
C {iopin.sym} -120 60 0 1 {name=p2 lab=BOT}
C {iopin.sym} 120 0 0 0 {name=p3 lab=VCM}
