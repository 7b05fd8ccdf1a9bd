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
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iin dir=inout}
L 4 -100 -40 -80 -40 {}
T {iin} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=inout}
L 4 -100 -20 -80 -20 {}
T {fb} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vraw dir=in}
L 4 -100 0 -80 0 {}
T {vraw} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=out1 dir=inout}
L 4 -100 20 -80 20 {}
T {out1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vout dir=in}
L 4 -100 40 -80 40 {}
T {vout} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=series_on dir=in}
L 4 -100 60 -80 60 {}
T {series_on} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=shunt_on dir=in}
L 4 -100 80 -80 80 {}
T {shunt_on} -75 74 0 0 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
