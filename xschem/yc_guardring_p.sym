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
T {==============================================
 yc_guardring_p.sym  p-tap ring around an NMOS decap
==============================================} -40 -240 0 0 0.3 0.3 {hide=true}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=C dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {C} -35 -6 0 0 0.2 0.2 {}
T {VSS} 0 20 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -10 0 0 0.2 0.2 {hcenter=true}
