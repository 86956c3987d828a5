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
 yc_stack_n.sym  NMOS cascoded stack symbol
============================================} -60 -280 0 0 0.3 0.3 {hide=true}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 80 -20 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=C dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=D1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=D2 dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=B dir=inout}
T {G} -55 -46 0 0 0.2 0.2 {}
T {C} -55 -6 0 0 0.2 0.2 {}
T {S} -55 34 0 0 0.2 0.2 {}
T {D1} 55 -26 0 1 0.2 0.2 {}
T {D2} 55 14 0 1 0.2 0.2 {}
T {B} -20 60 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 104 0 0 0.2 0.2 {hcenter=true}
