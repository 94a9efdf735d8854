* C2 weak cell, device lines in the form of Magic's ext2spice lvs

.subckt bacelle__c2_weak_1 A B Q VPWR VGND VPB VNB
X0 VPWR QN Q VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.18 ps=1.88 w=0.675 l=0.15
X1 QN B a_768_297# VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
X2 VGND A a_610_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 QN Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.7
X4 a_610_297# B QN VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
X5 a_768_297# A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
X6 VGND QN Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 QN Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.7
X8 a_610_47# B QN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 VPWR A a_610_297# VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
.ends
