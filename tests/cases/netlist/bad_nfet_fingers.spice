** two nfet_01v8 fingers of 0.36 um written as W=0.72 nf=2
.subckt narrow A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.72 nf=2 mult=1 m=1
.ends
