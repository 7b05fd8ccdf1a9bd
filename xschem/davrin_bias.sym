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
L 4 -80 -90 80 -90 {}
L 4 -80 110 80 110 {}
L 4 -80 -90 -80 110 {}
L 4 80 -90 80 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 4 -100 -70 -80 -70 {}
T {vdd} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbp dir=out}
L 4 -100 -30 -80 -30 {}
T {vbp} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbn dir=out}
L 4 -100 -10 -80 -10 {}
T {vbn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcp dir=out}
L 4 -100 10 -80 10 {}
T {vcp} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vcn dir=out}
L 4 -100 30 -80 30 {}
T {vcn} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vcl dir=out}
L 4 -100 50 -80 50 {}
T {vcl} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vref dir=out}
L 4 -100 70 -80 70 {}
T {vref} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vraw dir=out}
L 4 -100 90 -80 90 {}
T {vraw} -75 84 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
