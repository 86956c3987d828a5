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
T {cmfb_c2.sym  generated from yc_cmfb.spice} -60 -120 0 0 0.3 0.3 {hide=true}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TOP dir=inout}
T {TOP} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BOT dir=inout}
T {BOT} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SHIELD dir=inout}
T {SHIELD} -55 34 0 0 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 64 0 0 0.2 0.2 {hcenter=true}
