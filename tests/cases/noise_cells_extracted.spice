* davrin_core as extracted: flat, renumbered, the pair in fingers
.subckt davrin_core vdd vss iin vref out1 vout rc fb vbp vcp vcn vcl
X0 r7 r8 fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X2 xota_f1 iin tail tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
X4 tail vref xota_f2 tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X6 iin vcl vdd vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X7 xota_s3 xota_vbs xota_f1 vss sky130_fd_pr__nfet_01v8 w=1.275 l=10
X9 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10 l=2
.ends
