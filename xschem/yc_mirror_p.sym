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
T {===============================================
 yc_mirror_p.sym  PMOS cascoded mirror symbol
===============================================} -60 -260 0 0 0.3 0.3 {hide=true}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=CASC dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=S dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=B dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {CASC} -55 14 0 0 0.2 0.2 {}
T {S} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {B} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 84 0 0 0.2 0.2 {hcenter=true}
