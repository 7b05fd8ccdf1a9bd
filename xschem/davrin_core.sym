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
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
L 4 -100 -110 -80 -110 {}
T {vdd} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
L 4 -100 -90 -80 -90 {}
T {vss} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iin dir=inout}
L 4 -100 -70 -80 -70 {}
T {iin} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vref dir=in}
L 4 -100 -50 -80 -50 {}
T {vref} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=out1 dir=out}
L 4 -100 -30 -80 -30 {}
T {out1} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vout dir=in}
L 4 -100 -10 -80 -10 {}
T {vout} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rc dir=inout}
L 4 -100 10 -80 10 {}
T {rc} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fb dir=inout}
L 4 -100 30 -80 30 {}
T {fb} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbp dir=in}
L 4 -100 50 -80 50 {}
T {vbp} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vcp dir=in}
L 4 -100 70 -80 70 {}
T {vcp} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vcn dir=in}
L 4 -100 90 -80 90 {}
T {vcn} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vcl dir=in}
L 4 -100 110 -80 110 {}
T {vcl} -75 104 0 0 0.15 0.15 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.2 0.2 {}
