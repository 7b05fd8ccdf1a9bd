v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_range} -200 -1320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -1120 0 0 {name=p3 lab=iin}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=vraw}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=out1}
C {devices/ipin.sym} -200 -960 0 0 {name=p7 lab=vout}
C {devices/ipin.sym} -200 -920 0 0 {name=p8 lab=series_on}
C {devices/ipin.sym} -200 -880 0 0 {name=p9 lab=shunt_on}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -1200 0 0 {name=R2A
W=0.69
L=166.65
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -1230 200 -1250 {lab=iin}
C {devices/lab_pin.sym} 200 -1250 0 0 {name=l1 sig_type=std_logic lab=iin}
N 200 -1170 200 -1150 {lab=r2m}
C {devices/lab_pin.sym} 200 -1150 0 0 {name=l2 sig_type=std_logic lab=r2m}
N 180 -1200 140 -1200 {lab=vss}
C {devices/lab_pin.sym} 140 -1200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R2, one of two: R2 + Ron = 1.052 M, so
that Rc + Rf || (R2 + Ron) = 1.000 M at
tt; on the substrate, as Rc and Rz are} 230 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -1000 0 0 {name=R2B
W=0.69
L=166.65
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -1030 200 -1050 {lab=r2m}
C {devices/lab_pin.sym} 200 -1050 0 0 {name=l4 sig_type=std_logic lab=r2m}
N 200 -970 200 -950 {lab=r2b}
C {devices/lab_pin.sym} 200 -950 0 0 {name=l5 sig_type=std_logic lab=r2b}
N 180 -1000 140 -1000 {lab=vss}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R2, one of two: R2 + Ron = 1.052 M, so
that Rc + Rf || (R2 + Ron) = 1.000 M at
tt; on the substrate, as Rc and Rz are} 230 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1100 0 0 {name=C2A model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
N 600 -1130 600 -1150 {lab=iin}
C {devices/lab_pin.sym} 600 -1150 0 0 {name=l7 sig_type=std_logic lab=iin}
N 600 -1070 600 -1050 {lab=r2b}
C {devices/lab_pin.sym} 600 -1050 0 0 {name=l8 sig_type=std_logic lab=r2b}
T {C2, one of two, 3.1 pF in all: R2 C2 =
Rf Cf,eff, so one Rc-Rz-Cc network
serves both ranges} 630 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -1100 0 0 {name=C2B model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
N 850 -1130 850 -1150 {lab=iin}
C {devices/lab_pin.sym} 850 -1150 0 0 {name=l9 sig_type=std_logic lab=iin}
N 850 -1070 850 -1050 {lab=r2b}
C {devices/lab_pin.sym} 850 -1050 0 0 {name=l10 sig_type=std_logic lab=r2b}
T {C2, one of two, 3.1 pF in all: R2 C2 =
Rf Cf,eff, so one Rc-Rz-Cc network
serves both ranges} 880 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -760 0 0 {name=MS1N
L=0.15
W=16
nf=4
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
N 220 -790 220 -810 {lab=r2b}
C {devices/lab_pin.sym} 220 -810 0 0 {name=l11 sig_type=std_logic lab=r2b}
N 180 -760 140 -760 {lab=series_on}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l12 sig_type=std_logic lab=series_on}
N 220 -730 220 -710 {lab=rm}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l13 sig_type=std_logic lab=rm}
N 220 -760 260 -760 {lab=vss}
C {devices/lab_pin.sym} 260 -760 0 1 {name=l14 sig_type=std_logic lab=vss}
T {series NMOS, low-Vt and wide: carries the switch
from the dark level to about 0.9 V at ss_cold} 270 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -760 0 0 {name=MS1P
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -790 620 -810 {lab=rm}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l15 sig_type=std_logic lab=rm}
N 580 -760 540 -760 {lab=series_off}
C {devices/lab_pin.sym} 540 -760 0 0 {name=l16 sig_type=std_logic lab=series_off}
N 620 -730 620 -710 {lab=r2b}
C {devices/lab_pin.sym} 620 -710 0 0 {name=l17 sig_type=std_logic lab=r2b}
N 620 -760 660 -760 {lab=vdd}
C {devices/lab_pin.sym} 660 -760 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {series PMOS on R2's side, low-Vt: when off it
has the reference on both sides, so it cannot
leak into iin; narrow, because its gate and well on vdd
couple into r2b, which C2 holds to iin} 670 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -560 0 0 {name=MS2N
L=0.15
W=16
nf=4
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
N 220 -590 220 -610 {lab=fb}
C {devices/lab_pin.sym} 220 -610 0 0 {name=l19 sig_type=std_logic lab=fb}
N 180 -560 140 -560 {lab=series_on}
C {devices/lab_pin.sym} 140 -560 0 0 {name=l20 sig_type=std_logic lab=series_on}
N 220 -530 220 -510 {lab=rm}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l21 sig_type=std_logic lab=rm}
N 220 -560 260 -560 {lab=vss}
C {devices/lab_pin.sym} 260 -560 0 1 {name=l22 sig_type=std_logic lab=vss}
T {series NMOS, low-Vt and wide: carries the switch
from the dark level to about 0.9 V at ss_cold} 270 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -560 0 0 {name=MS2P
L=1.5
W=40
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -590 620 -610 {lab=rm}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l23 sig_type=std_logic lab=rm}
N 580 -560 540 -560 {lab=series_off}
C {devices/lab_pin.sym} 540 -560 0 0 {name=l24 sig_type=std_logic lab=series_off}
N 620 -530 620 -510 {lab=fb}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l25 sig_type=std_logic lab=fb}
N 620 -560 660 -560 {lab=vdd}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {series PMOS on fb's side, low-Vt but long: 9.5
pA at 85 C, 1.7 V and fb at 1.45 V, but 30 nA with
fb railed in an overload; under 3 k at ss_cold} 670 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MSH
L=0.5
W=1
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
N 1020 -690 1020 -710 {lab=rm}
C {devices/lab_pin.sym} 1020 -710 0 0 {name=l27 sig_type=std_logic lab=rm}
N 980 -660 940 -660 {lab=shunt_on}
C {devices/lab_pin.sym} 940 -660 0 0 {name=l28 sig_type=std_logic lab=shunt_on}
N 1020 -630 1020 -610 {lab=vraw}
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l29 sig_type=std_logic lab=vraw}
N 1020 -660 1060 -660 {lab=vss}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l30 sig_type=std_logic lab=vss}
T {shunt: holds the T's middle on vraw, vref's
unfiltered source, so that the off device on R2's
side has no voltage across it, and the fb side's
overload leak stays out of vref's 33 M filter} 1070 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1100 0 0 {name=CMXA model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 1400 -1130 1400 -1150 {lab=vout}
C {devices/lab_pin.sym} 1400 -1150 0 0 {name=l31 sig_type=std_logic lab=vout}
N 1400 -1070 1400 -1050 {lab=ma}
C {devices/lab_pin.sym} 1400 -1050 0 0 {name=l32 sig_type=std_logic lab=ma}
T {extra Miller capacitance, one of three,
4.1 pF in all: cuts ft about five times
in the 1 MOhm range} 1430 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -1100 0 0 {name=CMXB model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 1650 -1130 1650 -1150 {lab=vout}
C {devices/lab_pin.sym} 1650 -1150 0 0 {name=l33 sig_type=std_logic lab=vout}
N 1650 -1070 1650 -1050 {lab=ma}
C {devices/lab_pin.sym} 1650 -1050 0 0 {name=l34 sig_type=std_logic lab=ma}
T {extra Miller capacitance, one of three,
4.1 pF in all: cuts ft about five times
in the 1 MOhm range} 1680 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1100 0 0 {name=CMXC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 1900 -1130 1900 -1150 {lab=vout}
C {devices/lab_pin.sym} 1900 -1150 0 0 {name=l35 sig_type=std_logic lab=vout}
N 1900 -1070 1900 -1050 {lab=ma}
C {devices/lab_pin.sym} 1900 -1050 0 0 {name=l36 sig_type=std_logic lab=ma}
T {extra Miller capacitance, one of three,
4.1 pF in all: cuts ft about five times
in the 1 MOhm range} 1930 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MM1N
L=0.15
W=4
nf=1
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
N 220 -330 220 -350 {lab=ma}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l37 sig_type=std_logic lab=ma}
N 180 -300 140 -300 {lab=series_on}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l38 sig_type=std_logic lab=series_on}
N 220 -270 220 -250 {lab=mm}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l39 sig_type=std_logic lab=mm}
N 220 -300 260 -300 {lab=vss}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Miller switch, low-Vt: out1 sits near 1 V, where
regular devices do not conduct at ss_cold} 270 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MM1P
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -330 620 -350 {lab=mm}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l41 sig_type=std_logic lab=mm}
N 580 -300 540 -300 {lab=series_off}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l42 sig_type=std_logic lab=series_off}
N 620 -270 620 -250 {lab=ma}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l43 sig_type=std_logic lab=ma}
N 620 -300 660 -300 {lab=vdd}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Miller switch, PMOS half} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MM2N
L=0.15
W=4
nf=1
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
N 220 -130 220 -150 {lab=out1}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l45 sig_type=std_logic lab=out1}
N 180 -100 140 -100 {lab=series_on}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l46 sig_type=std_logic lab=series_on}
N 220 -70 220 -50 {lab=mm}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l47 sig_type=std_logic lab=mm}
N 220 -100 260 -100 {lab=vss}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Miller switch, low-Vt: out1 sits near 1 V, where
regular devices do not conduct at ss_cold} 270 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MM2P
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -130 620 -150 {lab=mm}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l49 sig_type=std_logic lab=mm}
N 580 -100 540 -100 {lab=series_off}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l50 sig_type=std_logic lab=series_off}
N 620 -70 620 -50 {lab=out1}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l51 sig_type=std_logic lab=out1}
N 620 -100 660 -100 {lab=vdd}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Miller switch, PMOS half} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MMSH
L=0.15
W=1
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
N 1020 -230 1020 -250 {lab=mm}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l53 sig_type=std_logic lab=mm}
N 980 -200 940 -200 {lab=shunt_on}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l54 sig_type=std_logic lab=shunt_on}
N 1020 -170 1020 -150 {lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l55 sig_type=std_logic lab=vss}
N 1020 -200 1060 -200 {lab=vss}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds the Miller T's middle at vss; on vref it
would close a loop through vref's 33 M filter} 1070 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -560 0 0 {name=MIN
L=0.15
W=1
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
N 1420 -590 1420 -610 {lab=series_off}
C {devices/lab_pin.sym} 1420 -610 0 0 {name=l57 sig_type=std_logic lab=series_off}
N 1380 -560 1340 -560 {lab=series_on}
C {devices/lab_pin.sym} 1340 -560 0 0 {name=l58 sig_type=std_logic lab=series_on}
N 1420 -530 1420 -510 {lab=vss}
C {devices/lab_pin.sym} 1420 -510 0 0 {name=l59 sig_type=std_logic lab=vss}
N 1420 -560 1460 -560 {lab=vss}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {complement of series_on for the PMOS halves} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -760 0 0 {name=MIP
L=0.15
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
N 1420 -790 1420 -810 {lab=vdd}
C {devices/lab_pin.sym} 1420 -810 0 0 {name=l61 sig_type=std_logic lab=vdd}
N 1380 -760 1340 -760 {lab=series_on}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l62 sig_type=std_logic lab=series_on}
N 1420 -730 1420 -710 {lab=series_off}
C {devices/lab_pin.sym} 1420 -710 0 0 {name=l63 sig_type=std_logic lab=series_off}
N 1420 -760 1460 -760 {lab=vdd}
C {devices/lab_pin.sym} 1460 -760 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {complement of series_on for the PMOS halves} 1470 -720 0 0 0.2 0.2 {}
T {Off (series_on low): R2's far end r2b floats on C2 and the open switch, so R2 adds no
Johnson current to iin. Both shunts are NMOS at vraw or vss, so shunt_on needs no
complement.} -200 -1400 0 0 0.25 0.25 {}
