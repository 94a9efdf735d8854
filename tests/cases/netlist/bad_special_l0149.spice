** special_nfet_01v8 just under its shortest modelled L
.subckt narrow A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.149 W=0.36 nf=1 mult=1 m=1
.ends
