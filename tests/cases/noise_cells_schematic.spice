* davrin_core as schematic: the pair inside davrin_ota, gates on its ports inp and inn
.subckt davrin_core vdd vss iin vref out1 vout rc fb vbp vcp vcn vcl
xota vdd vss iin vref out1 vout vbp vcp vcn vcl tail davrin_ota
.ends
.subckt davrin_ota vdd vss inp inn out1 vout vbp vcp vcn vcl tail
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=20
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8 L=2 W=180
+ nf=18
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8 L=2 W=180 nf=18
XM3 f1 vbs s3 vss sky130_fd_pr__nfet_01v8 L=10 W=16.575 nf=13
XMCL inp vcl vdd vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2
.ends
