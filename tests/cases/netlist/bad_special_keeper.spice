** a long keeper drawn at 0.36 um, which the kit does not model
.subckt keeper Q QN VGND VNB
XMNKEEP QN Q VGND VNB sky130_fd_pr__special_nfet_01v8 L=1.0 W=0.36 nf=1 mult=1 m=1
.ends
