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
T {===================================================
 yc_stack_p2.sym  split PMOS cascoded stack symbol
===================================================} -60 -300 0 0 0.3 0.3 {hide=true}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 100 -20 120 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=G1 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G2 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=D1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=D2 dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=B dir=inout}
T {G1} -55 -66 0 0 0.2 0.2 {}
T {G2} -55 -26 0 0 0.2 0.2 {}
T {C} -55 14 0 0 0.2 0.2 {}
T {S} -55 54 0 0 0.2 0.2 {}
T {D1} 55 -26 0 1 0.2 0.2 {}
T {D2} 55 14 0 1 0.2 0.2 {}
T {B} -20 80 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 124 0 0 0.2 0.2 {hcenter=true}
