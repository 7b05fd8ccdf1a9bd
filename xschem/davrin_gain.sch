v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_gain} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -920 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -880 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -200 -840 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 220 -1030 220 -1050 {lab=m2}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l1 sig_type=std_logic lab=m2}
N 180 -1000 140 -1000 {lab=in}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l2 sig_type=std_logic lab=in}
N 220 -970 220 -950 {lab=vss}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l3 sig_type=std_logic lab=vss}
N 220 -1000 260 -1000 {lab=vss}
C {devices/lab_pin.sym} 260 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {thick oxide: 0.9 uA holds out1 near 0.85 V, above the OTA folding nodes} 270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -1000 0 0 {name=M2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 560 -1030 560 -1050 {lab=vdd}
C {devices/lab_pin.sym} 560 -1050 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 520 -1000 480 -1000 {lab=m2}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l6 sig_type=std_logic lab=m2}
N 560 -970 560 -950 {lab=m2}
C {devices/lab_pin.sym} 560 -950 0 0 {name=l7 sig_type=std_logic lab=m2}
N 560 -1000 600 -1000 {lab=vdd}
C {devices/lab_pin.sym} 600 -1000 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror input, makes the stage non-inverting} 610 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1000 0 0 {name=M3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 900 -1030 900 -1050 {lab=vdd}
C {devices/lab_pin.sym} 900 -1050 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 860 -1000 820 -1000 {lab=m2}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l10 sig_type=std_logic lab=m2}
N 900 -970 900 -950 {lab=out}
C {devices/lab_pin.sym} 900 -950 0 0 {name=l11 sig_type=std_logic lab=out}
N 900 -1000 940 -1000 {lab=vdd}
C {devices/lab_pin.sym} 940 -1000 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1:1 mirror output} 950 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -1000 0 0 {name=M4
L=12
W=3.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 -1030 1240 -1050 {lab=out}
C {devices/lab_pin.sym} 1240 -1050 0 0 {name=l13 sig_type=std_logic lab=out}
N 1200 -1000 1160 -1000 {lab=vbn}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 1240 -970 1240 -950 {lab=vss}
C {devices/lab_pin.sym} 1240 -950 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1240 -1000 1280 -1000 {lab=vss}
C {devices/lab_pin.sym} 1280 -1000 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 unit sinks, 0.9 uA} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -1000 0 0 {name=M5
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1580 -1030 1580 -1050 {lab=vdd}
C {devices/lab_pin.sym} 1580 -1050 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1540 -1000 1500 -1000 {lab=vbn}
C {devices/lab_pin.sym} 1500 -1000 0 0 {name=l18 sig_type=std_logic lab=vbn}
N 1580 -970 1580 -950 {lab=out}
C {devices/lab_pin.sym} 1580 -950 0 0 {name=l19 sig_type=std_logic lab=out}
N 1580 -1000 1620 -1000 {lab=vss}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clamp: low Vt and wide, so from vbn it holds out2 at 0.2 to 0.3 V on overload and M4 stays saturated} 1630 -960 0 0 0.2 0.2 {}
