* davrin_core in the form of a Magic extraction: fingers, either orientation, a dummy
.subckt davrin_core vdd vss iin out1 vbp
X0 xota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X1 vdd vbp xota_tail vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=4
X2 xota_f1 iin xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 xota_tail iin xota_f1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X5 xota_f1 xota_vbs vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X6 vss xota_vbs xota_f1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X7 vss xota_vbs out1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X8 out1 xota_vbs vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X9 xota_vbs xota_vbs vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X10 vdd vbp xota_vbs vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X11 vss xota_f1 vss sky130_fd_pr__res_high_po_0p69 l=72.5
C0 xota_f1 vss 1.2f
.ends davrin_core
