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
T {yc_gate_nor2.sym  generated from yc_switch.spice} -60 -160 0 0 0.3 0.3 {hide=true}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A dir=inout}
T {A} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B dir=inout}
T {B} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=Y dir=inout}
T {Y} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
T {VDD} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -55 74 0 0 0.2 0.2 {}
T {@symname} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 104 0 0 0.2 0.2 {hcenter=true}
