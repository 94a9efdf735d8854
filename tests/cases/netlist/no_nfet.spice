** a netlist that holds pfets and no nfet
.subckt pullup A Y VPWR VPB
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 mult=1 m=1
.ends
