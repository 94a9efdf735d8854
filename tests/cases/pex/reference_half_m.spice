* census reference: m=1.5 is not a whole count
.subckt cell A VPWR VPB
XMP QN A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.675 m=1.5
.ends
