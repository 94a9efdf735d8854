* kit maj3_1 in the form of Magic's extresist netlist, shortened

.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 X.t1 a_27_47# VGND.t3 VNB.t4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X.t0 a_27_47# VPWR.t3 VPB.t4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_109_341# C.t3 a_27_47# VPB.t2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 a_27_47# B.t3 a_265_341# VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 VGND.t1 A.t1 a_109_47# VNB.t5 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 a_265_341# A.t2 VPWR.t0 VPB.t6 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 VPWR.t1 A.t3 a_109_341# VPB.t5 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 a_421_47# B.t0 a_27_47# VNB.t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 a_265_47# A.t0 VGND.t2 VNB.t6 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 VGND.t0 C.t0 a_421_47# VNB.t3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 a_27_47# B.t1 a_265_47# VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 VPWR.t2 C.t2 a_421_341# VPB.t3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X12 a_421_341# B.t2 a_27_47# VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X13 a_109_47# C.t1 a_27_47# VNB.t2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 B VPB 0.07383f
R0 X.n0 X.t1 0.1
R1 a_27_47#.n0 a_27_47# 12.5
.ends
