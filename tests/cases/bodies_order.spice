* core, extracted by Magic
.subckt core vdd vss iin fb rc
X0 r2 r3 fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X1 xamp_s3 iin xamp_sd vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 iin r1 fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X3 fb fb fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X4 r3 r1 fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X5 r2 fb fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X6 fb fb fb sky130_fd_pr__res_xhigh_po_0p69 l=197.39999
X7 iin fb sky130_fd_pr__cap_mim_m3_1 l=11.25 w=11.25
X8 rc fb vss sky130_fd_pr__res_xhigh_po_0p69 l=15.4
X9 vss xamp_s3 vss sky130_fd_pr__res_high_po_0p69 l=72.5
X10 net_12_34 xamp_sd vss sky130_fd_pr__res_high_po_0p69 l=72.5
X11 net_12_34 vss vss sky130_fd_pr__res_high_po_0p69 l=72.5
X12 vss vss vss sky130_fd_pr__res_high_po_0p69 l=72.5
Cw0 fb iin 1.30051e-14
Cw1 fb vss 4.6487e-13
Cw2 net_12_34 vss 4.2419e-16
.ends
