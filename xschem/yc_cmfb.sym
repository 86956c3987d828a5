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
T {yc_cmfb.sym  generated from yc_cmfb.spice} -60 -240 0 0 0.3 0.3 {hide=true}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=OUTP dir=inout}
T {OUTP} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=OUTN dir=inout}
T {OUTN} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VCM dir=inout}
T {VCM} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBP dir=inout}
T {VBP} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CMFB dir=inout}
T {CMFB} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PH1 dir=inout}
T {PH1} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PH2 dir=inout}
T {PH2} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VDD dir=inout}
T {VDD} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
T {VSS} -55 154 0 0 0.2 0.2 {}
T {@symname} 0 -196 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 184 0 0 0.2 0.2 {hcenter=true}
