* a netlist of wires only

.subckt toy A Y
R0 A Y 10
C0 Y 0 1f
.ends
