** nfet_01v8 just under its narrowest modelled W
.subckt narrow A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.419 nf=1 mult=1 m=1
.ends
