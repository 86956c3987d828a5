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
T {============================================
 yc_stack_p1.sym  single PMOS device symbol
============================================} -60 -260 0 0 0.3 0.3 {hide=true}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 60 -20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=D1 dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=B dir=inout}
T {G} -55 -26 0 0 0.2 0.2 {}
T {S} -55 14 0 0 0.2 0.2 {}
T {D1} 55 -6 0 1 0.2 0.2 {}
T {B} -20 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 84 0 0 0.2 0.2 {hcenter=true}
