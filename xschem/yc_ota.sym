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
T {yc_ota.sym  generated from yc_ota.spice} -60 -280 0 0 0.3 0.3 {hide=true}
L 4 -60 -220 60 -220 {}
L 4 60 -220 60 220 {}
L 4 -60 220 60 220 {}
L 4 -60 -220 -60 220 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=INP dir=inout}
T {INP} -55 -206 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=INN dir=inout}
T {INN} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=OUTP dir=inout}
T {OUTP} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=OUTN dir=inout}
T {OUTN} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CMFB dir=inout}
T {CMFB} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CMC_OUT dir=inout}
T {CMC_OUT} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CMC_IN dir=inout}
T {CMC_IN} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBP dir=inout}
T {VBP} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=IBIAS dir=inout}
T {IBIAS} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VDD dir=inout}
T {VDD} -55 154 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VSS dir=inout}
T {VSS} -55 194 0 0 0.2 0.2 {}
T {@symname} 0 -236 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 224 0 0 0.2 0.2 {hcenter=true}
