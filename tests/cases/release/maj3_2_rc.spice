* kit maj3_2 in the form of Magic's extresist netlist, three devices and one resistor

.subckt sky130_fd_sc_hd__maj3_2 A B C VGND VNB VPB VPWR X
X6 VPWR.t4 a_47_47# X.t1 VPB.t5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 X.t2 a_47_47# VGND.t4 VNB.t4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 a_129_47# C.t1 a_47_47# VNB.t2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 a_47_47#.n0 a_47_47# 10.5
.ends
