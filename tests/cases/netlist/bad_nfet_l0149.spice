** nfet_01v8 just under its shortest modelled L
.subckt wide A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.149 W=0.42 nf=1 mult=1 m=1
.ends
