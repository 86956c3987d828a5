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
B 5 -42.5 -22.5 -37.5 -17.5 {name=T1,T2,T3 dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=S dir=inout}
