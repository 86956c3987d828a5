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
T {yc_mdac3.sym  generated from yc_mdac3.spice} -60 -520 0 0 0.3 0.3 {hide=true}
L 4 -60 -460 60 -460 {}
L 4 60 -460 60 460 {}
L 4 -60 460 60 460 {}
L 4 -60 -460 -60 460 {}
L 4 -80 -440 -60 -440 {}
B 5 -82.5 -442.5 -77.5 -437.5 {name=VINP dir=inout}
T {VINP} -55 -446 0 0 0.2 0.2 {}
L 4 -80 -400 -60 -400 {}
B 5 -82.5 -402.5 -77.5 -397.5 {name=VINN dir=inout}
T {VINN} -55 -406 0 0 0.2 0.2 {}
L 4 -80 -360 -60 -360 {}
B 5 -82.5 -362.5 -77.5 -357.5 {name=VOUTP dir=inout}
T {VOUTP} -55 -366 0 0 0.2 0.2 {}
L 4 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=VOUTN dir=inout}
T {VOUTN} -55 -326 0 0 0.2 0.2 {}
L 4 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=VREFP dir=inout}
T {VREFP} -55 -286 0 0 0.2 0.2 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=VREFN dir=inout}
T {VREFN} -55 -246 0 0 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=VCM dir=inout}
T {VCM} -55 -206 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VCMI dir=inout}
T {VCMI} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=IBIAS dir=inout}
T {IBIAS} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=PH1 dir=inout}
T {PH1} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PH1E dir=inout}
T {PH1E} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PH2 dir=inout}
T {PH2} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D1 dir=inout}
T {D1} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D2 dir=inout}
T {D2} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D3 dir=inout}
T {D3} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D4 dir=inout}
T {D4} -55 154 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=D5 dir=inout}
T {D5} -55 194 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D6 dir=inout}
T {D6} -55 234 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=D7 dir=inout}
T {D7} -55 274 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=D8 dir=inout}
T {D8} -55 314 0 0 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=CAL dir=inout}
T {CAL} -55 354 0 0 0.2 0.2 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=VDD dir=inout}
T {VDD} -55 394 0 0 0.2 0.2 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=VSS dir=inout}
T {VSS} -55 434 0 0 0.2 0.2 {}
T {@symname} 0 -476 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 464 0 0 0.2 0.2 {hcenter=true}
