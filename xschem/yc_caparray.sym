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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TOP_P1,TOP_P2,TOP_P3,TOP_P4,TOP_P5,TOP_P6,TOP_P7,TOP_P8,TOP_P9,TOP_P10 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TOP_N1,TOP_N2,TOP_N3,TOP_N4,TOP_N5,TOP_N6,TOP_N7,TOP_N8,TOP_N9,TOP_N10 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BOT_P1,BOT_P2,BOT_P3,BOT_P4,BOT_P5,BOT_P6,BOT_P7,BOT_P8,BOT_P9,BOT_P10 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BOT_N1,BOT_N2,BOT_N3,BOT_N4,BOT_N5,BOT_N6,BOT_N7,BOT_N8,BOT_N9,BOT_N10 dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VCM dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=AGG dir=inout}
T {TOP_P1..10} -75 -26 0 0 0.2 0.2 {}
T {TOP_N1..10} -75 14 0 0 0.2 0.2 {}
T {BOT_P1..10} 75 -26 0 1 0.2 0.2 {}
T {BOT_N1..10} 75 14 0 1 0.2 0.2 {}
T {VCM} -20 40 0 0 0.2 0.2 {hcenter=true}
T {AGG} 20 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 86 0 0 0.2 0.2 {hcenter=true}
