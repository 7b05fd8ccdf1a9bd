v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {davrin_core} -200 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -920 0 0 {name=p3 lab=iin}
C {devices/ipin.sym} -200 -880 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -200 -840 0 0 {name=p5 lab=out1}
C {devices/ipin.sym} -200 -800 0 0 {name=p6 lab=vout}
C {devices/iopin.sym} -200 -760 0 0 {name=p7 lab=rc}
C {devices/iopin.sym} -200 -640 0 0 {name=p10 lab=fb}
C {devices/ipin.sym} -200 -720 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -200 -680 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} -200 -600 0 0 {name=p11 lab=vcn}
C {devices/ipin.sym} -200 -560 0 0 {name=p12 lab=vcl}
C {davrin_ota.sym} 200 -1000 0 0 {name=xota}
N 300 -1100 340 -1100 {lab=tail}
C {devices/lab_pin.sym} 340 -1100 0 1 {name=l40 sig_type=std_logic lab=tail}
N 100 -1100 60 -1100 {lab=vdd}
C {devices/lab_pin.sym} 60 -1100 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 100 -1080 60 -1080 {lab=vss}
C {devices/lab_pin.sym} 60 -1080 0 0 {name=l2 sig_type=std_logic lab=vss}
N 100 -1060 60 -1060 {lab=iin}
C {devices/lab_pin.sym} 60 -1060 0 0 {name=l3 sig_type=std_logic lab=iin}
N 100 -1040 60 -1040 {lab=vref}
C {devices/lab_pin.sym} 60 -1040 0 0 {name=l4 sig_type=std_logic lab=vref}
N 100 -1020 60 -1020 {lab=out1}
C {devices/lab_pin.sym} 60 -1020 0 0 {name=l5 sig_type=std_logic lab=out1}
N 100 -1000 60 -1000 {lab=vout}
C {devices/lab_pin.sym} 60 -1000 0 0 {name=l6 sig_type=std_logic lab=vout}
N 100 -980 60 -980 {lab=vbp}
C {devices/lab_pin.sym} 60 -980 0 0 {name=l7 sig_type=std_logic lab=vbp}
N 100 -960 60 -960 {lab=vcp}
C {devices/lab_pin.sym} 60 -960 0 0 {name=l8 sig_type=std_logic lab=vcp}
N 100 -920 60 -920 {lab=vcn}
C {devices/lab_pin.sym} 60 -920 0 0 {name=l10 sig_type=std_logic lab=vcn}
N 100 -900 60 -900 {lab=vcl}
C {devices/lab_pin.sym} 60 -900 0 0 {name=l11 sig_type=std_logic lab=vcl}
C {davrin_fbnet.sym} 200 -740 0 0 {name=xfb}
N 100 -760 60 -760 {lab=iin}
C {devices/lab_pin.sym} 60 -760 0 0 {name=l12 sig_type=std_logic lab=iin}
N 100 -740 60 -740 {lab=rc}
C {devices/lab_pin.sym} 60 -740 0 0 {name=l13 sig_type=std_logic lab=rc}
N 100 -720 60 -720 {lab=vss}
C {devices/lab_pin.sym} 60 -720 0 0 {name=l14 sig_type=std_logic lab=vss}
N 300 -900 340 -900 {lab=fb}
C {devices/lab_pin.sym} 340 -900 0 1 {name=l15 sig_type=std_logic lab=fb}
N 300 -880 340 -880 {lab=nz}
C {devices/lab_pin.sym} 340 -880 0 1 {name=l16 sig_type=std_logic lab=nz}
N 300 -860 340 -860 {lab=r1}
C {devices/lab_pin.sym} 340 -860 0 1 {name=l17 sig_type=std_logic lab=r1}
N 300 -840 340 -840 {lab=r2}
C {devices/lab_pin.sym} 340 -840 0 1 {name=l18 sig_type=std_logic lab=r2}
N 300 -820 340 -820 {lab=r3}
C {devices/lab_pin.sym} 340 -820 0 1 {name=l19 sig_type=std_logic lab=r3}
N 300 -800 340 -800 {lab=r4}
C {devices/lab_pin.sym} 340 -800 0 1 {name=l20 sig_type=std_logic lab=r4}
N 300 -780 340 -780 {lab=r5}
C {devices/lab_pin.sym} 340 -780 0 1 {name=l21 sig_type=std_logic lab=r5}
N 300 -760 340 -760 {lab=r6}
C {devices/lab_pin.sym} 340 -760 0 1 {name=l22 sig_type=std_logic lab=r6}
N 300 -740 340 -740 {lab=r7}
C {devices/lab_pin.sym} 340 -740 0 1 {name=l23 sig_type=std_logic lab=r7}
N 300 -720 340 -720 {lab=r8}
C {devices/lab_pin.sym} 340 -720 0 1 {name=l24 sig_type=std_logic lab=r8}
N 300 -700 340 -700 {lab=r9}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l25 sig_type=std_logic lab=r9}
N 300 -680 340 -680 {lab=r10}
C {devices/lab_pin.sym} 340 -680 0 1 {name=l26 sig_type=std_logic lab=r10}
N 300 -660 340 -660 {lab=r11}
C {devices/lab_pin.sym} 340 -660 0 1 {name=l27 sig_type=std_logic lab=r11}
N 300 -640 340 -640 {lab=r12}
C {devices/lab_pin.sym} 340 -640 0 1 {name=l28 sig_type=std_logic lab=r12}
N 300 -620 340 -620 {lab=r13}
C {devices/lab_pin.sym} 340 -620 0 1 {name=l29 sig_type=std_logic lab=r13}
N 300 -600 340 -600 {lab=r14}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l30 sig_type=std_logic lab=r14}
N 300 -580 340 -580 {lab=r15}
C {devices/lab_pin.sym} 340 -580 0 1 {name=l31 sig_type=std_logic lab=r15}
T {inner nodes of the network, named here so that the drawn core keeps the same names} 380 -920 0 0 0.2 0.2 {}
