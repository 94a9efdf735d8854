** two nfet_01v8 fingers of 0.42 um, and Magic's lower-case names
.subckt wide A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 mult=1 m=1
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.36 l=0.15
.ends
