* C2 sym cell, device lines in the form of Magic's ext2spice lvs

.subckt bacelle__c2_sym_1 A B Q VPWR VGND VPB VNB
X0 n0 A m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 p0 B r0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 n1 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 p1 B r1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 n2 A m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 p2 B r2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 n3 A m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 p3 B r3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 n4 A m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 p4 B r4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 n5 A m5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 p5 B r5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
