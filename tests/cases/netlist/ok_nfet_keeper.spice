** long keeper as nfet_01v8 at 0.42 um, continuation line holding L
.subckt keeper Q QN VGND VNB
XMNKEEP QN Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 nf=1
+ L=2 mult=1 m=1
XMNS QN Q VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36
+ L=0.15 mult=1 m=1
.ends
