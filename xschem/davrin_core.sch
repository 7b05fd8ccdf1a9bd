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
C {devices/ipin.sym} -200 -720 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -200 -680 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} -200 -600 0 0 {name=p11 lab=vcn}
C {devices/ipin.sym} -200 -560 0 0 {name=p12 lab=vcl}
C {davrin_ota.sym} 200 -1000 0 0 {name=xota}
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
