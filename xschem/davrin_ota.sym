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
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 4 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=out1 dir=out}
L 4 -100 -20 -80 -20 {}
T {out1} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vout dir=in}
L 4 -100 0 -80 0 {}
T {vout} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
L 4 -100 20 -80 20 {}
T {vbp} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcp dir=in}
L 4 -100 40 -80 40 {}
T {vcp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcn dir=in}
L 4 -100 80 -80 80 {}
T {vcn} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcl dir=in}
L 4 -100 100 -80 100 {}
T {vcl} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=tail dir=inout}
L 4 80 -100 100 -100 {}
T {tail} 75 -106 0 1 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
