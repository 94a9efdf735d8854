* pex extraction with wire resistance
.subckt cell A Q VPWR VGND VPB VNB
X0 QN.t1 A.t0 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.675 l=0.15
X1 VPWR.t1 A.t1 QN.t2 VPB.t1 sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.675 l=0.15
X2 QN.t0 A.t2 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65
+ l=0.15
X3 QN.t3 Q VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1.6
R0 A.t0 A 12.5
R1 A.t1 A 12.5
C0 QN VGND 0.2f
.ends
