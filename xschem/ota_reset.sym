v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
T {ota_reset.sym  generated from yc_ota.spice} -60 -140 0 0 0.3 0.3 {hide=true}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=G dir=inout}
T {G} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S dir=inout}
T {S} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D1 dir=inout}
T {D1} -55 14 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B dir=inout}
T {B} -55 54 0 0 0.2 0.2 {}
T {@symname} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 84 0 0 0.2 0.2 {hcenter=true}
