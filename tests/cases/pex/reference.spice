* census reference: two stack fingers as m=2 and one plain device
.subckt cell A Q VPWR VGND VPB VNB
XMP QN A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.675 nf=1 mult=1 m=2
XMN QN A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
XMK QN Q VGND VNB sky130_fd_pr__nfet_01v8 L=1.6 W=0.42 nf=1 mult=1 m=1
.ends
