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
T {yc_ota.sym  generated from yc_ota.spice} -60 -300 0 0 0.3 0.3 {hide=true}
L 4 -60 -240 60 -240 {}
L 4 60 -240 60 240 {}
L 4 -60 240 60 240 {}
L 4 -60 -240 -60 240 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=INP dir=inout}
T {INP} -55 -226 0 0 0.2 0.2 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=INN dir=inout}
T {INN} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=OUTP dir=inout}
T {OUTP} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=OUTN dir=inout}
T {OUTN} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CMFB dir=inout}
T {CMFB} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CMC_OUT dir=inout}
T {CMC_OUT} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CMC_IN dir=inout}
T {CMC_IN} -55 14 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBP dir=inout}
T {VBP} -55 54 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IBIAS dir=inout}
T {IBIAS} -55 94 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=RST dir=inout}
T {RST} -55 134 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VDD dir=inout}
T {VDD} -55 174 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VSS dir=inout}
T {VSS} -55 214 0 0 0.2 0.2 {}
T {@symname} 0 -256 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 244 0 0 0.2 0.2 {hcenter=true}
