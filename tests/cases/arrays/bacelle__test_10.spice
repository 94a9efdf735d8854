* array test case: ports of the 10-site row cell
.subckt bacelle__test_10 A B Q VPWR VGND VPB VNB
.ends
