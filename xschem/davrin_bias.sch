v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_bias} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 -920 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 -880 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -200 -840 0 0 {name=p5 lab=vcp}
C {devices/opin.sym} -200 -800 0 0 {name=p6 lab=vcn}
C {devices/opin.sym} -200 -760 0 0 {name=p7 lab=vcl}
C {devices/opin.sym} -200 -720 0 0 {name=p8 lab=vref}
C {devices/opin.sym} -200 -680 0 0 {name=p9 lab=vraw}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MB1
L=4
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
N 220 -1030 220 -1050 {lab=nb}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l1 sig_type=std_logic lab=nb}
N 180 -1000 140 -1000 {lab=nb}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l2 sig_type=std_logic lab=nb}
N 220 -970 220 -950 {lab=vss}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l3 sig_type=std_logic lab=vss}
N 220 -1000 260 -1000 {lab=vss}
C {devices/lab_pin.sym} 260 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion at 0.45 uA, so gm follows 1/RB; 4 um long for low 1/f noise} 270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=MB2
L=4
W=160
nf=32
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
N 560 -1030 560 -1050 {lab=nc}
C {devices/lab_pin.sym} 560 -1050 0 0 {name=l5 sig_type=std_logic lab=nc}
N 520 -1000 480 -1000 {lab=nb}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l6 sig_type=std_logic lab=nb}
N 560 -970 560 -950 {lab=nr}
C {devices/lab_pin.sym} 560 -950 0 0 {name=l7 sig_type=std_logic lab=nr}
N 560 -1000 600 -1000 {lab=vss}
C {devices/lab_pin.sym} 600 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 times MB1: K = 8 sets I = n UT ln8 / RB} 610 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -1000 0 0 {name=RB
W=0.69
L=48
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -1030 880 -1050 {lab=nr}
C {devices/lab_pin.sym} 880 -1050 0 0 {name=l9 sig_type=std_logic lab=nr}
N 880 -970 880 -950 {lab=vss}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l10 sig_type=std_logic lab=vss}
N 860 -1000 820 -1000 {lab=vss}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l11 sig_type=std_logic lab=vss}
T {151 k: 0.45 uA unit current with MC2 in place} 950 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -1000 0 0 {name=MB3T
L=4
W=4
nf=2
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
N 1240 -1030 1240 -1050 {lab=vdd}
C {devices/lab_pin.sym} 1240 -1050 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 1200 -1000 1160 -1000 {lab=vbp}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l13 sig_type=std_logic lab=vbp}
N 1240 -970 1240 -950 {lab=m3}
C {devices/lab_pin.sym} 1240 -950 0 0 {name=l14 sig_type=std_logic lab=m3}
N 1240 -1000 1280 -1000 {lab=vdd}
C {devices/lab_pin.sym} 1280 -1000 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {MB3T on MB3, two units each: the unit's W/L with four times its area, for 1/f noise} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1000 0 0 {name=MB4T
L=4
W=4
nf=2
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
N 1580 -1030 1580 -1050 {lab=vdd}
C {devices/lab_pin.sym} 1580 -1050 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 1540 -1000 1500 -1000 {lab=vbp}
C {devices/lab_pin.sym} 1500 -1000 0 0 {name=l17 sig_type=std_logic lab=vbp}
N 1580 -970 1580 -950 {lab=m4}
C {devices/lab_pin.sym} 1580 -950 0 0 {name=l18 sig_type=std_logic lab=m4}
N 1580 -1000 1620 -1000 {lab=vdd}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {MB4T on MB4, a diode built as MB3T on MB3, since its 1/f noise is vbp's and vref's} 1630 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1000 0 0 {name=MS1
L=20
W=0.42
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
N 1920 -1030 1920 -1050 {lab=sp}
C {devices/lab_pin.sym} 1920 -1050 0 0 {name=l20 sig_type=std_logic lab=sp}
N 1880 -1000 1840 -1000 {lab=vss}
C {devices/lab_pin.sym} 1840 -1000 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1920 -970 1920 -950 {lab=su}
C {devices/lab_pin.sym} 1920 -950 0 0 {name=l22 sig_type=std_logic lab=su}
N 1920 -1000 1960 -1000 {lab=vdd}
C {devices/lab_pin.sym} 1960 -1000 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.3 uA with MS4} 1970 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -740 0 0 {name=MS4
L=20
W=0.42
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
N 220 -770 220 -790 {lab=vdd}
C {devices/lab_pin.sym} 220 -790 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 180 -740 140 -740 {lab=vss}
C {devices/lab_pin.sym} 140 -740 0 0 {name=l25 sig_type=std_logic lab=vss}
N 220 -710 220 -690 {lab=sp}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l26 sig_type=std_logic lab=sp}
N 220 -740 260 -740 {lab=vdd}
C {devices/lab_pin.sym} 260 -740 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {second half of the pull-up} 270 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -740 0 0 {name=MS2
L=4
W=40
nf=8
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
N 560 -770 560 -790 {lab=su}
C {devices/lab_pin.sym} 560 -790 0 0 {name=l28 sig_type=std_logic lab=su}
N 520 -740 480 -740 {lab=nb}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l29 sig_type=std_logic lab=nb}
N 560 -710 560 -690 {lab=vss}
C {devices/lab_pin.sym} 560 -690 0 0 {name=l30 sig_type=std_logic lab=vss}
N 560 -740 600 -740 {lab=vss}
C {devices/lab_pin.sym} 600 -740 0 1 {name=l31 sig_type=std_logic lab=vss}
T {twice MB1: pulls su down once the loop runs} 610 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -740 0 0 {name=MS3
L=1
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
N 900 -770 900 -790 {lab=vbp}
C {devices/lab_pin.sym} 900 -790 0 0 {name=l32 sig_type=std_logic lab=vbp}
N 860 -740 820 -740 {lab=su}
C {devices/lab_pin.sym} 820 -740 0 0 {name=l33 sig_type=std_logic lab=su}
N 900 -710 900 -690 {lab=vss}
C {devices/lab_pin.sym} 900 -690 0 0 {name=l34 sig_type=std_logic lab=vss}
N 900 -740 940 -740 {lab=vss}
C {devices/lab_pin.sym} 940 -740 0 1 {name=l35 sig_type=std_logic lab=vss}
T {kicks vbp down while su is high, in DC too} 950 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -740 0 0 {name=MB5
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
N 1240 -770 1240 -790 {lab=vdd}
C {devices/lab_pin.sym} 1240 -790 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 1200 -740 1160 -740 {lab=vbp}
C {devices/lab_pin.sym} 1160 -740 0 0 {name=l37 sig_type=std_logic lab=vbp}
N 1240 -710 1240 -690 {lab=vbn}
C {devices/lab_pin.sym} 1240 -690 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 1240 -740 1280 -740 {lab=vdd}
C {devices/lab_pin.sym} 1280 -740 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {unit source} 1290 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -740 0 0 {name=MB6
L=12
W=1.6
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
N 1580 -770 1580 -790 {lab=vbn}
C {devices/lab_pin.sym} 1580 -790 0 0 {name=l40 sig_type=std_logic lab=vbn}
N 1540 -740 1500 -740 {lab=vbn}
C {devices/lab_pin.sym} 1500 -740 0 0 {name=l41 sig_type=std_logic lab=vbn}
N 1580 -710 1580 -690 {lab=vss}
C {devices/lab_pin.sym} 1580 -690 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1580 -740 1620 -740 {lab=vss}
C {devices/lab_pin.sym} 1620 -740 0 1 {name=l43 sig_type=std_logic lab=vss}
T {one finger of the OTA and gain-stage sinks} 1630 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -740 0 0 {name=MB7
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
N 1920 -770 1920 -790 {lab=vdd}
C {devices/lab_pin.sym} 1920 -790 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 1880 -740 1840 -740 {lab=vbp}
C {devices/lab_pin.sym} 1840 -740 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 1920 -710 1920 -690 {lab=vcn}
C {devices/lab_pin.sym} 1920 -690 0 0 {name=l46 sig_type=std_logic lab=vcn}
N 1920 -740 1960 -740 {lab=vdd}
C {devices/lab_pin.sym} 1960 -740 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {unit source} 1970 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=MB8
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
model=nfet_01v8
spiceprefix=X
}
N 220 -510 220 -530 {lab=vcn}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l48 sig_type=std_logic lab=vcn}
N 180 -480 140 -480 {lab=vcn}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l49 sig_type=std_logic lab=vcn}
N 220 -450 220 -430 {lab=ncr}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l50 sig_type=std_logic lab=ncr}
N 220 -480 260 -480 {lab=vss}
C {devices/lab_pin.sym} 260 -480 0 1 {name=l51 sig_type=std_logic lab=vss}
T {one finger of M5 and M6 in the OTA} 270 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -480 0 0 {name=RCN
W=0.69
L=338
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 540 -510 540 -530 {lab=ncr}
C {devices/lab_pin.sym} 540 -530 0 0 {name=l52 sig_type=std_logic lab=ncr}
N 540 -450 540 -430 {lab=vss}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l53 sig_type=std_logic lab=vss}
N 520 -480 480 -480 {lab=vss}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1.07 M: 0.47 V at the OTA's folding nodes, room for its degenerated sinks} 610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -480 0 0 {name=RCP
W=0.69
L=160
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -510 880 -530 {lab=vdd}
C {devices/lab_pin.sym} 880 -530 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 880 -450 880 -430 {lab=pcr}
C {devices/lab_pin.sym} 880 -430 0 0 {name=l56 sig_type=std_logic lab=pcr}
N 860 -480 820 -480 {lab=vss}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l57 sig_type=std_logic lab=vss}
T {505 k: 0.23 V across M7 and M8 in the OTA} 950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -480 0 0 {name=MB9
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
model=pfet_01v8
spiceprefix=X
}
N 1240 -510 1240 -530 {lab=pcr}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l58 sig_type=std_logic lab=pcr}
N 1200 -480 1160 -480 {lab=vcp}
C {devices/lab_pin.sym} 1160 -480 0 0 {name=l59 sig_type=std_logic lab=vcp}
N 1240 -450 1240 -430 {lab=vcp}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l60 sig_type=std_logic lab=vcp}
N 1240 -480 1280 -480 {lab=vdd}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {one finger of M9 and M10 in the OTA} 1290 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -480 0 0 {name=MB10
L=12
W=1.6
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
N 1580 -510 1580 -530 {lab=vcp}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l62 sig_type=std_logic lab=vcp}
N 1540 -480 1500 -480 {lab=vbn}
C {devices/lab_pin.sym} 1500 -480 0 0 {name=l63 sig_type=std_logic lab=vbn}
N 1580 -450 1580 -430 {lab=vss}
C {devices/lab_pin.sym} 1580 -430 0 0 {name=l64 sig_type=std_logic lab=vss}
N 1580 -480 1620 -480 {lab=vss}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l65 sig_type=std_logic lab=vss}
T {unit sink} 1630 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -480 0 0 {name=MB11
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
N 1920 -510 1920 -530 {lab=vdd}
C {devices/lab_pin.sym} 1920 -530 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 1880 -480 1840 -480 {lab=vbp}
C {devices/lab_pin.sym} 1840 -480 0 0 {name=l67 sig_type=std_logic lab=vbp}
N 1920 -450 1920 -430 {lab=vcl}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l68 sig_type=std_logic lab=vcl}
N 1920 -480 1960 -480 {lab=vdd}
C {devices/lab_pin.sym} 1960 -480 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {unit source for the clamp replica; MDET in the OTA takes it in normal operation} 1970 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MB12
L=1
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
N 220 -250 220 -270 {lab=vcl}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l70 sig_type=std_logic lab=vcl}
N 180 -220 140 -220 {lab=vcl}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l71 sig_type=std_logic lab=vcl}
N 220 -190 220 -170 {lab=ncl}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l72 sig_type=std_logic lab=ncl}
N 220 -220 260 -220 {lab=vss}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l73 sig_type=std_logic lab=vss}
T {clamp replica: one finger of MCL in the OTA at half its overload current} 270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -220 0 0 {name=MB13
L=4
W=20
nf=10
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
C {devices/lab_pin.sym} 560 -270 0 0 {name=l74 sig_type=std_logic lab=vdd}
N 520 -220 480 -220 {lab=vbp}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l75 sig_type=std_logic lab=vbp}
N 560 -190 560 -170 {lab=vraw}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l76 sig_type=std_logic lab=vraw}
N 560 -220 600 -220 {lab=vdd}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {ten units at 320 um2 for 1/f noise: RV CFIL = 4 us during start-up} 610 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -220 0 0 {name=RV
W=0.69
L=21.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -250 880 -270 {lab=vraw}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l78 sig_type=std_logic lab=vraw}
N 880 -190 880 -170 {lab=vss}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
N 860 -220 820 -220 {lab=vss}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l80 sig_type=std_logic lab=vss}
T {67.5 k: vref = 0.30 V at tt} 950 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 -220 0 0 {name=RFIL
W=0.69
L=10350
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1220 -250 1220 -270 {lab=vraw}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l81 sig_type=std_logic lab=vraw}
N 1220 -190 1220 -170 {lab=vref}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l82 sig_type=std_logic lab=vref}
N 1200 -220 1160 -220 {lab=vss}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l83 sig_type=std_logic lab=vss}
T {33 MOhm: pole at 81 Hz with CFIL, which holds the 1/f noise of the bias off vref} 1290 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -220 0 0 {name=CFIL model=cap_mim_m3_1 W=173.1 L=173.1 MF=1 spiceprefix=X}
N 1560 -250 1560 -270 {lab=vref}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=l84 sig_type=std_logic lab=vref}
N 1560 -190 1560 -170 {lab=vss}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l85 sig_type=std_logic lab=vss}
T {60 pF: R C^2 = 1.2e-13 Ohm F^2 for RFIL's own Johnson noise} 1630 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -220 0 0 {name=MBYP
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
N 1920 -250 1920 -270 {lab=vraw}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l86 sig_type=std_logic lab=vraw}
N 1880 -220 1840 -220 {lab=byp}
C {devices/lab_pin.sym} 1840 -220 0 0 {name=l87 sig_type=std_logic lab=byp}
N 1920 -190 1920 -170 {lab=vref}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l88 sig_type=std_logic lab=vref}
N 1920 -220 1960 -220 {lab=vss}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l89 sig_type=std_logic lab=vss}
T {bypass of RFIL during start-up, 2 kOhm on} 1970 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MT1
L=20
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
N 220 10 220 -10 {lab=vdd}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l90 sig_type=std_logic lab=vdd}
N 180 40 140 40 {lab=vbp}
C {devices/lab_pin.sym} 140 40 0 0 {name=l91 sig_type=std_logic lab=vbp}
N 220 70 220 90 {lab=tmr}
C {devices/lab_pin.sym} 220 90 0 0 {name=l92 sig_type=std_logic lab=tmr}
N 220 40 260 40 {lab=vdd}
C {devices/lab_pin.sym} 260 40 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {about 0.1 uA timer current} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 40 0 0 {name=CT model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 540 10 540 -10 {lab=tmr}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l94 sig_type=std_logic lab=tmr}
N 540 70 540 90 {lab=vss}
C {devices/lab_pin.sym} 540 90 0 0 {name=l95 sig_type=std_logic lab=vss}
T {5 pF: bypass held for about 45 us after the supply check passes} 610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 40 0 0 {name=MT2
L=1
W=1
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
N 900 10 900 -10 {lab=vdd}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l96 sig_type=std_logic lab=vdd}
N 860 40 820 40 {lab=tmr}
C {devices/lab_pin.sym} 820 40 0 0 {name=l97 sig_type=std_logic lab=tmr}
N 900 70 900 90 {lab=byp}
C {devices/lab_pin.sym} 900 90 0 0 {name=l98 sig_type=std_logic lab=byp}
N 900 40 940 40 {lab=vdd}
C {devices/lab_pin.sym} 940 40 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {timer inverter} 950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 40 0 0 {name=MT3
L=1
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
N 1240 10 1240 -10 {lab=byp}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=l100 sig_type=std_logic lab=byp}
N 1200 40 1160 40 {lab=tmr}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l101 sig_type=std_logic lab=tmr}
N 1240 70 1240 90 {lab=vss}
C {devices/lab_pin.sym} 1240 90 0 0 {name=l102 sig_type=std_logic lab=vss}
N 1240 40 1280 40 {lab=vss}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l103 sig_type=std_logic lab=vss}
T {timer inverter} 1290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MC2
L=1
W=40
nf=8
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
N 220 530 220 510 {lab=vbp}
C {devices/lab_pin.sym} 220 510 0 0 {name=l104 sig_type=std_logic lab=vbp}
N 180 560 140 560 {lab=vbn}
C {devices/lab_pin.sym} 140 560 0 0 {name=l105 sig_type=std_logic lab=vbn}
N 220 590 220 610 {lab=nc}
C {devices/lab_pin.sym} 220 610 0 0 {name=l106 sig_type=std_logic lab=nc}
N 220 560 260 560 {lab=vss}
C {devices/lab_pin.sym} 260 560 0 1 {name=l107 sig_type=std_logic lab=vss}
T {cascode of MB2 on vbn, wide: its source sits a Vgs difference above MB2, clear of MB2 at low vdd, and vbp keeps room under vdd} 270 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 560 0 0 {name=MG1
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
N 560 530 560 510 {lab=vdd}
C {devices/lab_pin.sym} 560 510 0 0 {name=l108 sig_type=std_logic lab=vdd}
N 520 560 480 560 {lab=vbp}
C {devices/lab_pin.sym} 480 560 0 0 {name=l109 sig_type=std_logic lab=vbp}
N 560 590 560 610 {lab=sq}
C {devices/lab_pin.sym} 560 610 0 0 {name=l110 sig_type=std_logic lab=sq}
N 560 560 600 560 {lab=vdd}
C {devices/lab_pin.sym} 600 560 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {unit source of the supply check, as MB4} 610 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 560 0 0 {name=MG2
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
N 900 530 900 510 {lab=sq}
C {devices/lab_pin.sym} 900 510 0 0 {name=l112 sig_type=std_logic lab=sq}
N 860 560 820 560 {lab=vraw}
C {devices/lab_pin.sym} 820 560 0 0 {name=l113 sig_type=std_logic lab=vraw}
N 900 590 900 610 {lab=sok}
C {devices/lab_pin.sym} 900 610 0 0 {name=l114 sig_type=std_logic lab=sok}
N 900 560 940 560 {lab=sq}
C {devices/lab_pin.sym} 940 560 0 1 {name=l115 sig_type=std_logic lab=sq}
T {conducts once vbp clears vraw: vdd above 1.46 to 1.53 V over the corners} 950 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 560 0 0 {name=MG3
L=4
W=15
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
N 1240 530 1240 510 {lab=sok}
C {devices/lab_pin.sym} 1240 510 0 0 {name=l116 sig_type=std_logic lab=sok}
N 1200 560 1160 560 {lab=nb}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l117 sig_type=std_logic lab=nb}
N 1240 590 1240 610 {lab=vss}
C {devices/lab_pin.sym} 1240 610 0 0 {name=l118 sig_type=std_logic lab=vss}
N 1240 560 1280 560 {lab=vss}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l119 sig_type=std_logic lab=vss}
T {three fingers of MB1: 3/4 of the unit current, so a starved bias reads low} 1290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 560 0 0 {name=MI1
L=1
W=1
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
N 1580 530 1580 510 {lab=vdd}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l120 sig_type=std_logic lab=vdd}
N 1540 560 1500 560 {lab=sok}
C {devices/lab_pin.sym} 1500 560 0 0 {name=l121 sig_type=std_logic lab=sok}
N 1580 590 1580 610 {lab=sbad}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l122 sig_type=std_logic lab=sbad}
N 1580 560 1620 560 {lab=vdd}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {supply low flag} 1630 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=MI2
L=1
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
N 1920 530 1920 510 {lab=sbad}
C {devices/lab_pin.sym} 1920 510 0 0 {name=l124 sig_type=std_logic lab=sbad}
N 1880 560 1840 560 {lab=sok}
C {devices/lab_pin.sym} 1840 560 0 0 {name=l125 sig_type=std_logic lab=sok}
N 1920 590 1920 610 {lab=vss}
C {devices/lab_pin.sym} 1920 610 0 0 {name=l126 sig_type=std_logic lab=vss}
N 1920 560 1960 560 {lab=vss}
C {devices/lab_pin.sym} 1960 560 0 1 {name=l127 sig_type=std_logic lab=vss}
T {supply low flag} 1970 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MR1
L=1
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
N 220 790 220 770 {lab=tmr}
C {devices/lab_pin.sym} 220 770 0 0 {name=l128 sig_type=std_logic lab=tmr}
N 180 820 140 820 {lab=sbad}
C {devices/lab_pin.sym} 140 820 0 0 {name=l129 sig_type=std_logic lab=sbad}
N 220 850 220 870 {lab=vss}
C {devices/lab_pin.sym} 220 870 0 0 {name=l130 sig_type=std_logic lab=vss}
N 220 820 260 820 {lab=vss}
C {devices/lab_pin.sym} 260 820 0 1 {name=l131 sig_type=std_logic lab=vss}
T {restarts the timer while the supply is low} 270 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 820 0 0 {name=MR2
L=1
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
N 560 790 560 770 {lab=tmr}
C {devices/lab_pin.sym} 560 770 0 0 {name=l132 sig_type=std_logic lab=tmr}
N 520 820 480 820 {lab=su}
C {devices/lab_pin.sym} 480 820 0 0 {name=l133 sig_type=std_logic lab=su}
N 560 850 560 870 {lab=vss}
C {devices/lab_pin.sym} 560 870 0 0 {name=l134 sig_type=std_logic lab=vss}
N 560 820 600 820 {lab=vss}
C {devices/lab_pin.sym} 600 820 0 1 {name=l135 sig_type=std_logic lab=vss}
T {holds the timer while the start-up acts} 610 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 -220 0 0 {name=RCL
W=0.69
L=150
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 2800 -250 2800 -270 {lab=ncl}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=lcl1 sig_type=std_logic lab=ncl}
N 2800 -190 2800 -170 {lab=vss}
C {devices/lab_pin.sym} 2800 -170 0 0 {name=lcl2 sig_type=std_logic lab=vss}
N 2780 -220 2740 -220 {lab=vss}
C {devices/lab_pin.sym} 2740 -220 0 0 {name=lcl3 sig_type=std_logic lab=vss}
T {475 k: about 0.7 of vref, so iin is held 70 to 90 mV below vref, little enough for Rf to recharge 30 pF within 35 us} 2870 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1300 0 0 {name=MB3
L=4
W=4
nf=2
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
N 560 1270 560 1250 {lab=m3}
C {devices/lab_pin.sym} 560 1250 0 0 {name=l905 sig_type=std_logic lab=m3}
N 520 1300 480 1300 {lab=vbp}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l906 sig_type=std_logic lab=vbp}
N 560 1330 560 1350 {lab=nb}
C {devices/lab_pin.sym} 560 1350 0 0 {name=l907 sig_type=std_logic lab=nb}
N 560 1300 600 1300 {lab=vdd}
C {devices/lab_pin.sym} 600 1300 0 1 {name=l908 sig_type=std_logic lab=vdd}
T {drain end of the MB3 pair} 610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=MB4
L=4
W=4
nf=2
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
N 1580 1270 1580 1250 {lab=m4}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l917 sig_type=std_logic lab=m4}
N 1540 1300 1500 1300 {lab=vbp}
C {devices/lab_pin.sym} 1500 1300 0 0 {name=l918 sig_type=std_logic lab=vbp}
N 1580 1330 1580 1350 {lab=vbp}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l919 sig_type=std_logic lab=vbp}
N 1580 1300 1620 1300 {lab=vdd}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l920 sig_type=std_logic lab=vdd}
T {drain end of the MB4 diode} 1630 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1300 0 0 {name=MCB
L=8
W=192
nf=24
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
N 2260 1270 2260 1250 {lab=vdd}
C {devices/lab_pin.sym} 2260 1250 0 0 {name=l951 sig_type=std_logic lab=vdd}
N 2220 1300 2180 1300 {lab=vbp}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l952 sig_type=std_logic lab=vbp}
N 2260 1330 2260 1350 {lab=vdd}
C {devices/lab_pin.sym} 2260 1350 0 0 {name=l953 sig_type=std_logic lab=vdd}
N 2260 1300 2300 1300 {lab=vdd}
C {devices/lab_pin.sym} 2300 1300 0 1 {name=l954 sig_type=std_logic lab=vdd}
T {6.5 pF from vbp to vdd, low Vt so it stays inverted: vbp follows vdd above 100 kHz, where the loop has little gain left to reject ripple} 2310 1340 0 0 0.2 0.2 {}
