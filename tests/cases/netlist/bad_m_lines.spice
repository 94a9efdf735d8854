** M-line devices: a special_nfet_01v8 past its longest L and an nfet_01v8 under its narrowest W
.subckt narrow A Y VGND VNB
M1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.181 W=0.36
M2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.419
.ends
