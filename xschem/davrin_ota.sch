v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_ota} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -920 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -880 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -840 0 0 {name=p5 lab=out1}
C {devices/ipin.sym} -200 -800 0 0 {name=p6 lab=vout}
C {devices/ipin.sym} -200 -760 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -200 -720 0 0 {name=p8 lab=vcp}
C {devices/ipin.sym} -200 -640 0 0 {name=p10 lab=vcn}
C {devices/ipin.sym} -200 -600 0 0 {name=p11 lab=vcl}
C {devices/iopin.sym} -200 -560 0 0 {name=p12 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MT
L=4
W=40
nf=20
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
N 220 -1030 220 -1050 {lab=vdd}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 180 -1000 140 -1000 {lab=vbp}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 220 -970 220 -950 {lab=tail}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l3 sig_type=std_logic lab=tail}
N 220 -1000 260 -1000 {lab=vdd}
C {devices/lab_pin.sym} 260 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 unit sources: 9 uA tail} 270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -1000 0 0 {name=M1
L=2
W=180
nf=18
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
N 560 -1030 560 -1050 {lab=tail}
C {devices/lab_pin.sym} 560 -1050 0 0 {name=l5 sig_type=std_logic lab=tail}
N 520 -1000 480 -1000 {lab=inp}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l6 sig_type=std_logic lab=inp}
N 560 -970 560 -950 {lab=f1}
C {devices/lab_pin.sym} 560 -950 0 0 {name=l7 sig_type=std_logic lab=f1}
N 560 -1000 600 -1000 {lab=tail}
C {devices/lab_pin.sym} 600 -1000 0 1 {name=l8 sig_type=std_logic lab=tail}
T {W/L = 90 for gm1 of 80 uS; 360 um2 for offset and 1/f; standard Vt with its well on the tail, so vdd ripple stays off both gates and the tail sits 1 V up} 610 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1000 0 0 {name=M2
L=2
W=180
nf=18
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
N 900 -1030 900 -1050 {lab=tail}
C {devices/lab_pin.sym} 900 -1050 0 0 {name=l9 sig_type=std_logic lab=tail}
N 860 -1000 820 -1000 {lab=inn}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l10 sig_type=std_logic lab=inn}
N 900 -970 900 -950 {lab=f2}
C {devices/lab_pin.sym} 900 -950 0 0 {name=l11 sig_type=std_logic lab=f2}
N 900 -1000 940 -1000 {lab=tail}
C {devices/lab_pin.sym} 940 -1000 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matches M1} 950 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -1000 0 0 {name=M3
L=10
W=16.64
nf=13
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
N 1240 -1030 1240 -1050 {lab=f1}
C {devices/lab_pin.sym} 1240 -1050 0 0 {name=l13 sig_type=std_logic lab=f1}
N 1200 -1000 1160 -1000 {lab=vbs}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l14 sig_type=std_logic lab=vbs}
N 1240 -970 1240 -950 {lab=s3}
C {devices/lab_pin.sym} 1240 -950 0 0 {name=l15 sig_type=std_logic lab=s3}
N 1240 -1000 1280 -1000 {lab=vss}
C {devices/lab_pin.sym} 1280 -1000 0 1 {name=l16 sig_type=std_logic lab=vss}
T {13 fingers of MD, 1.28 um each: Vdsat stays 0.1 V under the 0.35 V that the fold leaves above RS3 at ff and 85 C} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1000 0 0 {name=M4
L=10
W=16.64
nf=13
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
N 1580 -1030 1580 -1050 {lab=f2}
C {devices/lab_pin.sym} 1580 -1050 0 0 {name=l17 sig_type=std_logic lab=f2}
N 1540 -1000 1500 -1000 {lab=vbs}
C {devices/lab_pin.sym} 1500 -1000 0 0 {name=l18 sig_type=std_logic lab=vbs}
N 1580 -970 1580 -950 {lab=s4}
C {devices/lab_pin.sym} 1580 -950 0 0 {name=l19 sig_type=std_logic lab=s4}
N 1580 -1000 1620 -1000 {lab=vss}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M3} 1630 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1000 0 0 {name=M5
L=1
W=6
nf=3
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
N 1920 -1030 1920 -1050 {lab=nd1}
C {devices/lab_pin.sym} 1920 -1050 0 0 {name=l21 sig_type=std_logic lab=nd1}
N 1880 -1000 1840 -1000 {lab=vcn}
C {devices/lab_pin.sym} 1840 -1000 0 0 {name=l22 sig_type=std_logic lab=vcn}
N 1920 -970 1920 -950 {lab=f1}
C {devices/lab_pin.sym} 1920 -950 0 0 {name=l23 sig_type=std_logic lab=f1}
N 1920 -1000 1960 -1000 {lab=vss}
C {devices/lab_pin.sym} 1960 -1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {3 fingers of MB8: source at 0.23 V} 1970 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=M6
L=1
W=6
nf=3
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
N 220 -770 220 -790 {lab=out1}
C {devices/lab_pin.sym} 220 -790 0 0 {name=l25 sig_type=std_logic lab=out1}
N 180 -740 140 -740 {lab=vcn}
C {devices/lab_pin.sym} 140 -740 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 220 -710 220 -690 {lab=f2}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l27 sig_type=std_logic lab=f2}
N 220 -740 260 -740 {lab=vss}
C {devices/lab_pin.sym} 260 -740 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M5} 270 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -740 0 0 {name=M7
L=2
W=24
nf=6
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
N 560 -770 560 -790 {lab=vdd}
C {devices/lab_pin.sym} 560 -790 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 520 -740 480 -740 {lab=nd1}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l30 sig_type=std_logic lab=nd1}
N 560 -710 560 -690 {lab=pa}
C {devices/lab_pin.sym} 560 -690 0 0 {name=l31 sig_type=std_logic lab=pa}
N 560 -740 600 -740 {lab=vdd}
C {devices/lab_pin.sym} 600 -740 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {wide-swing mirror: 2 um long for its 1/f noise, which the 1 MOhm range sees; nd1 carries the mirror pole} 610 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -740 0 0 {name=M8
L=2
W=24
nf=6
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
N 900 -770 900 -790 {lab=vdd}
C {devices/lab_pin.sym} 900 -790 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 860 -740 820 -740 {lab=nd1}
C {devices/lab_pin.sym} 820 -740 0 0 {name=l34 sig_type=std_logic lab=nd1}
N 900 -710 900 -690 {lab=pb}
C {devices/lab_pin.sym} 900 -690 0 0 {name=l35 sig_type=std_logic lab=pb}
N 900 -740 940 -740 {lab=vdd}
C {devices/lab_pin.sym} 940 -740 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 950 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -740 0 0 {name=M9
L=1
W=6
nf=3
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
N 1240 -770 1240 -790 {lab=pa}
C {devices/lab_pin.sym} 1240 -790 0 0 {name=l37 sig_type=std_logic lab=pa}
N 1200 -740 1160 -740 {lab=vcp}
C {devices/lab_pin.sym} 1160 -740 0 0 {name=l38 sig_type=std_logic lab=vcp}
N 1240 -710 1240 -690 {lab=nd1}
C {devices/lab_pin.sym} 1240 -690 0 0 {name=l39 sig_type=std_logic lab=nd1}
N 1240 -740 1280 -740 {lab=vdd}
C {devices/lab_pin.sym} 1280 -740 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {3 fingers of MB9} 1290 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -740 0 0 {name=M10
L=1
W=6
nf=3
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
N 1580 -770 1580 -790 {lab=pb}
C {devices/lab_pin.sym} 1580 -790 0 0 {name=l41 sig_type=std_logic lab=pb}
N 1540 -740 1500 -740 {lab=vcp}
C {devices/lab_pin.sym} 1500 -740 0 0 {name=l42 sig_type=std_logic lab=vcp}
N 1580 -710 1580 -690 {lab=out1}
C {devices/lab_pin.sym} 1580 -690 0 0 {name=l43 sig_type=std_logic lab=out1}
N 1580 -740 1620 -740 {lab=vdd}
C {devices/lab_pin.sym} 1620 -740 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M9} 1630 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -740 0 0 {name=CM1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1900 -770 1900 -790 {lab=out1}
C {devices/lab_pin.sym} 1900 -790 0 0 {name=l45 sig_type=std_logic lab=out1}
N 1900 -710 1900 -690 {lab=vout}
C {devices/lab_pin.sym} 1900 -690 0 0 {name=l46 sig_type=std_logic lab=vout}
T {0.81 pF: ft about 15 MHz with gm1, for the bandwidth at -40 C} 1970 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -480 0 0 {name=CIN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 200 -510 200 -530 {lab=inp}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l47 sig_type=std_logic lab=inp}
N 200 -450 200 -430 {lab=vss}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.9 pF: with the gate, about 1.8 pF on iin, which holds the 0 pF crossover down; the standard-Vt gate on its tail well takes 0.2 pF more than the low-Vt one did} 270 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -480 0 0 {name=MCL
L=1
W=2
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
N 560 -510 560 -530 {lab=inp}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l49 sig_type=std_logic lab=inp}
N 520 -480 480 -480 {lab=vcl}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l50 sig_type=std_logic lab=vcl}
N 560 -450 560 -430 {lab=vdd}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 560 -480 600 -480 {lab=vss}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {input clamp: two fingers of MB12, off until MDET lets vcl rise; iin on the shared middle diffusion, 0.7 pA of junction at 85 C} 610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -480 0 0 {name=MDET
L=0.5
W=2
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MD
L=10
W=1.28
nf=1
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
N 220 -250 220 -270 {lab=vbs}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l200 sig_type=std_logic lab=vbs}
N 180 -220 140 -220 {lab=vbs}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l201 sig_type=std_logic lab=vbs}
N 220 -190 220 -170 {lab=sd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l202 sig_type=std_logic lab=sd}
N 220 -220 260 -220 {lab=vss}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l203 sig_type=std_logic lab=vss}
T {sink diode, one finger of M3} 270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -220 0 0 {name=MDP
L=4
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
N 560 -250 560 -270 {lab=vdd}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l204 sig_type=std_logic lab=vdd}
N 520 -220 480 -220 {lab=vbp}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l205 sig_type=std_logic lab=vbp}
N 560 -190 560 -170 {lab=vbs}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l206 sig_type=std_logic lab=vbs}
N 560 -220 600 -220 {lab=vdd}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {unit source for MD} 610 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -220 0 0 {name=RS3
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 880 -250 880 -270 {lab=s3}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l208 sig_type=std_logic lab=s3}
N 880 -190 880 -170 {lab=vss}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l209 sig_type=std_logic lab=vss}
N 860 -220 820 -220 {lab=vss}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l210 sig_type=std_logic lab=vss}
T {23 k, 0.14 V at tt: degenerates M3, linear and not xhigh; short, since its drop moves apart from the xhigh-set fold node with temperature} 950 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1220 -220 0 0 {name=RS4
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1220 -250 1220 -270 {lab=s4}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l211 sig_type=std_logic lab=s4}
N 1220 -190 1220 -170 {lab=vss}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l212 sig_type=std_logic lab=vss}
N 1200 -220 1160 -220 {lab=vss}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l213 sig_type=std_logic lab=vss}
T {matches RS3} 1290 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 40 0 0 {name=RD1
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 10 200 -10 {lab=sd}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l214 sig_type=std_logic lab=sd}
N 200 70 200 90 {lab=d1}
C {devices/lab_pin.sym} 200 90 0 0 {name=l215 sig_type=std_logic lab=d1}
N 180 40 140 40 {lab=vss}
C {devices/lab_pin.sym} 140 40 0 0 {name=l216 sig_type=std_logic lab=vss}
T {RD1 to RD13: 13 units of RS3 in series under MD} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 40 0 0 {name=RD2
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 540 10 540 -10 {lab=d1}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l217 sig_type=std_logic lab=d1}
N 540 70 540 90 {lab=d2}
C {devices/lab_pin.sym} 540 90 0 0 {name=l218 sig_type=std_logic lab=d2}
N 520 40 480 40 {lab=vss}
C {devices/lab_pin.sym} 480 40 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 40 0 0 {name=RD3
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 880 10 880 -10 {lab=d2}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l220 sig_type=std_logic lab=d2}
N 880 70 880 90 {lab=d3}
C {devices/lab_pin.sym} 880 90 0 0 {name=l221 sig_type=std_logic lab=d3}
N 860 40 820 40 {lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1220 40 0 0 {name=RD4
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1220 10 1220 -10 {lab=d3}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l223 sig_type=std_logic lab=d3}
N 1220 70 1220 90 {lab=d4}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l224 sig_type=std_logic lab=d4}
N 1200 40 1160 40 {lab=vss}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 40 0 0 {name=RD5
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1560 10 1560 -10 {lab=d4}
C {devices/lab_pin.sym} 1560 -10 0 0 {name=l226 sig_type=std_logic lab=d4}
N 1560 70 1560 90 {lab=d5}
C {devices/lab_pin.sym} 1560 90 0 0 {name=l227 sig_type=std_logic lab=d5}
N 1540 40 1500 40 {lab=vss}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 40 0 0 {name=RD6
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1900 10 1900 -10 {lab=d5}
C {devices/lab_pin.sym} 1900 -10 0 0 {name=l229 sig_type=std_logic lab=d5}
N 1900 70 1900 90 {lab=d6}
C {devices/lab_pin.sym} 1900 90 0 0 {name=l230 sig_type=std_logic lab=d6}
N 1880 40 1840 40 {lab=vss}
C {devices/lab_pin.sym} 1840 40 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 300 0 0 {name=RD7
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 270 200 250 {lab=d6}
C {devices/lab_pin.sym} 200 250 0 0 {name=l232 sig_type=std_logic lab=d6}
N 200 330 200 350 {lab=d7}
C {devices/lab_pin.sym} 200 350 0 0 {name=l233 sig_type=std_logic lab=d7}
N 180 300 140 300 {lab=vss}
C {devices/lab_pin.sym} 140 300 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 300 0 0 {name=RD8
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 540 270 540 250 {lab=d7}
C {devices/lab_pin.sym} 540 250 0 0 {name=l235 sig_type=std_logic lab=d7}
N 540 330 540 350 {lab=d8}
C {devices/lab_pin.sym} 540 350 0 0 {name=l236 sig_type=std_logic lab=d8}
N 520 300 480 300 {lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 300 0 0 {name=RD9
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 880 270 880 250 {lab=d8}
C {devices/lab_pin.sym} 880 250 0 0 {name=l238 sig_type=std_logic lab=d8}
N 880 330 880 350 {lab=d9}
C {devices/lab_pin.sym} 880 350 0 0 {name=l239 sig_type=std_logic lab=d9}
N 860 300 820 300 {lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1220 300 0 0 {name=RD10
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1220 270 1220 250 {lab=d9}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l241 sig_type=std_logic lab=d9}
N 1220 330 1220 350 {lab=d10}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l242 sig_type=std_logic lab=d10}
N 1200 300 1160 300 {lab=vss}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 300 0 0 {name=RD11
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1560 270 1560 250 {lab=d10}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l244 sig_type=std_logic lab=d10}
N 1560 330 1560 350 {lab=d11}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l245 sig_type=std_logic lab=d11}
N 1540 300 1500 300 {lab=vss}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 300 0 0 {name=RD12
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1900 270 1900 250 {lab=d11}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l247 sig_type=std_logic lab=d11}
N 1900 330 1900 350 {lab=d12}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l248 sig_type=std_logic lab=d12}
N 1880 300 1840 300 {lab=vss}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l249 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 560 0 0 {name=RD13
W=0.69
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 530 200 510 {lab=d12}
C {devices/lab_pin.sym} 200 510 0 0 {name=l250 sig_type=std_logic lab=d12}
N 200 590 200 610 {lab=vss}
C {devices/lab_pin.sym} 200 610 0 0 {name=l251 sig_type=std_logic lab=vss}
N 180 560 140 560 {lab=vss}
C {devices/lab_pin.sym} 140 560 0 0 {name=l252 sig_type=std_logic lab=vss}
N 2820 -510 2820 -530 {lab=vcl}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=lcl1 sig_type=std_logic lab=vcl}
N 2780 -480 2740 -480 {lab=out1}
C {devices/lab_pin.sym} 2740 -480 0 0 {name=lcl2 sig_type=std_logic lab=out1}
N 2820 -450 2820 -430 {lab=vss}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=lcl3 sig_type=std_logic lab=vss}
N 2820 -480 2860 -480 {lab=vss}
C {devices/lab_pin.sym} 2860 -480 0 1 {name=lcl4 sig_type=std_logic lab=vss}
T {overload detector: holds vcl near 0 V while out1 is up, lets go when out1 falls to its rail} 2870 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MUS
L=4
W=1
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
N 220 770 220 750 {lab=inp}
C {devices/lab_pin.sym} 220 750 0 0 {name=l301 sig_type=std_logic lab=inp}
N 180 800 140 800 {lab=f2}
C {devices/lab_pin.sym} 140 800 0 0 {name=l302 sig_type=std_logic lab=f2}
N 220 830 220 850 {lab=s4}
C {devices/lab_pin.sym} 220 850 0 0 {name=l303 sig_type=std_logic lab=s4}
N 220 800 260 800 {lab=vss}
C {devices/lab_pin.sym} 260 800 0 1 {name=l304 sig_type=std_logic lab=vss}
T {upper input clamp: when iin rises above vref the pair steers to M2 and f2 climbs from 0.4 to 1.4 V, so this thick-oxide device pulls iin back, which Rf alone would take 100 us to do; off with 0.3 V to spare in operation, its source on s4} 270 840 0 0 0.2 0.2 {}
