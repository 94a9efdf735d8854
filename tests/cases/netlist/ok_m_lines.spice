** M-line devices inside their modelled ranges, one with L on a continuation line
.subckt narrow A Y VGND VNB
M1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36
+ L=0.18
m2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
