* bacelle__c2_weak_1 sizing model

.subckt bacelle__c2_weak_1 A B Q VPWR VGND VPB VNB
+ wn=0.65 wp=1.00 wkn=0.42 wkp=0.42 lkn=1 lkp=1

* input stacks
XNA qn A ns VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XNB ns B VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPA qn A ps VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XPB ps B VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15

* output stage
XNO Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15

* keeper
XNK qn Q VGND VNB sky130_fd_pr__nfet_01v8 w={wkn} l={lkn}
XPK qn Q VPWR VPB sky130_fd_pr__pfet_01v8 w={wkp} l={lkp}

.ends bacelle__c2_weak_1
