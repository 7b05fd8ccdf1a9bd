v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_out} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -920 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -880 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -200 -840 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1
L=0.5
W=20
nf=4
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
N 220 -1030 220 -1050 {lab=out}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l1 sig_type=std_logic lab=out}
N 180 -1000 140 -1000 {lab=in}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l2 sig_type=std_logic lab=in}
N 220 -970 220 -950 {lab=vss}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l3 sig_type=std_logic lab=vss}
N 220 -1000 260 -1000 {lab=vss}
C {devices/lab_pin.sym} 260 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gm3 about 135 uS at 6 uA for the 2 pF load} 270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 540 -1000 0 0 {name=M2
L=4
W=56
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 560 -1030 560 -1050 {lab=vdd}
C {devices/lab_pin.sym} 560 -1050 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 520 -1000 480 -1000 {lab=vbp}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 560 -970 560 -950 {lab=out}
C {devices/lab_pin.sym} 560 -950 0 0 {name=l7 sig_type=std_logic lab=out}
N 560 -1000 600 -1000 {lab=vdd}
C {devices/lab_pin.sym} 600 -1000 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {high Vt, 28 fingers of the unit: 6 uA from vbp in weaker inversion, Vdsat 0.15 V, 50 mV of room up to 1.5 V at 1.7 V} 610 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -1000 0 0 {name=CM2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 880 -1030 880 -1050 {lab=in}
C {devices/lab_pin.sym} 880 -1050 0 0 {name=l9 sig_type=std_logic lab=in}
N 880 -970 880 -950 {lab=out}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l10 sig_type=std_logic lab=out}
T {0.1 pF: inner Miller loop, small for the 0 pF margin} 950 -960 0 0 0.2 0.2 {}
