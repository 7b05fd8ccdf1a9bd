v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_fbnet} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=rc}
C {devices/iopin.sym} -200 -920 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -200 -880 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -200 -840 0 0 {name=p5 lab=nz}
C {devices/iopin.sym} -200 -800 0 0 {name=p6 lab=r1}
C {devices/iopin.sym} -200 -760 0 0 {name=p7 lab=r2}
C {devices/iopin.sym} -200 -720 0 0 {name=p8 lab=r3}
C {devices/iopin.sym} -200 -680 0 0 {name=p9 lab=r4}
C {devices/iopin.sym} -200 -640 0 0 {name=p10 lab=r5}
C {devices/iopin.sym} -200 -600 0 0 {name=p11 lab=r6}
C {devices/iopin.sym} -200 -560 0 0 {name=p12 lab=r7}
C {devices/iopin.sym} -200 -520 0 0 {name=p13 lab=r8}
C {devices/iopin.sym} -200 -480 0 0 {name=p14 lab=r9}
C {devices/iopin.sym} -200 -440 0 0 {name=p15 lab=r10}
C {devices/iopin.sym} -200 -400 0 0 {name=p16 lab=r11}
C {devices/iopin.sym} -200 -360 0 0 {name=p17 lab=r12}
C {devices/iopin.sym} -200 -320 0 0 {name=p18 lab=r13}
C {devices/iopin.sym} -200 -280 0 0 {name=p19 lab=r14}
C {devices/iopin.sym} -200 -240 0 0 {name=p20 lab=r15}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -1000 0 0 {name=RF1
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -1030 200 -1050 {lab=iin}
C {devices/lab_pin.sym} 200 -1050 0 0 {name=l1 sig_type=std_logic lab=iin}
N 200 -970 200 -950 {lab=r1}
C {devices/lab_pin.sym} 200 -950 0 0 {name=l2 sig_type=std_logic lab=r1}
N 180 -1000 140 -1000 {lab=fb}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l3 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -1000 0 0 {name=RF2
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 540 -1030 540 -1050 {lab=r1}
C {devices/lab_pin.sym} 540 -1050 0 0 {name=l4 sig_type=std_logic lab=r1}
N 540 -970 540 -950 {lab=r2}
C {devices/lab_pin.sym} 540 -950 0 0 {name=l5 sig_type=std_logic lab=r2}
N 520 -1000 480 -1000 {lab=fb}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l6 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 610 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -1000 0 0 {name=RF3
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -1030 880 -1050 {lab=r2}
C {devices/lab_pin.sym} 880 -1050 0 0 {name=l7 sig_type=std_logic lab=r2}
N 880 -970 880 -950 {lab=r3}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l8 sig_type=std_logic lab=r3}
N 860 -1000 820 -1000 {lab=fb}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l9 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 950 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 -1000 0 0 {name=RF4
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1220 -1030 1220 -1050 {lab=r3}
C {devices/lab_pin.sym} 1220 -1050 0 0 {name=l10 sig_type=std_logic lab=r3}
N 1220 -970 1220 -950 {lab=r4}
C {devices/lab_pin.sym} 1220 -950 0 0 {name=l11 sig_type=std_logic lab=r4}
N 1200 -1000 1160 -1000 {lab=fb}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l12 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1290 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1560 -1000 0 0 {name=RF5
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1560 -1030 1560 -1050 {lab=r4}
C {devices/lab_pin.sym} 1560 -1050 0 0 {name=l13 sig_type=std_logic lab=r4}
N 1560 -970 1560 -950 {lab=r5}
C {devices/lab_pin.sym} 1560 -950 0 0 {name=l14 sig_type=std_logic lab=r5}
N 1540 -1000 1500 -1000 {lab=fb}
C {devices/lab_pin.sym} 1500 -1000 0 0 {name=l15 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1630 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 -1000 0 0 {name=RF6
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1900 -1030 1900 -1050 {lab=r5}
C {devices/lab_pin.sym} 1900 -1050 0 0 {name=l16 sig_type=std_logic lab=r5}
N 1900 -970 1900 -950 {lab=r6}
C {devices/lab_pin.sym} 1900 -950 0 0 {name=l17 sig_type=std_logic lab=r6}
N 1880 -1000 1840 -1000 {lab=fb}
C {devices/lab_pin.sym} 1840 -1000 0 0 {name=l18 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1970 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -740 0 0 {name=RF7
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -770 200 -790 {lab=r6}
C {devices/lab_pin.sym} 200 -790 0 0 {name=l19 sig_type=std_logic lab=r6}
N 200 -710 200 -690 {lab=r7}
C {devices/lab_pin.sym} 200 -690 0 0 {name=l20 sig_type=std_logic lab=r7}
N 180 -740 140 -740 {lab=fb}
C {devices/lab_pin.sym} 140 -740 0 0 {name=l21 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 270 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -740 0 0 {name=RF8
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 540 -770 540 -790 {lab=r7}
C {devices/lab_pin.sym} 540 -790 0 0 {name=l22 sig_type=std_logic lab=r7}
N 540 -710 540 -690 {lab=r8}
C {devices/lab_pin.sym} 540 -690 0 0 {name=l23 sig_type=std_logic lab=r8}
N 520 -740 480 -740 {lab=fb}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l24 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 610 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -740 0 0 {name=RF9
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -770 880 -790 {lab=r8}
C {devices/lab_pin.sym} 880 -790 0 0 {name=l25 sig_type=std_logic lab=r8}
N 880 -710 880 -690 {lab=r9}
C {devices/lab_pin.sym} 880 -690 0 0 {name=l26 sig_type=std_logic lab=r9}
N 860 -740 820 -740 {lab=fb}
C {devices/lab_pin.sym} 820 -740 0 0 {name=l27 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 950 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 -740 0 0 {name=RF10
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1220 -770 1220 -790 {lab=r9}
C {devices/lab_pin.sym} 1220 -790 0 0 {name=l28 sig_type=std_logic lab=r9}
N 1220 -710 1220 -690 {lab=r10}
C {devices/lab_pin.sym} 1220 -690 0 0 {name=l29 sig_type=std_logic lab=r10}
N 1200 -740 1160 -740 {lab=fb}
C {devices/lab_pin.sym} 1160 -740 0 0 {name=l30 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1290 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1560 -740 0 0 {name=RF11
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1560 -770 1560 -790 {lab=r10}
C {devices/lab_pin.sym} 1560 -790 0 0 {name=l31 sig_type=std_logic lab=r10}
N 1560 -710 1560 -690 {lab=r11}
C {devices/lab_pin.sym} 1560 -690 0 0 {name=l32 sig_type=std_logic lab=r11}
N 1540 -740 1500 -740 {lab=fb}
C {devices/lab_pin.sym} 1500 -740 0 0 {name=l33 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1630 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 -740 0 0 {name=RF12
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1900 -770 1900 -790 {lab=r11}
C {devices/lab_pin.sym} 1900 -790 0 0 {name=l34 sig_type=std_logic lab=r11}
N 1900 -710 1900 -690 {lab=r12}
C {devices/lab_pin.sym} 1900 -690 0 0 {name=l35 sig_type=std_logic lab=r12}
N 1880 -740 1840 -740 {lab=fb}
C {devices/lab_pin.sym} 1840 -740 0 0 {name=l36 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1970 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -480 0 0 {name=RF13
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -510 200 -530 {lab=r12}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l37 sig_type=std_logic lab=r12}
N 200 -450 200 -430 {lab=r13}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l38 sig_type=std_logic lab=r13}
N 180 -480 140 -480 {lab=fb}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l39 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 270 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -480 0 0 {name=RF14
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 540 -510 540 -530 {lab=r13}
C {devices/lab_pin.sym} 540 -530 0 0 {name=l40 sig_type=std_logic lab=r13}
N 540 -450 540 -430 {lab=r14}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l41 sig_type=std_logic lab=r14}
N 520 -480 480 -480 {lab=fb}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l42 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -480 0 0 {name=RF15
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 880 -510 880 -530 {lab=r14}
C {devices/lab_pin.sym} 880 -530 0 0 {name=l43 sig_type=std_logic lab=r14}
N 880 -450 880 -430 {lab=r15}
C {devices/lab_pin.sym} 880 -430 0 0 {name=l44 sig_type=std_logic lab=r15}
N 860 -480 820 -480 {lab=fb}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l45 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 -480 0 0 {name=RF16
W=0.69
L=197.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1220 -510 1220 -530 {lab=r15}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l46 sig_type=std_logic lab=r15}
N 1220 -450 1220 -430 {lab=fb}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l47 sig_type=std_logic lab=fb}
N 1200 -480 1160 -480 {lab=fb}
C {devices/lab_pin.sym} 1160 -480 0 0 {name=l48 sig_type=std_logic lab=fb}
T {one of 16 straight segments, 622 k, well on fb} 1290 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -480 0 0 {name=CFX model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
N 1560 -510 1560 -530 {lab=iin}
C {devices/lab_pin.sym} 1560 -530 0 0 {name=l49 sig_type=std_logic lab=iin}
N 1560 -450 1560 -430 {lab=fb}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=l50 sig_type=std_logic lab=fb}
T {0.26 pF across Rf, bottom plate on fb} 1630 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 -480 0 0 {name=RC
W=0.69
L=15.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 1900 -510 1900 -530 {lab=rc}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l51 sig_type=std_logic lab=rc}
N 1900 -450 1900 -430 {lab=fb}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l52 sig_type=std_logic lab=fb}
N 1880 -480 1840 -480 {lab=vss}
C {devices/lab_pin.sym} 1840 -480 0 0 {name=l53 sig_type=std_logic lab=vss}
T {48 k: (RC + RZ) CC = Rf Cf,eff, RC takes what RZ gave up} 1970 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -220 0 0 {name=RZ
W=0.69
L=31
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 -250 200 -270 {lab=fb}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l54 sig_type=std_logic lab=fb}
N 200 -190 200 -170 {lab=nz}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l55 sig_type=std_logic lab=nz}
N 180 -220 140 -220 {lab=vss}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l56 sig_type=std_logic lab=vss}
T {97 k: RZ CC = 2.2 us sets the loop zero and the bandwidth} 270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -220 0 0 {name=CC1 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 540 -250 540 -270 {lab=nz}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l57 sig_type=std_logic lab=nz}
N 540 -190 540 -170 {lab=vss}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -220 0 0 {name=CC2 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 640 -250 640 -270 {lab=nz}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l61 sig_type=std_logic lab=nz}
N 640 -190 640 -170 {lab=vss}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -220 0 0 {name=CC3 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 740 -250 740 -270 {lab=nz}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l63 sig_type=std_logic lab=nz}
N 740 -190 740 -170 {lab=vss}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -220 0 0 {name=CC4 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 840 -250 840 -270 {lab=nz}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l65 sig_type=std_logic lab=nz}
N 840 -190 840 -170 {lab=vss}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -220 0 0 {name=CC5 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 940 -250 940 -270 {lab=nz}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l67 sig_type=std_logic lab=nz}
N 940 -190 940 -170 {lab=vss}
C {devices/lab_pin.sym} 940 -170 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -220 0 0 {name=CC6 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1040 -250 1040 -270 {lab=nz}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l69 sig_type=std_logic lab=nz}
N 1040 -190 1040 -170 {lab=vss}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -220 0 0 {name=CC7 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1140 -250 1140 -270 {lab=nz}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=l71 sig_type=std_logic lab=nz}
N 1140 -190 1140 -170 {lab=vss}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -220 0 0 {name=CC8 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1240 -250 1240 -270 {lab=nz}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l73 sig_type=std_logic lab=nz}
N 1240 -190 1240 -170 {lab=vss}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -40 0 0 {name=CC9 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 540 -70 540 -90 {lab=nz}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l75 sig_type=std_logic lab=nz}
N 540 -10 540 10 {lab=vss}
C {devices/lab_pin.sym} 540 10 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -40 0 0 {name=CC10 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 640 -70 640 -90 {lab=nz}
C {devices/lab_pin.sym} 640 -90 0 0 {name=l77 sig_type=std_logic lab=nz}
N 640 -10 640 10 {lab=vss}
C {devices/lab_pin.sym} 640 10 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -40 0 0 {name=CC11 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 740 -70 740 -90 {lab=nz}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l79 sig_type=std_logic lab=nz}
N 740 -10 740 10 {lab=vss}
C {devices/lab_pin.sym} 740 10 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -40 0 0 {name=CC12 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 840 -70 840 -90 {lab=nz}
C {devices/lab_pin.sym} 840 -90 0 0 {name=l81 sig_type=std_logic lab=nz}
N 840 -10 840 10 {lab=vss}
C {devices/lab_pin.sym} 840 10 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -40 0 0 {name=CC13 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 940 -70 940 -90 {lab=nz}
C {devices/lab_pin.sym} 940 -90 0 0 {name=l83 sig_type=std_logic lab=nz}
N 940 -10 940 10 {lab=vss}
C {devices/lab_pin.sym} 940 10 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -40 0 0 {name=CC14 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1040 -70 1040 -90 {lab=nz}
C {devices/lab_pin.sym} 1040 -90 0 0 {name=l85 sig_type=std_logic lab=nz}
N 1040 -10 1040 10 {lab=vss}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -40 0 0 {name=CC15 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1140 -70 1140 -90 {lab=nz}
C {devices/lab_pin.sym} 1140 -90 0 0 {name=l87 sig_type=std_logic lab=nz}
N 1140 -10 1140 10 {lab=vss}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -40 0 0 {name=CC16 model=cap_mim_m3_1 W=26.38 L=26.38 MF=1 spiceprefix=X}
N 1240 -70 1240 -90 {lab=nz}
C {devices/lab_pin.sym} 1240 -90 0 0 {name=l89 sig_type=std_logic lab=nz}
N 1240 -10 1240 10 {lab=vss}
C {devices/lab_pin.sym} 1240 10 0 0 {name=l90 sig_type=std_logic lab=vss}
T {22.5 pF in 16 equal units, each at most 30 um for the MIM: keeps RC || RZ low for the fb pole} 540 160 0 0 0.2 0.2 {}
