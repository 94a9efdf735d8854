* kit maj3_1 in the form of Magic's extresist netlist, three devices and one resistor

.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 X.t1 a_27_47# VGND.t3 VNB.t4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 X.t0 a_27_47# VPWR.t3 VPB.t4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_27_47# C.t1 a_109_47# VNB.t2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 a_27_47#.n0 a_27_47# 12.5
.ends
