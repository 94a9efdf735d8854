** special_nfet_01v8 just outside its modelled widths on both sides, and one without W
.subckt narrow A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.359 nf=1 mult=1 m=1
XM2 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.421 nf=1 mult=1 m=1
XM3 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 nf=1 mult=1 m=1
.ends
