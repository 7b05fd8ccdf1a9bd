v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iin dir=inout}
L 4 -100 -20 -80 -20 {}
T {iin} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rc dir=inout}
L 4 -100 0 -80 0 {}
T {rc} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=fb dir=inout}
L 4 80 -160 100 -160 {}
T {fb} 75 -166 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=nz dir=inout}
L 4 80 -140 100 -140 {}
T {nz} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=r1 dir=inout}
L 4 80 -120 100 -120 {}
T {r1} 75 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=r2 dir=inout}
L 4 80 -100 100 -100 {}
T {r2} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=r3 dir=inout}
L 4 80 -80 100 -80 {}
T {r3} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=r4 dir=inout}
L 4 80 -60 100 -60 {}
T {r4} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=r5 dir=inout}
L 4 80 -40 100 -40 {}
T {r5} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=r6 dir=inout}
L 4 80 -20 100 -20 {}
T {r6} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=r7 dir=inout}
L 4 80 0 100 0 {}
T {r7} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=r8 dir=inout}
L 4 80 20 100 20 {}
T {r8} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=r9 dir=inout}
L 4 80 40 100 40 {}
T {r9} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=r10 dir=inout}
L 4 80 60 100 60 {}
T {r10} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=r11 dir=inout}
L 4 80 80 100 80 {}
T {r11} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=r12 dir=inout}
L 4 80 100 100 100 {}
T {r12} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=r13 dir=inout}
L 4 80 120 100 120 {}
T {r13} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=r14 dir=inout}
L 4 80 140 100 140 {}
T {r14} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=r15 dir=inout}
L 4 80 160 100 160 {}
T {r15} 75 154 0 1 0.15 0.15 {}
T {@symname} -40 -200 0 0 0.25 0.25 {}
T {@name} -40 185 0 0 0.2 0.2 {}
