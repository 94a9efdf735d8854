* Two gates on A, one nfet and one pfet, and one on B
.subckt gates A B Q VPWR VGND VPB VNB
X0 Q A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Q A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.00 l=0.15
X2 Q B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
.subckt strange A Q VGND VNB
X0 Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
* One 0.36 um special_nfet_01v8 gate on A, as the cells draw their inner nfets
.subckt narrow A Q VGND VNB
X0 Q A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
