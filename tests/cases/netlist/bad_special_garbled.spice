** special_nfet_01v8 with an unreadable length
.subckt narrow A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15u W=0.36 nf=1 mult=1 m=1
XM2 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=abc W=0.36 nf=1 mult=1 m=1
.ends
