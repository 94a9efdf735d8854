* device lines among other lines

.subckt toy A Y VPWR VGND VPB VNB
* X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 Y Z VPWR VGND VPB VNB sky130_fd_sc_hd__inv_1
C0 Y VGND 0.5f
R0 Y Y.n1 10
.ends
